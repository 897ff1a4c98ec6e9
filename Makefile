# ready-ramp flow for osc32m

PYTHON ?= python3
TOOL = $(PYTHON) -m readyramp.cli
CONFIG = signoff/osc32m.toml

.PHONY: all install netlist layout rules signoff test benches trip core tables extracted latch compare check lock clean

all: netlist layout rules signoff

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pandas pytest klayout
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-deps -e .

netlist:
	$(TOOL) netlist

layout:
	$(TOOL) layout

# guard ring and dummies of the trim array
rules: layout
	$(TOOL) check-array

signoff: layout
	signoff run $(CONFIG)

# pytest first, then the whole sign-off on what was just built
test:
	$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

# trip voltage and core runs on the extracted cells, each checked by its report reader
benches: trip core

trip: layout
	mkdir -p runs/raw
	signoff sim $(CONFIG) trip --corner tt --at vdd=1.08,1.2,1.32 --at ibias2=8.39u,10u,11.51u > runs/raw/trip.txt
	$(PYTHON) -m readyramp.reports trip runs/raw/trip.txt

core: layout
	mkdir -p runs/raw
	signoff sim $(CONFIG) core --corner tt > runs/raw/core.txt
	$(PYTHON) -m readyramp.reports core runs/raw/core.txt

# device tables of every corner, cached under build/tables
tables:
	$(TOOL) tables

extracted: layout
	signoff extract $(CONFIG) osc_cmc osc_latch

# one-time latch characterisation; its output design/osc_latch.timing.json is committed
latch: layout
	$(TOOL) characterise-latch

# model against the extracted cells at tt, slow_hot and fast_cold, each figure within 5 %
compare: tables extracted
	mkdir -p runs/raw
	$(TOOL) compare

check: netlist layout rules test benches compare
	signoff run $(CONFIG)

# copy the locked specification while developing; CI uses the committed copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
