# Conversion control for d_cosim

IVERILOG ?= iverilog
RTL_BUILD := build/rtl

.PHONY: rtl rtl-clean

rtl: $(RTL_BUILD)/ctrl_cosim.vvp

# Compile for ngspice's ivlng, which loads the vvp file named in sim_args
$(RTL_BUILD)/ctrl_cosim.vvp: rtl/saawta_ctrl.sv benches/ctrl_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ctrl_cosim -o $@ benches/ctrl_cosim.sv rtl/saawta_ctrl.sv

rtl-clean:
	rm -rf $(RTL_BUILD)
