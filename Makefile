PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
J      ?= $(shell nproc)
LIBS   := hd hdll
NETS   := plain extracted
CONFIGS := hd-plain hdll-plain hd-extracted hdll-extracted

.PHONY: setup lib libs liberty capacitance capcheck test signoff standin medians pending disable-current ci clean

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e ".[test,plot]"
	touch $(PY)

setup: $(PY)

# the main job on the embedded default: release 1 cells built so far, hd and hdll, both netlists, tt
lib: $(PY)
	$(PY) -m umber_ring characterise --library $(LIBS) --netlist $(NETS) --corner tt -j $(J)

# the fresh build into libs/, the committed copies that [[rebuilt]] compares
libs:
	for l in $(LIBS); do for n in $(NETS); do mkdir -p libs/$$l/$$n && cp build/lib/$$l/$$n/$${l}__tt.lib libs/$$l/$$n/; done; done

# Rewrite the Liberty from build/results without simulating, and check its capacitances against
# the direct charge runs (the [[fault]] entries of signoff/*-plain.toml use these two).
liberty: $(PY)
	$(PY) -m umber_ring liberty --library $(LIBS) --netlist $(NETS) --corner tt

# The characteriser's charge runs again for CELLS (default: all) and the Liberty is rewritten; the
# direct runs stay as built (the einvp_te_high [[fault]] uses this).
CELLS ?=
capacitance: $(PY)
	$(PY) -m umber_ring capacitance --library $(LIBS) --netlist $(NETS) --corner tt $(if $(CELLS),--cells $(CELLS)) -j $(J)

capcheck: $(PY)
	$(PY) -m umber_ring capcheck --library $(LIBS) --netlist $(NETS) --corner tt

test: $(PY)
	$(PY) -m pytest -q tests

# signoff run on every configuration, one after the other, each printed whole. Fails unless every
# verdict is SIGNOFF PASS or SIGNOFF OPEN with exit 0 (.ci/run calls this target).
signoff:
	@mkdir -p build; rc=0; for c in $(CONFIGS); do echo "== signoff run signoff/$$c.toml"; \
	  if signoff run signoff/$$c.toml > build/signoff-$$c.txt 2>&1; then r=0; else r=$$?; fi; \
	  cat build/signoff-$$c.txt; last=$$(tail -1 build/signoff-$$c.txt); echo "$$c: $$last (exit $$r)"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$r -eq 0 ] || rc=1 ;; *) rc=1 ;; esac; \
	done; exit $$rc

# signoff's arcs deck loads a three-state output with the bare index: the project's own runs stand
# in for those items (signoff/pending admits a 'tool:' row only while they pass)
standin: $(PY)
	$(PY) -m umber_ring.standin $(CONFIGS) -j $(J)

# each cell's own kit median against its configuration's bound
medians: $(PY)
	$(PY) -m umber_ring.histograms check $(CONFIGS)

pending: $(PY)
	$(PY) -m umber_ring.pending

# hd einvp_2's 0 to Z disable current with resistance, at the step as built, half and a quarter
# of it (CI does not run this)
disable-current: $(PY)
	@mkdir -p build
	$(PY) -m umber_ring.disable_current --library hd > build/disable-current.md
	mv build/disable-current.md reports/disable-current.md

ci: lib signoff standin medians pending

clean:
	rm -rf build
