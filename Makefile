# The machine's default kit is another one, so the kit is set here for every tool.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# Python from an empty HOME needs an absolute interpreter, since pyenv shims read HOME.
BASE_PYTHON ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.*/bin/python3) /usr/bin/python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
AUBSIZE := PYTHONPATH=src $(PYTHON) -m aubsize
CELLS := comparator
BENCHES := decision

.PHONY: all signoff test netlist layout benches check-layout update clean

all: signoff

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# SOURCES TO VIEWS
netlist: $(VENV)/installed
	$(AUBSIZE) netlist --out build/netlist $(CELLS)

layout: $(VENV)/installed
	$(AUBSIZE) layout --out build/gds $(CELLS)

benches: $(VENV)/installed
	$(AUBSIZE) bench --out build/benches $(BENCHES)

update: netlist
	cp build/netlist/*.spice netlist/

# CHECKS
check-layout: layout
	PYTHONPATH=src $(PYTHON) -m aubsize.layout.check build/gds/comparator.gds

test: $(VENV)/installed
	PYTHONPATH=src $(PYTHON) -m pytest -q

signoff: netlist layout benches check-layout
	signoff run signoff/sar_adc.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
