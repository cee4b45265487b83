# Real-number model and its long record

MODEL_CORNERS ?= tt ss_cold ss_hot ff_hot
MODEL_CONVERSIONS ?= 10000
MODEL_SEED ?= 1
# A folder of earlier model runs (signoff sim ... model --out DIR) skips the characterisation
MODEL_RUNS ?=

.PHONY: model-record model-test

# Record 10,000 random conversions on the model at each corner's parameters
model-record: venv rtl
	@mkdir -p build/model
	@rm -f build/model/record.txt
	@for corner in $(MODEL_CORNERS); do \
		runs="$(MODEL_RUNS)"; \
		if [ -z "$$runs" ]; then \
			runs=build/model/record_$$corner; \
			echo "model-record: characterising $$corner"; \
			rm -rf $$runs; \
			signoff sim $(CONFIG) model --corner $$corner -j 1 --out $$runs > build/model/record_$$corner.log 2>&1; \
		fi; \
		parameters=$$runs/spec/model/$$corner/saawta_params_$$corner.svh; \
		test -f $$parameters || { echo "model-record: no $$parameters"; exit 1; }; \
		$(PYTHON) model/record.py --corner $$corner --parameters $$parameters \
			--conversions $(MODEL_CONVERSIONS) --seed $(MODEL_SEED) --out build/model/record_$$corner.txt || exit 1; \
		cat build/model/record_$$corner.txt >> build/model/record.txt; echo >> build/model/record.txt; \
	done
	@echo "model-record: results in build/model/record.txt"

# Compile the model with its typical parameters
model-test: rtl
	@mkdir -p build/model
	iverilog -g2012 -Wall -I model -s saawta_model_tb -o build/model/saawta_model_tb.vvp \
		model/saawta_model.sv rtl/saawta_ctrl.sv model/saawta_model_tb.sv
