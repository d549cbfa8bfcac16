# isle-drive: make sim (the function bench at tt), make check (tests and
# sign-off), make bench B=NAME C=CORNER (one bench at one corner).
PYTHON ?= python3
CONFIG := signoff/isle_drive.toml
B ?= function
C ?= tt

.PHONY: setup sim check test signoff bench summary devices results plots layout clean crossings ramps

# What the project imports, from PyPI; ngspice, the IHP kit under PDK_ROOT and
# signoff come with the machine (see the README).
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The main job: the whole buffer through enable, steps and sleep at tt.
sim: setup
	signoff sim $(CONFIG) function --corner tt

check: setup test signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# signoff run on every configuration in signoff/; only SIGNOFF PASS is signed off.
# The drawn core's GDS is built first, from layout/isle_drive.py.
signoff: layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

# The transistor and bias summary at tt, from the settled end of a transient
# (docs/transistors.md, generated, committed with its generator). On the
# schematic: the bench probes devices by their schematic names.
summary: setup
	signoff sim $(CONFIG) summary --corner tt --schematic --out build/sim.summary
	$(PYTHON) tools/transistors.py build/sim.summary/spec/summary/tt/run.log > docs/transistors.md

# Each device's headroom, gm1/(2 pi Cc) and noise shares at every corner, on
# the schematic (the devices bench; the logs are in build/sim.devices).
devices: setup
	signoff sim $(CONFIG) devices --corner tt,ss_cold,ss_hot,ff_hot --schematic --out build/sim.devices

# The README's tables of results, from the last `make signoff` run.
results:
	$(PYTHON) tools/results.py build/signoff/isle_drive build/signoff/isle_drive_core

# The datasheet's plots (docs/img/*.png), from bench runs at tt.
plots: setup
	for b in loop settle noise wake; do signoff sim $(CONFIG) $$b --corner tt --out build/sim.$$b || exit 1; done
	$(PYTHON) tools/plots.py build docs/img

# The drawn core, build/gds/isle_drive.gds, from the kit's PCells (KLayout with
# the kit's technology; PDK_ROOT as for the benches). The kit's PCell library
# writes its preprocessed modules under the temporary folder by fixed names,
# so each build gets a folder of its own: builds of planted faults run side
# by side.
layout:
	mkdir -p build/gds
	tmp=$$(mktemp -d) && \
	TMPDIR=$$tmp KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/isle_drive.py; \
	status=$$?; rm -rf $$tmp; exit $$status

clean:
	rm -rf build spec

# Records outside CI (docs/crossings.md), on the C-only extraction of the
# drawn core (so the GDS is built first): the short benches at the ranges'
# crossings, then the devices bench's headroom at the same corners on the
# schematic (it probes devices by their schematic names); slow supply ramps.
# A miss in the first run still lets the second run.
CROSSINGS := signoff/crossings/isle_drive_crossings.toml
CROSSING_CORNERS := ss_cold_bcs,ss_hot_hv,ff_hot_lv_wcs,ff_hot_lv_bcs,ff_cold_hv,tt_wcs,tt_bcs,tt_rwcs_cbcs,tt_rbcs_cwcs,sf_cold,sf_hot,fs_cold,fs_hot
crossings: setup layout
	status=0; \
	signoff sim $(CROSSINGS) loop settle wake startup noise function --corner $(CROSSING_CORNERS) --samples 0 -j 3 --out build/crossings || status=1; \
	signoff sim $(CROSSINGS) devices --corner $(CROSSING_CORNERS) --schematic --samples 0 -j 3 --out build/crossings.devices || status=1; \
	exit $$status
ramps: setup layout
	signoff sim $(CROSSINGS) startup_slow --corner tt,ss_cold,ss_hot,ff_hot --at tramp=20u,1m --samples 0 -j 3 --out build/ramps
