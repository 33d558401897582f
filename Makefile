PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
J      ?= $(shell nproc)
LIBS   := hd hdll
NETS   := plain extracted
CONFIGS := hd-plain hdll-plain hd-extracted hdll-extracted
# the input edge of every deck: make lib writes umber_ring/driver.py's WRITTEN (DRIVER= another),
# make driver-other builds the other one beside it
DRIVER ?=
OTHER_DRIVER := ramp

.PHONY: setup lib libs liberty capacitance capcheck constraints flopcheck test test-built signoff signoff-excluded side driver-other stacks paths11 paths31 paths-report rings31 rings-step rings-report ringcheck pathcheck standin medians pending disable-current ci clean

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e ".[test,plot]"
	touch $(PY)

setup: $(PY)

# the main job on the embedded default: release 1 cells built so far, hd and hdll, both netlists, tt
lib: $(PY)
	$(PY) -m umber_ring characterise --library $(LIBS) --netlist $(NETS) --corner tt -j $(J) $(if $(DRIVER),--driver $(DRIVER))

# the fresh build into libs/, the committed copies that [[rebuilt]] compares
libs:
	for l in $(LIBS); do for n in $(NETS); do mkdir -p libs/$$l/$$n && cp build/lib/$$l/$$n/$${l}__tt.lib libs/$$l/$$n/; done; done

# Rewrite the Liberty from build/results without simulating, and check its capacitances against
# the direct charge runs (the [[fault]] entries of signoff/*.toml use these two). EXCLUDED=1: the
# excluded build of what signoff/exclude.toml leaves out, not the written one.
EXCLUDED ?=
liberty: $(PY)
	$(PY) -m umber_ring liberty --library $(LIBS) --netlist $(NETS) --corner tt $(if $(EXCLUDED),--excluded)

# The characteriser's charge runs again for CELLS (default: all) and the Liberty is rewritten; the
# direct runs stay as built (the einvp_te_high [[fault]] uses this).
CELLS ?=
capacitance: $(PY)
	$(PY) -m umber_ring capacitance --library $(LIBS) --netlist $(NETS) --corner tt $(if $(CELLS),--cells $(CELLS)) \
	  $(if $(EXCLUDED),--excluded) -j $(J)

capcheck: $(PY)
	$(PY) -m umber_ring capcheck --library $(LIBS) --netlist $(NETS) --corner tt $(if $(EXCLUDED),--excluded)

# The flops' constraint tables at tt, refined off the shipped grid with their gate points, into
# libs/LIBRARY/NETLIST/constraints__tt.json with the digest of their sources; make lib writes its
# constraint tables from these files (CI does not run this target).
constraints: $(PY)
	$(PY) -m umber_ring.flop_constraints --library $(LIBS) --netlist $(NETS) -j $(J)

# Each written flop constraint table of KINDS and SCENARIOS (default: every one) found again at its
# second point, and the cell judged at that value and 30% short of it (the bisect_sides [[fault]]
# uses this on one setup table).
KINDS ?=
SCENARIOS ?=
flopcheck: $(PY)
	$(PY) -m umber_ring.flop_check --library $(LIBS) --netlist $(NETS) $(if $(KINDS),--kind $(KINDS)) \
	  $(if $(SCENARIOS),--scenario $(SCENARIOS)) -j $(J)

# CI runs make test beside make lib, so it leaves out the tests marked built, which read the
# finished build. make test-built runs them once make lib is done and fails on a library it lacks.
test: $(PY)
	$(PY) -m pytest -q -m "not built" tests

test-built: $(PY)
	$(PY) -m pytest -q -m built tests

# signoff run on every configuration, one after the other, each printed whole. Fails unless every
# verdict is SIGNOFF PASS or SIGNOFF OPEN with exit 0 (.ci/run calls this target).
signoff:
	@mkdir -p build; rc=0; for c in $(CONFIGS); do echo "== signoff run signoff/$$c.toml"; \
	  if signoff run signoff/$$c.toml > build/signoff-$$c.txt 2>&1; then r=0; else r=$$?; fi; \
	  cat build/signoff-$$c.txt; last=$$(tail -1 build/signoff-$$c.txt); echo "$$c: $$last (exit $$r)"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$r -eq 0 ] || rc=1 ;; *) rc=1 ;; esac; \
	done; exit $$rc

# The excluded builds (what signoff/exclude.toml leaves out, built whole beside the written cells)
# on the same configurations and locked limits, each run moved to build/signoff/excluded/. CI does
# not run this.
signoff-excluded: $(PY)
	@mkdir -p build/signoff/excluded; rc=0; for c in $(CONFIGS); do l=$${c%%-*}; n=$${c#*-}; \
	  lib=build/lib/$$l/$$n/excluded/$${l}__tt.lib; \
	  if [ ! -f $$lib ]; then echo "$$c: nothing left out, no excluded build"; continue; fi; \
	  echo "== signoff run signoff/$$c.toml -D lib=$$lib"; \
	  signoff run signoff/$$c.toml -D lib=$$lib > build/signoff-excluded-$$c.txt 2>&1; \
	  cat build/signoff-excluded-$$c.txt; last=$$(tail -1 build/signoff-excluded-$$c.txt); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*|"SIGNOFF FAIL"*) ;; *) rc=1 ;; esac; \
	  rm -rf build/signoff/excluded/$$c; mv build/signoff/$$c build/signoff/excluded/$$c; \
	  [ -f build/signoff/excluded/$$c/models/reference.tt.csv ] || { echo "$$c: no reference csv"; rc=1; }; \
	  $(PY) -m umber_ring.histograms check --folder build/signoff/excluded $$c || true; \
	done; exit $$rc

# A side run that writes nothing to the written build: CELLS on the extracted netlists, extracted
# as EXTRACTION says and none left out, built into build/side/EXTRACTION, and each library's kit
# median from signoff's reference check. CI does not run this.
EXTRACTION ?= rc
SIDE := build/side/$(EXTRACTION)
side: $(PY)
	UMBER_BUILD=$(SIDE) $(PY) -m umber_ring characterise --library $(LIBS) --netlist extracted --corner tt \
	  --cells $(CELLS) --every-part --extraction $(EXTRACTION) -j $(J)
	@mkdir -p $(SIDE)/signoff; rc=0; for l in $(LIBS); do c=$$l-extracted; \
	  signoff run signoff/$$c.toml --only reference -D lib=$(SIDE)/lib/$$l/extracted/$${l}__tt.lib \
	    -D netlists=$(SIDE)/netlists/$$l/extracted > $(SIDE)/signoff-$$c.txt 2>&1; \
	  cat $(SIDE)/signoff-$$c.txt; last=$$(tail -1 $(SIDE)/signoff-$$c.txt); \
	  case "$$last" in "SIGNOFF PARTIAL"*|"SIGNOFF FAIL"*) ;; *) rc=1 ;; esac; \
	  rm -rf $(SIDE)/signoff/$$c; mv build/signoff/$$c $(SIDE)/signoff/$$c; \
	  for k in $(CELLS); do $(PY) -m umber_ring.histograms tables --folder $(SIDE)/signoff --cell $$k $$c || rc=1; done; \
	done; exit $$rc

# The driver that make lib does not write, built whole into build/driver/OTHER_DRIVER and judged by
# signoff/driver/*.toml on the same locked limits, each run moved beside its build, and each cell's
# own kit median. CI does not run this (review R20, R26).
OTHER := build/driver/$(OTHER_DRIVER)
driver-other: $(PY)
	UMBER_BUILD=$(OTHER) $(PY) -m umber_ring characterise --library $(LIBS) --netlist $(NETS) --corner tt \
	  --driver $(OTHER_DRIVER) -j $(J)
	@mkdir -p $(OTHER)/signoff; rc=0; for c in $(CONFIGS); do n=$$c-$(OTHER_DRIVER); \
	  echo "== signoff run signoff/driver/$$c.toml"; \
	  signoff run signoff/driver/$$c.toml > $(OTHER)/signoff-$$c.txt 2>&1; \
	  cat $(OTHER)/signoff-$$c.txt; last=$$(tail -1 $(OTHER)/signoff-$$c.txt); echo "$$n: $$last"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*|"SIGNOFF FAIL"*) ;; *) rc=1 ;; esac; \
	  rm -rf $(OTHER)/signoff/$$n; mv build/signoff/$$n $(OTHER)/signoff/$$n; \
	done; $(PY) -m umber_ring.histograms check --folder $(OTHER)/signoff $(addsuffix -$(OTHER_DRIVER),$(CONFIGS)) || true; \
	exit $$rc

# nand3_2's reduced chain beside the full cell on the last build (a comparison; CI does not run it)
stacks: $(PY)
	$(PY) -m umber_ring.stacks -j $(J)
	cp build/reports/stacks.md reports/stacks.md

# The paths on the last build with both input edges, at 11 and 31 stages (make lib runs the
# 11-stage ones too), and reports/paths.md from both; CI runs none of these, and
# tests/test_reports.py holds the committed report to the bound.
paths11: $(PY)
	$(PY) -m umber_ring.paths --n 11 -j $(J)

paths31: $(PY)
	$(PY) -m umber_ring.paths --n 31 -j $(J)

paths-report: $(PY)
	$(PY) -m umber_ring.paths report --out reports/paths.md

# The 31-stage rings on the last build (make lib runs the 11-stage ones), the step check's ring at
# 1 and 10 ps, and reports/rings.md and reports/periods.csv from those run so far; CI runs none of
# these, and tests/test_reports.py holds the committed report to the bound.
rings31: $(PY)
	$(PY) -m umber_ring.rings --n 31 -j $(J)

rings-step: $(PY)
	$(PY) -m umber_ring.rings step -j $(J)

rings-report: $(PY)
	$(PY) -m umber_ring.rings report

# the 11-stage rings of the last build against its predictions again, and its 11-stage paths
# against their decks, both without simulating, on LIBS and NETS (the ring_stage_rise and
# path_edge_swap [[fault]] entries of signoff/*.toml use these)
ringcheck: $(PY)
	$(PY) -m umber_ring.rings check --library $(LIBS) --netlist $(NETS)

pathcheck: $(PY)
	$(PY) -m umber_ring.paths check --library $(LIBS) --netlist $(NETS)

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
