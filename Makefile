PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/gonatra.toml
CORE := signoff/gon_core.toml
VENV := build/venv
SIM := build/signoff/gonatra.sim.pulse/spec/pulse/tt

.PHONY: test unit layout signoff pulse rtl flow model datasheet sizing sweeps crossings band2-sweep clean

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# gdstk beside the klayout module of the kit's python
$(VENV)/installed:
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check gdstk==1.0.2
	touch $@

layout: $(VENV)/installed
	$(VENV)/bin/python layout/gon_core.py build/gds/gon_core.gds

# both configurations run whole, and a failure of the first does not skip the second
signoff:
	status=0; signoff run $(CORE) || status=$$?; signoff run $(CONFIG) || status=$$?; exit $$status

pulse:
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m gonatra.plot $(SIM)/pulse.dat --vdd 1.2 --out doc/pulse_tt.png

rtl:
	sh tb/run.sh build/rtl

flow:
	sh flow/run.sh build/flow

model:
	signoff sim $(CONFIG) model --corner tt

# plots and the results block of doc/datasheet.md from the last whole run of the macro's configuration
RUN ?= make signoff at $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) -m gonatra.datasheet build/signoff/gonatra/spec --run "$(RUN)" --out doc

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/invdelay.py
	$(PYTHON) sizing/filter.py
	$(PYTHON) sizing/driver_filter.py

crossings:
	$(PYTHON) benches/crossings.py

# band 2's banks from pulse runs at tt, ss_hot and ff_hot on the filter before band 2
CURRENTS ?= build/band1/spec
band2-sweep:
	$(PYTHON) sizing/band2.py --run $(CURRENTS)

sweeps:
	$(PYTHON) sizing/tau_sweep.py
	$(PYTHON) sizing/decap_sweep.py

clean:
	rm -rf build
