# daylight-sense-cells build and checks

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PRIMITIVES := signoff/primitives.toml
SENSOR := signoff/sensor.toml
TOOLS := signoff ngspice klayout magic netgen xschem patch

.PHONY: all tools venv build schematics schematic-pictures sizing-report sizing-tables extract fingers rings ties diffusion pcell-report pictures datasheet wiring-record doc test signoff check clean

all: build

# Stop early, naming every missing tool
tools:
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null 2>&1 || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "missing tools:$$missing (see README, section Tools)"; exit 1; fi; \
	echo "tools found: $(TOOLS)"

# Install the Python dependencies into a project venv
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check \
	  $$($(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

venv: $(VENV)/installed

# Draw every layout and write every netlist
build: tools venv
	$(PY) -m daylight_sense_cells.build --clean $(PRIMITIVES)
	$(MAKE) --no-print-directory schematics

# Export the netlist of every block schematic with the kit's xschemrc, then
# write the sense array block from its primitive's netlist into each that places it
SCHEMATICS := $(wildcard xschem/dsc_*.sch)
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

schematics: tools venv
	@mkdir -p build/xschem "$$HOME/.xschem"
	@for schematic in $(SCHEMATICS); do \
	  name=$$(basename $$schematic .sch); \
	  xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $$name.spice $$schematic >build/xschem/$$name.xschem.out 2>&1; \
	  test -s build/xschem/$$name.spice || { echo "xschem wrote no netlist of $$schematic; see build/xschem/$$name.xschem.out"; exit 1; }; \
	  grep -q "^\.subckt $$name " build/xschem/$$name.spice || { echo "build/xschem/$$name.spice has no .subckt $$name"; exit 1; }; \
	  echo "exported $$schematic -> build/xschem/$$name.spice"; \
	done
	$(PY) -m daylight_sense_cells.blocks.sense_array build/spice build/xschem

# Export a picture of every block schematic, light colours, at most 200 kB each
PICTURE_LIMIT := 200000

schematic-pictures: tools
	@mkdir -p build/xschem doc/images "$$HOME/.xschem"
	@for schematic in $(SCHEMATICS); do \
	  name=$$(basename $$schematic .sch); picture=doc/images/$$name.svg; rm -f $$picture; \
	  xschem -q -x --rcfile $(XSCHEM_RC) --tcl "set undo_type memory; set dark_colorscheme 0; set picture $$picture" \
	    --command 'source xschem/picture.tcl' $$schematic >build/xschem/$$name.picture.out 2>&1; \
	  test -s $$picture || { echo "xschem wrote no picture of $$schematic; see build/xschem/$$name.picture.out"; exit 1; }; \
	  size=$$(wc -c <$$picture); \
	  test $$size -le $(PICTURE_LIMIT) || { echo "$$picture has $$size bytes, more than $(PICTURE_LIMIT)"; exit 1; }; \
	  echo "exported $$schematic -> $$picture ($$size bytes)"; \
	done

# Extract the primitives with signoff's extractor
extract: build
	signoff extract $(PRIMITIVES)

# Commands of the project's own checks, shared by their targets and make check
FINGERS := $(PY) -m daylight_sense_cells.checks.fingers $(PRIMITIVES)
RINGS := $(PY) -m daylight_sense_cells.checks.ring_closure build/gds
TIES := $(PY) -m daylight_sense_cells.checks.well_ties build/gds
DIFFUSION := $(PY) -m daylight_sense_cells.checks.diffusion $(PRIMITIVES)
PCELL_REPORT := $(PY) -m daylight_sense_cells.checks.pcell_compare $(PRIMITIVES) --report build/doc/pcell_comparison.rst

# Compare finger counts of extracted and generated netlists
fingers: build
	$(FINGERS)

# Check that every guard ring is closed
rings: build
	$(RINGS)

# Count the single contact cuts on every n-well's ties
ties: build
	$(TIES)

# Check the diffusion on both sides of every active mirror finger
diffusion: build
	$(DIFFUSION)

# Compare the MOS devices with the kit's PCells
pcell-report: build
	mkdir -p build/doc
	$(PCELL_REPORT)

# Draw the pictures of the signed-off cells
pictures: build
	$(PY) -m daylight_sense_cells.views.pictures $(PRIMITIVES)

# Record the sense arrays' wiring figures of the last sign-off run beside the hand estimate
wiring-record: venv
	$(PY) -m daylight_sense_cells.checks.current_path --record build/signoff/primitives build/gds doc/sense_array_wiring.csv

# Write the datasheet from the last sign-off run of the primitives
datasheet: venv
	$(PY) -m daylight_sense_cells.views.datasheet $(PRIMITIVES)

# Write the sizing report from the committed device tables
sizing-report: venv
	$(PY) -m daylight_sense_cells.sizing --report doc/sizing.rst

# Characterise the sense unit and the reference diodes again
sizing-tables: tools venv
	$(PY) -m daylight_sense_cells.sizing --characterise daylight_sense_cells/data

# Regenerate the committed reports
doc: pcell-report
	cp build/doc/pcell_comparison.rst doc/pcell_comparison.rst

test: build
	$(PY) -m pytest -v tests

# Run both sign-off configurations; the verdict is the last line of each
signoff: build pcell-report
	signoff run $(PRIMITIVES)
	signoff run $(SENSOR)

# Parts of make check, each on the finished build. They run at the same
# time, each into a log of its own, so that no part's output interleaves
# with another's; make check prints each log whole when all have ended.
CHECK_PARTS := tests checks primitives sensor
.PHONY: $(addprefix part-,$(CHECK_PARTS))

part-tests:
	$(PY) -m pytest -v tests

part-checks:
	@status=0; \
	for command in "$(FINGERS)" "$(RINGS)" "$(TIES)" "$(DIFFUSION)"; do \
	  echo "== $$command"; $$command || status=1; \
	done; exit $$status

part-primitives:
	mkdir -p build/doc
	$(PCELL_REPORT)
	signoff run $(PRIMITIVES)

part-sensor:
	signoff run $(SENSOR)

check: build
	@rm -rf build/check; mkdir -p build/check; \
	for part in $(CHECK_PARTS); do \
	  ( start=$$(date +%s); \
	    $(MAKE) --no-print-directory part-$$part >build/check/$$part.out 2>&1; \
	    echo $$? >build/check/$$part.status; \
	    echo $$(( $$(date +%s) - start )) >build/check/$$part.seconds ) & \
	  echo "started part $$part"; \
	done; \
	wait; \
	failed=""; \
	for part in $(CHECK_PARTS); do \
	  echo "== part $$part"; cat build/check/$$part.out; \
	  test "$$(cat build/check/$$part.status)" = 0 || failed="$$failed $$part"; \
	done; \
	echo "== wall time of each part"; \
	for part in $(CHECK_PARTS); do \
	  printf '%-12s %6s s  exit %s\n' $$part $$(cat build/check/$$part.seconds) $$(cat build/check/$$part.status); \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "failed parts:$$failed"; exit 1; fi

clean:
	rm -rf build
