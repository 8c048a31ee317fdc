# the virtual environment lives under build/ so that a clean clone needs nothing but python3.11
PYTHON_BOOT ?= python3.11
VENV := build/venv
PYTHON := $(VENV)/bin/python
KOTTA := $(VENV)/bin/kotta-sizer
export PDK_ROOT ?= /opt/pdk

CELLS := input_pair input_pair_abba input_pair_cc4x4

.SECONDEXPANSION:

.PHONY: ktc-sample balance pair-mc fit fit-check gmid bench-fit strong-probe all venv netlist layout positions check-generated pytest pending signoff test clean

all: netlist layout positions

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

netlist: $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)

SOURCES := $(wildcard kotta_sizer/*.py)

cells/%.spice: sizes/$$(notdir $$*).toml $(SOURCES) $(VENV)/installed
	$(KOTTA) netlist --cell $(notdir $*)

layout: $(foreach cell,$(CELLS),build/gds/$(cell).gds)

build/gds/%.gds: sizes/%.toml $(SOURCES) $(VENV)/installed
	$(KOTTA) layout --cell $*

positions: $(foreach cell,$(CELLS),build/geometry/$(cell).json)

build/geometry/%.json: build/gds/%.gds
	$(KOTTA) geometry --cell $*

# threshold mismatch of both devices from the kit's tt_mm Monte Carlo, into data/pelgrom.json
fit: venv
	$(KOTTA) fit

# the committed fit judged against the pending list, without simulating
fit-check: venv
	$(KOTTA) fit-check

# gm/ID tables of both devices at the specification's corners, into data/
gmid: venv
	$(KOTTA) gmid

# a benchmark, not a gate: one ngspice process per pair with .lib against the runner
bench-fit: venv
	$(KOTTA) bench-fit --single 20 --pooled 1000

# a probe, not a gate: the fit's two densities at one seed, offsets compared pair by pair
strong-probe: venv
	$(KOTTA) strong-probe

# regenerate every committed generated file and fail on a difference
check-generated: venv
	for cell in $(CELLS); do \
		$(KOTTA) netlist --cell $$cell && $(KOTTA) layout --cell $$cell --script-only || exit 1; \
	done
	$(KOTTA) fit
	$(KOTTA) gmid
	git diff --exit-code -- cells layout data
	test -z "$$(git status --porcelain -- cells layout data)"

# wiring balance of the two halves, on the netlist that signoff extracts
balance: layout
	for cell in $(CELLS); do \
		signoff extract signoff/comparator.toml $$cell > /dev/null || exit 1; \
		$(KOTTA) balance --cell $$cell || exit 1; \
	done

# offset sigma of the input pair in the kit's Monte Carlo, against the hand calculation
pair-mc: netlist
	$(KOTTA) pair-mc --cell input_pair --samples 200 --seed 1

pytest: venv
	$(PYTHON) -m pytest -q

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

signoff: all
	signoff run signoff/comparator.toml

test: all check-generated pytest fit-check balance pair-mc pending signoff

clean:
	rm -rf build

# kT/C of the auto-zero switch onto one CDS capacitor, against sqrt(kT/C) = 222 uV at 85 C
ktc-sample:
	mkdir -p build/ktc
	sed '1a .lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' benches/ktc_sample.sp > build/ktc/run.sp
	cd build/ktc && ngspice -b run.sp 2>&1 | grep -E "^vn_(switch|resistor)_uv"
