# isle-drive: make sim (the function bench at tt), make check (tests and
# sign-off), make bench B=NAME C=CORNER (one bench at one corner).
PYTHON ?= python3
CONFIG := signoff/isle_drive.toml
B ?= function
C ?= tt

.PHONY: setup sim check test signoff bench summary results plots clean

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
signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

# The transistor and bias summary at tt, from the settled end of a transient
# (docs/transistors.md, generated, committed with its generator).
summary: setup
	signoff sim $(CONFIG) summary --corner tt --out build/sim.summary
	$(PYTHON) tools/transistors.py build/sim.summary/spec/summary/tt/run.log > docs/transistors.md

# The README's table of results, from the last `make signoff` run.
results:
	$(PYTHON) tools/results.py build/signoff/isle_drive

# The datasheet's plots (docs/img/*.png), from bench runs at tt.
plots: setup
	for b in loop settle noise wake; do signoff sim $(CONFIG) $$b --corner tt --out build/sim.$$b || exit 1; done
	$(PYTHON) tools/plots.py build docs/img

clean:
	rm -rf build spec
