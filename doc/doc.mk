# Datasheet figures and the noise estimate

DATASHEET_RUN ?= build/signoff/saawta
DATASHEET_NAME ?= the sign-off run in
NOISE_BUILD ?= build/noise
NOISE_FIGURES := poly_noise_ratio switch_trk_noise_ratio switch_az_noise_ratio switch_sel_noise_ratio \
	sampled_noise_uv ktc_noise_uv attenuation compare_noise_uv input_noise_uv compare_density_nv

.PHONY: datasheet noise

# Redraw the plots and doc/characteristics.rst from one sign-off run
datasheet: venv
	$(PYTHON) doc/datasheet_plots.py $(DATASHEET_RUN) --name "$(DATASHEET_NAME)"

# Estimate the input-referred noise at tt from .noise and the sampled noise. ngspice exits
# with 0 after an error in its control section, so the log is checked for every figure.
noise:
	@mkdir -p $(NOISE_BUILD)
	cd benches && ngspice -b noise.sp > ../$(NOISE_BUILD)/noise.log 2>&1
	@! grep -inE "^error|error:|warning from checkvalid" $(NOISE_BUILD)/noise.log
	@for name in $(NOISE_FIGURES); do \
		grep -qE "^$$name = -?[0-9]" $(NOISE_BUILD)/noise.log || { echo "noise: no $$name in $(NOISE_BUILD)/noise.log"; exit 1; }; \
	done
	@grep -hE "^[a-z_]+ = " $(NOISE_BUILD)/noise.log
	@awk '/^poly_noise_ratio = / && ($$3 < 0.9 || $$3 > 1.1) { print "noise: the poly resistor is not at 4kTR"; bad = 1 } \
		/^switch_[a-z]+_noise_ratio = / && $$3 <= 0.5 { print "noise: " $$1 " is under half of 4kTR"; bad = 1 } \
		END { exit bad }' $(NOISE_BUILD)/noise.log
