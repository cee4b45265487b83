# Conversion control for d_cosim

IVERILOG ?= iverilog
RTL_BUILD := build/rtl

.PHONY: rtl rtl-clean

rtl: $(RTL_BUILD)/saawta_ctrl.vvp

# Compile for ngspice's ivlng, which loads the vvp file named in sim_args
$(RTL_BUILD)/saawta_ctrl.vvp: rtl/saawta_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s saawta_ctrl -o $@ $<

rtl-clean:
	rm -rf $(RTL_BUILD)
