PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/gonatra.toml
CORE := signoff/gon_core.toml
CELLS := signoff/gon_fcap.toml signoff/gon_bsw.toml
VENV := build/venv
SIM := build/signoff/gonatra.sim.pulse/spec/pulse/tt

.PHONY: test unit layout floorplan signoff pulse rtl flow model datasheet sizing sweeps crossings band2-sweep clean

test: unit layout floorplan signoff

unit:
	$(PYTHON) -m pytest -q tests

# gdstk beside the klayout module of the kit's python
$(VENV)/installed:
	rm -rf $(VENV)
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check gdstk==1.0.2
	touch $@

DRAWN := gon_core gon_fcap gon_bsw
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# each drawn cell and its LEF, which Magic writes from the GDS in a folder of its own
layout: $(VENV)/installed
	@for cell in $(DRAWN); do \
	  $(VENV)/bin/python layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done
	@mkdir -p build/lef/magic
	@for cell in $(DRAWN); do \
	  rm -f build/lef/$$cell.lef; \
	  (cd build/lef/magic && CELL=$$cell GDS=../../gds/$$cell.gds LEF=../$$cell.lef \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lef.tcl > $$cell.log 2>&1); \
	  test -s build/lef/$$cell.lef || { cat build/lef/magic/$$cell.log; echo "no LEF of $$cell"; exit 1; }; \
	done

# the drawn cells and the kit's inductor cells placed with their keep-outs; the picture is committed
FLOORPLAN_PNG ?= build/floorplan.png
floorplan: layout
	$(VENV)/bin/python layout/floorplan.py build/gds/gon_top_floorplan.gds --png $(FLOORPLAN_PNG)

# every configuration runs whole, and a failure of one skips none of the others
signoff:
	status=0; for config in $(CORE) $(CELLS) $(CONFIG); do signoff run $$config || status=$$?; done; exit $$status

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

crossings: layout
	$(PYTHON) benches/crossings.py

# band 2's banks from pulse runs at tt, ss_hot and ff_hot on the filter before band 2 (as at 83a2044),
# read from CURRENTS/pulse/CORNER/pulse.dat
CURRENTS ?= build/band1/spec
band2-sweep:
	$(PYTHON) sizing/band2.py --run $(CURRENTS)

sweeps:
	$(PYTHON) sizing/tau_sweep.py
	$(PYTHON) sizing/decap_sweep.py

# idle power by block at tt and ff_hot, from an operating point of the schematic core
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
idle-blocks:
	@for corner in "tt mos_tt res_typ cap_typ 1.2 27" "ff_hot mos_ff res_bcs cap_bcs 1.32 85"; do \
	  set -- $$corner; folder=build/idle_blocks/$$1; mkdir -p $$folder; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/; \
	  { head -1 benches/idle_blocks.sp; \
	    echo ".lib $(MODELS)/cornerMOSlv.lib $$2"; echo ".lib $(MODELS)/cornerMOShv.lib $$2"; \
	    echo ".lib $(MODELS)/cornerRES.lib $$3"; echo ".lib $(MODELS)/cornerCAP.lib $$4"; \
	    echo ".option reltol=1e-4"; echo ".temp $$6"; echo ".param vdd=$$5"; \
	    tail -n +2 benches/idle_blocks.sp | sed 's#$$ROOT#$(CURDIR)#'; } > $$folder/run.sp; \
	  (cd $$folder && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { cat $$folder/run.log; exit 1; }; \
	  echo "$$1:"; grep "^p0_" $$folder/run.log; \
	  if grep -q "Transient op started" $$folder/run.log || \
	     [ $$(grep -cE "^p0_[a-z]+_uw = -?[0-9]" $$folder/run.log) -ne 6 ]; then \
	    echo "$$folder: no operating point"; exit 1; fi; \
	done

clean:
	rm -rf build
