# isle-drive: make sim (the function bench at tt), make check (tests and
# sign-off), make bench B=NAME C=CORNER (one bench at one corner).
PYTHON ?= python3
CONFIG := signoff/isle_drive.toml
B ?= function
C ?= tt

.PHONY: setup sim check test signoff bench summary devices results datasheet plots layout lef pictures model clean crossings ramps records rc

# What the project imports, from PyPI; ngspice, the IHP kit under PDK_ROOT and
# signoff come with the machine (see the README).
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The main job: the whole buffer through enable, steps and sleep at tt, on the
# extraction of the drawn core (so the GDS is built first).
sim: setup layout model
	signoff sim $(CONFIG) function --corner tt --out build/sim.function

check: setup test signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# signoff run on every configuration in signoff/; only SIGNOFF PASS is signed off.
# The drawn core's GDS is built first, from layout/isle_drive.py, and the
# Verilog-A model is compiled for the model bench.
signoff: layout lef model
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

bench: layout model
	signoff sim $(CONFIG) $(B) --corner $(C) --out build/bench.$(B)

# The transistor and bias summary at tt, from the settled end of a transient
# (doc/transistors.md, generated, committed with its generator). On the
# schematic: the bench probes devices by their schematic names.
summary: setup
	signoff sim $(CONFIG) summary --corner tt --schematic --out build/sim.summary
	$(PYTHON) tools/transistors.py build/sim.summary/spec/summary/tt/run.log > doc/transistors.md

# Each device's headroom, gm1/(2 pi Cc) and noise shares at every corner, on
# the schematic (the devices bench; the logs are in build/sim.devices).
devices: setup
	signoff sim $(CONFIG) devices --corner tt,ss_cold,ss_hot,ff_hot --schematic --out build/sim.devices

# The sign-off runs that the README's tables, the datasheet and its plots
# come from (the last `make signoff`).
RUNS := build/signoff/isle_drive build/signoff/isle_drive_core

# The README's tables of results.
results:
	$(PYTHON) tools/results.py $(RUNS)

# The datasheet's generated sections, from the same runs as the README's tables.
datasheet: results
	$(PYTHON) tools/datasheet.py $(RUNS)

# The datasheet's plots (doc/img, all but layout.png), from the sign-off
# run and the devices bench.
plots: setup devices
	$(PYTHON) tools/plots.py build/signoff/isle_drive build/sim.devices doc/img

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

# The macro's LEF, build/lef/isle_drive.lef, from the drawn core's pins.
lef: layout
	$(PYTHON) layout/lef.py

# The layout picture, the pin picture and the datasheet's pin table, from
# the GDS.
pictures: layout
	$(PYTHON) tools/layout_png.py build/gds/isle_drive.gds doc/img/layout.png
	$(PYTHON) tools/pins_png.py build/gds/isle_drive.gds doc/img/pins.png doc/datasheet.md

# The Verilog-A macromodel, compiled from source by OpenVAF.
model: build/model/isle_drive.osdi
build/model/isle_drive.osdi: model/isle_drive.va
	mkdir -p build/model
	openvaf model/isle_drive.va -o $@

clean:
	rm -rf build spec

# Records outside CI (doc/crossings.md), on the C-only extraction of the
# drawn core (so the GDS is built first, and the model its [spice] loads):
# the short benches at the ranges' crossings, the loop, settle, noise and
# function benches again with CHOP high (the crossed-phase rows), the chop
# bench (settling after each CHOP edge, the phases' gap) and the chopped
# conversion's noise estimate (chop_noise), then the devices bench's
# headroom at the same corners on the schematic (it probes devices by their
# schematic names); slow supply ramps. A miss in the first run still lets
# the second run.
CROSSINGS := signoff/crossings/isle_drive_crossings.toml
CROSSING_CORNERS := ss_cold_bcs,ss_hot_hv,ff_hot_lv_wcs,ff_hot_lv_bcs,ff_cold_hv,tt_wcs,tt_bcs,tt_rwcs_cbcs,tt_rbcs_cwcs,sf_cold,sf_hot,fs_cold,fs_hot
crossings: setup layout model
	status=0; \
	signoff sim $(CROSSINGS) loop settle wake startup noise function chop chop_noise --corner $(CROSSING_CORNERS) --samples 0 -j 3 --out build/crossings || status=1; \
	signoff sim $(CROSSINGS) devices --corner $(CROSSING_CORNERS) --schematic --samples 0 -j 3 --out build/crossings.devices || status=1; \
	exit $$status
ramps: setup layout model
	signoff sim $(CROSSINGS) startup_slow --corner tt,ss_cold,ss_hot,ff_hot --at tramp=20u,1m --samples 0 -j 3 --out build/ramps

# Records outside CI, through the Verilog-A model (doc/records.md): the
# model bench's fit at tt, ss_hot and ff_hot on the extraction of the drawn
# core (so the GDS is built first), then tools/records.py: integrated output
# noise at each fitted corner and the telemetry schedule at tt, each beside
# the same deck on the transistors. Two simulations at a time.
records: model layout
	signoff sim $(CONFIG) model --corner tt,ss_hot,ff_hot --samples 0 -j 2 --out build/records.fit
	$(PYTHON) tools/records.py build/records.fit build/model/isle_drive.osdi

# Every row once on an RC extraction of the drawn core, outside CI: signoff
# run on each signoff/rc/NAME_rc.toml, then doc/rc.md, each row
# beside the C-only run build/signoff/NAME of the last `make signoff`, on the
# same GDS, schematics and decks. A failed run still lets the comparison run.
rc: setup layout lef model
	@status=0; out=doc/rc.md; \
	printf '# isle-drive on an RC extraction\n\nGenerated by tools/rc_compare.py (make rc) from the runs named in each section; do not edit by hand. Each row: its worst figure on the C-only extraction (the last make signoff) and on the RC extraction; the change is the RC margin less the C-only margin, as a share of the C-only margin; moved marks a change past a tenth. The reasons: Runs behind the design review, L4.\n\n' > $$out; \
	for config in signoff/rc/*.toml; do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	for config in signoff/rc/*.toml; do \
	  rc=build/signoff/$$(basename $$config .toml); c=$${rc%_rc}; \
	  printf '## %s beside %s\n\n' $$c $$rc >> $$out; \
	  $(PYTHON) tools/rc_compare.py $$c $$rc >> $$out || status=1; \
	  echo >> $$out; \
	done; exit $$status
