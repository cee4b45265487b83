# saawta build and checks

CONFIG := signoff/saawta.toml
BENCH ?= function
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON ?= python3

include rtl/rtl.mk

.PHONY: all demo sim test check benches clean

all: rtl

# Run one conversion sequence at the typical corner
demo: rtl
	signoff sim $(CONFIG) function --corner tt --out build/demo > build/demo.log
	@grep -hE "^(code_ch[0-7]|channels_won|supply_current) = " build/demo/spec/function/tt/run.log
	@tail -n 1 build/demo.log

# Run one bench at one corner
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

# Run the project's own tests
test:
	$(PYTHON) -m pytest -v tests

# Rewrite the generated conversion benches
benches:
	$(PYTHON) tools/make_benches.py

# Run the tests, then the whole sign-off, then list what is still open
check: rtl test
	@status=0; signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean: rtl-clean
	rm -rf build
