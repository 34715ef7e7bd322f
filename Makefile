PYTHON ?= python3
CONFIG := signoff/gonatra.toml
SIM := build/signoff/gonatra.sim.pulse/spec/pulse/tt

.PHONY: test unit signoff pulse sizing sweeps crossings clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pulse:
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m gonatra.plot $(SIM)/pulse.dat --vdd 1.2 --out doc/pulse_tt.png

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/invdelay.py
	$(PYTHON) sizing/filter.py
	$(PYTHON) sizing/driver_filter.py

crossings:
	$(PYTHON) benches/crossings.py

sweeps:
	$(PYTHON) sizing/tau_sweep.py
	$(PYTHON) sizing/decap_sweep.py

clean:
	rm -rf build
