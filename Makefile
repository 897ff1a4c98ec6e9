# ready-ramp flow for osc32m

PYTHON ?= python3
TOOL = $(PYTHON) -m readyramp.cli
CONFIG = signoff/osc32m.toml

.PHONY: all install netlist netlist-check layout rules signoff test benches trip core tables extracted latch compare check lock clean size designs refine illinois lint cal-model cal cal-check

all: netlist layout rules signoff

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pandas pytest klayout
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-deps -e .

netlist:
	$(TOOL) netlist

# committed netlists against the design point; CI runs this rather than rewriting them
netlist-check:
	$(TOOL) netlist --check

layout:
	$(TOOL) layout

# guard ring and dummies of the trim array
rules: layout
	$(TOOL) check-array

signoff: layout tables designs
	signoff run $(CONFIG)

# pytest first, then the whole sign-off on what was just built
test:
	$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

# trip voltage and core runs on the extracted cells, each checked by its report reader
benches: trip core

# Show what signoff printed, and run the reader even when signoff failed so that it quotes
# the logs of the runs without figures. The reader's failure comes first, then signoff's.
trip: layout
	mkdir -p runs/raw
	signoff sim $(CONFIG) trip --corner tt --at vdd=1.08,1.2,1.32 --at ibias2=8.39u,10u,11.51u \
		--out build/signoff/osc32m.sim.trip > runs/raw/trip.txt; status=$$?; cat runs/raw/trip.txt; \
	$(PYTHON) -m readyramp.reports trip runs/raw/trip.txt --logs build/signoff/osc32m.sim.trip || exit; \
	exit $$status

core: layout
	mkdir -p runs/raw
	signoff sim $(CONFIG) core --corner tt --out build/signoff/osc32m.sim.core > runs/raw/core.txt; \
	status=$$?; cat runs/raw/core.txt; \
	$(PYTHON) -m readyramp.reports core runs/raw/core.txt --logs build/signoff/osc32m.sim.core || exit; \
	exit $$status

# device tables of every corner, cached under build/tables
tables:
	$(TOOL) tables

# sized designs beside osc32m, which the model bench simulates on their schematic netlists
DESIGNS = osc32m_lp osc32m_hc

# design points of the target specifications; run when a specification changes, and commit the output.
# design/osc32m.json keeps NM0 and the ramp capacitor set from ngspice runs, so its size output goes to build/sized.
size: tables
	for name in $(DESIGNS); do $(TOOL) size specs/$$name.toml || exit; done
	$(TOOL) size specs/osc32m.toml --out build/sized/osc32m.json

# osc32m moved against ngspice: about an hour on 8 cores; commit the design point, the netlists and the report
refine: tables
	$(TOOL) refine design/osc32m.json
	$(TOOL) netlist

# bias search at the five corners against the codes of make cal; each evaluation takes minutes
illinois:
	$(TOOL) illinois design/osc32m.json --cal build/signoff/osc32m.sim.cal

designs:
	for name in $(DESIGNS); do $(TOOL) netlist --design design/$$name.json --out build/designs/$$name || exit; done

extracted: layout
	signoff extract $(CONFIG) osc_cmc osc_latch

# one-time latch characterisation; its output design/osc_latch.timing.json is committed
latch: layout
	$(TOOL) characterise-latch
	$(TOOL) characterise-latch --schematic --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs

# model against the extracted cells at tt, slow_hot and fast_cold, each figure within 5 %
compare: tables extracted
	mkdir -p runs/raw
	$(TOOL) compare

# calibration state machine, every Verilator warning on
lint:
	verilator --lint-only -Wall rtl/osc_cal.v

# Verilator model of the calibration state machine for d_cosim in the cal bench.
# vlnggen builds in the current folder, so it runs inside build/cal.
cal-model: build/cal/osc_cal.so

build/cal/osc_cal.so: rtl/osc_cal.v
	rm -rf build/cal && mkdir -p build/cal
	cd build/cal && ngspice -b vlnggen ../../rtl/osc_cal.v > vlnggen.txt 2>&1 < /dev/null; \
		status=$$?; test $$status -eq 0 -a -f osc_cal.so || { cat vlnggen.txt; exit 1; }

# cal bench at the five corners, about 25 core-minutes a run
cal: cal-model layout
	mkdir -p runs/raw
	signoff sim signoff/characterise.toml cal --corner tt,slow_hot,fast_cold,sf_cap_wcs,fs_cap_bcs --samples 0 \
		--out build/signoff/osc32m.sim.cal > runs/raw/cal.txt; status=$$?; cat runs/raw/cal.txt; exit $$status

# osc bench on the cells that the cal bench simulates, at code 16 for the start-up and at the
# calibrated code CODE and both neighbours
cal-check: layout
	@test -n "$(CODE)" || { echo "give the calibrated code: make cal-check CODE=N"; exit 1; }
	mkdir -p build/cal runs/raw
	sed -n '/^xref /,/^xlatch /p' benches/cal.sp > build/cal/cells.inc
	sed -e '/^xdut /{r build/cal/cells.inc' -e 'd}' -e 's/^\.tran /.option klu\n.tran /' benches/osc.sp > build/cal/osc_cells.sp
	printf 'include = "signoff/osc32m.toml"\n\n[[bench]]\nname = "osc_cells"\ndeck = "build/cal/osc_cells.sp"\nminutes = 60\n' \
		> build/cal/check.toml
	signoff sim build/cal/check.toml osc_cells --corner tt --samples 0 --at code=16,$$(($(CODE) - 1)),$(CODE),$$(($(CODE) + 1)) \
		--out build/signoff/osc32m.sim.cal_check > runs/raw/cal_check.txt; status=$$?; cat runs/raw/cal_check.txt; exit $$status

check: netlist-check lint cal-model layout rules test benches compare designs
	signoff run $(CONFIG)

# copy the locked specification while developing; CI uses the committed copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
