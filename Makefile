PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF ?= signoff

CELLS := pa_switch duty_loop ook_pa
NETLISTS := $(CELLS:%=build/cells/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlists layout gds cells venv check-guard test clean
.SECONDARY:

all: netlists gds

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# NETLISTS
# Rendered under build/; `make cells` copies them over the committed ones after a design change.
netlists: $(NETLISTS)

build/cells/%.spice: design/ook_pa.json templates/cells/*.spice.j2 pasizer/*.py | venv
	$(PY) -m pasizer.cli netlist --out build/cells

cells: $(NETLISTS)
	cp $(NETLISTS) cells/

# LAYOUT
# Each script also writes the cell's abstract (.json), which the top cell's script reads.
layout: $(CELLS:%=build/layout/%.tcl)

build/layout/%.tcl: build/cells/%.spice pasizer/layout/*.py templates/layout/*.j2 | venv
	$(PY) -m pasizer.cli layout --cell $* --netlist $< --out build/layout

build/layout/ook_pa.tcl: build/layout/pa_switch.tcl build/layout/duty_loop.tcl

# Magic runs one at a time, and the top cell reads the subcells' .mag files
build/layout/duty_loop.gds: build/layout/pa_switch.gds
build/layout/ook_pa.gds: build/layout/duty_loop.gds

build/layout/%.gds: build/layout/%.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.magic.log 2>&1 \
		|| { tail -20 $*.magic.log; exit 1; }
	test -s $@

# Magic leaves EXTBlock out of rppd; KLayout adds it before anything reads the GDS
build/gds/%.gds: build/layout/%.gds | venv
	mkdir -p build/gds
	$(PY) -m pasizer.layout.extblock $< $@

gds: $(GDS)

# CHECKS
check-guard: build/gds/ook_pa.gds
	$(PY) -m pasizer.cli check-guard $<

test: all
	$(PY) -m pytest
	$(PY) -m pasizer.cli check-guard build/gds/ook_pa.gds
	$(SIGNOFF) run signoff/ook_pa.toml

clean:
	rm -rf build
