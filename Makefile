# The machine's default kit is another one, so the kit is set here for every tool.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

# One thread a process, so that parallel runs share the cores evenly.
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

# Python from an empty HOME needs an absolute interpreter, since pyenv shims read HOME.
BASE_PYTHON ?= $(firstword $(wildcard /root/.pyenv/versions/3.11.*/bin/python3) /usr/bin/python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
AUBSIZE := PYTHONPATH=src $(PYTHON) -m aubsize
CELLS := comparator bootstrap cdac_p cdac_n
BENCHES := decision offset

.PHONY: all signoff test test-model devices size netlist layout benches check-layout update clean mc plots check-offset \
	compare calibrate

all: signoff

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# SIZING
devices: $(VENV)/installed
	$(AUBSIZE) devices --out build/design/device_table.csv

size: $(VENV)/installed
	$(AUBSIZE) size --out build/design/sizes.json

# SOURCES TO VIEWS
netlist: $(VENV)/installed
	$(AUBSIZE) netlist --out build/netlist $(CELLS)

layout: $(VENV)/installed
	$(AUBSIZE) layout --out build/gds $(CELLS)

benches: $(VENV)/installed
	$(AUBSIZE) bench --out build/benches $(BENCHES)

# The sizing reads the committed device table, and the netlists read the committed sizes, so
# each is copied before the next step runs.
update: devices
	cp build/design/device_table.csv design/
	$(MAKE) size
	cp build/design/sizes.json design/
	$(MAKE) netlist
	cp build/netlist/*.spice netlist/

# CHECKS
check-layout: layout
	PYTHONPATH=src $(PYTHON) -m aubsize.layout.check build/gds/comparator.gds
	PYTHONPATH=src $(PYTHON) -m aubsize.layout.check --dummies build/gds/cdac_p.gds
	PYTHONPATH=src $(PYTHON) -m aubsize.layout.check --dummies build/gds/cdac_n.gds
	for cell in $(CELLS); do PYTHONPATH=src $(PYTHON) -m aubsize.layout.check --wide-space build/gds/$$cell.gds || exit 1; done

test: $(VENV)/installed
	PYTHONPATH=src $(PYTHON) -m pytest -q

test-model: $(VENV)/installed
	PYTHONPATH=src $(PYTHON) -m pytest -q tests/test_model_proof.py

# The Pelgrom hand estimate against the 40-sample offset sigma of the run above, within 0.7 to
# 1.4. make compare judges the estimate, so make signoff leaves this out.
check-offset:
	PYTHONPATH=src $(PYTHON) -m aubsize.compare.offset --values build/signoff/sar_adc/spec/values.csv

# The sizing's predictions against the track, decision and noise benches of the run above, the
# offset estimate against the 200 samples of make mc, and the run's offset sigma against the band
# of a sigma of the first of those samples. A miss beyond 1.5 dB or 20 %, or outside that band,
# fails unless signoff/pending lists it.
compare:
	$(AUBSIZE) compare --run build/signoff/sar_adc

signoff: devices size netlist layout benches check-layout
	signoff run signoff/sar_adc.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status
	$(MAKE) compare

# CALIBRATION
# Outside CI. Rewrites the [cdac] inputs of design/sar_adc.toml from the extracted CDAC,
# comparator and switch; make update then sizes on them.
calibrate: layout
	signoff extract signoff/sar_adc.toml cdac_p cdac_n comparator bootstrap
	PYTHONPATH=src $(PYTHON) -m aubsize.benches.calibrate build/extracted

# MONTE CARLO
# Outside CI. The offset bench on 200 mismatch samples at the typical corner, reported in doc/runs.
MC_SAMPLES := 200
MC_SIM := signoff sim signoff/sar_adc.toml offset --corner tt_27 --samples $(MC_SAMPLES) --out build/mc

mc: layout benches
	$(MC_SIM)
	PYTHONPATH=src $(PYTHON) -m aubsize.benches.offset_mc build/mc/spec/offset --samples $(MC_SAMPLES) \
	  --corner tt_27 --command "$(MC_SIM)" --csv doc/runs/offset_mc.csv --rst doc/runs/offset_mc.rst

# PLOTS
# Outside CI, so that CI needs no plotting package.
plots: $(VENV)/installed
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[plots]'
	PYTHONPATH=src $(PYTHON) -m aubsize.plots

clean:
	rm -rf build
