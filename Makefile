# ready-ramp flow for osc32m

PYTHON ?= python3
TOOL = $(PYTHON) -m readyramp.cli
CONFIG = signoff/osc32m.toml

.PHONY: all install netlist layout signoff test check lock clean

all: netlist layout signoff

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pandas pytest klayout
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-deps -e .

netlist:
	$(TOOL) netlist

layout:
	$(TOOL) layout

signoff: layout
	signoff run $(CONFIG)

# pytest first, then the whole sign-off on what was just built
test:
	$(PYTHON) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

check: netlist layout test
	signoff run $(CONFIG)

# copy the locked specification while developing; CI uses the committed copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
