# saawta build and checks

CONFIG := signoff/saawta.toml
ARRAY_CONFIG := signoff/wta_array.toml
CROSSINGS := benches/crossings.toml
SLOW_CLOCK := benches/slow_clock.toml
BENCH ?= function
CORNER ?= tt
JOBS ?= $(shell nproc)

# Python packages live in a virtual environment, because a system Python may refuse pip
# (PEP 668). Its python3 comes first on PATH, so the command benches run in it too.
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
PYTHON_PACKAGES := numpy matplotlib pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

include rtl/rtl.mk
include doc/doc.mk
include model/model.mk

.PHONY: all venv demo sim test check benches layout layout-plot crossings slow-clock clean

all: rtl

# Run one conversion sequence at the typical corner
demo: rtl layout
	signoff sim $(CONFIG) function --corner tt --out build/demo > build/demo.log
	@grep -hE "^(code_ch[0-7]|channels_won|supply_current) = " build/demo/spec/function/tt/run.log
	@tail -n 1 build/demo.log

# Run one bench at one corner
sim: venv rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

# Make the virtual environment with the packages that the scripts import
venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet $(PYTHON_PACKAGES)
	touch $@

# Run the project's own tests
test: venv
	$(PYTHON) -m pytest -v tests

# Rewrite the generated conversion benches
benches: venv
	$(PYTHON) tools/make_benches.py

# Draw the input array with the kit's device generators
layout:
	@mkdir -p build/layout
	rm -f build/layout/wta_array.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/wta_array.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/wta_array.gds || { tail -n 20 build/layout/magic.log; exit 1; }

# Redraw the layout picture in doc/
layout-plot: layout
	$(PYTHON_EXE) doc/wta_array_layout.py build/layout/wta_array.gds doc/wta_array_layout.png

# Run each block's shortest benches at the crossings that the locked corners leave out
crossings: venv rtl layout
	signoff sim $(CROSSINGS) loop function startup first_copy rivals hold headroom --corner ff_hot_1v62,ss_cold_low_rc,ff_hot_high_rc \
		-j $(JOBS) --out build/crossings

# Run the eight-channel function bench at 16 MHz (1 MS/s) at three corners
slow-clock: venv rtl layout
	signoff sim $(SLOW_CLOCK) function_slow --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/slow_clock

# Run the tests, then the whole sign-off of both configurations, then list what is still open
check: venv rtl test layout
	@status=0; \
	signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	signoff run $(ARRAY_CONFIG) -j $(JOBS) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

clean: rtl-clean
	rm -rf build
