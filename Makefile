PYTHON ?= python3.11
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
VENV := .venv
HDL21_VENV := .venv-hdl21
PY := PYTHONPATH=$(CURDIR)/src $(VENV)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS := pair ccomp rbias
GDS := $(CELLS:%=build/gds/%.gds)

TABLES := build/tables/manifest.json
SPEC := signoff/opamp.limits.toml
TARGETS := specs/opamp.targets.toml
SIZING := design/opamp.sizing.json
SIZE_REPORT := build/size/report.md
NETLISTS := $(addprefix cells/,opamp.spice bias.spice $(CELLS:=.spice)) $(CELLS:%=layout/params/%.tcl) benches/bias.copies.spice

.PHONY: all venv hdl21-venv tables size netlist layout check check-guard check-report check-mim check-reference test signoff
.DELETE_ON_ERROR:

all: tables size netlist layout signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

hdl21-venv: $(HDL21_VENV)/.installed

$(HDL21_VENV)/.installed:
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# the manifest is written last, so its presence marks a whole set
tables: $(TABLES)

$(TABLES): src/icepole/characterise.py src/icepole/schema.py src/icepole/raw.py src/icepole/passives.py src/icepole/tables.py src/icepole/plots.py $(VENV)/.installed
	$(PY) -m icepole.cli characterise --out build/tables --plots

# the sizing is committed, so make rebuilds it only when one of its sources changed
size: $(SIZING)

$(SIZING): $(SPEC) $(TARGETS) $(TABLES) src/icepole/size.py src/icepole/targets.py src/icepole/design.py src/icepole/predict.py \
		src/icepole/record.py src/icepole/sizing_report.py src/icepole/circuit.py src/icepole/stability.py \
		src/icepole/hand.py src/icepole/spec.py src/icepole/tables.py src/icepole/schema.py src/icepole/files.py
	$(PY) -m icepole.cli size $(SPEC) --targets $(TARGETS) --out $(SIZING) --report $(SIZE_REPORT)

# one run writes every schematic and layout parameter file from the sizing, and tries the hdl21 route
netlist: $(NETLISTS)

$(NETLISTS) &: $(SIZING) src/icepole/netlist.py src/icepole/generator.py src/icepole/files.py | $(HDL21_VENV)/.installed
	$(PY) -m icepole.cli netlist --sizing $(SIZING)

layout: $(GDS)

# magic returns 0 after a script error, so the rule goes by the file it writes
build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/params/%.tcl
	@mkdir -p build/gds build/layout/$*
	@rm -f $@
	cd build/layout/$* && GDS_OUT=$(CURDIR)/$@ $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null >magic.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/$*/magic.log; exit 1; }
	@grep "^drc $*:" build/layout/$*/magic.log

# every prediction of the sizing against its bench, and the causes of each disagreement
check: venv tables netlist
	$(VENV)/bin/icepole check
	$(VENV)/bin/icepole check causes

check-guard: venv layout
	$(PY) -m icepole.checks.guard $(GDS)

# mim parasitics of the model against the extraction of the last sign-off run
check-mim: venv tables
	$(PY) -m icepole.passives check-extraction

# the reference current of the bias bench at every corner against the sizing, and at tt against MB1's probe
check-reference: venv
	signoff sim signoff/opamp.toml bias --schematic
	signoff sim signoff/opamp.toml oppoint --schematic --corner tt
	$(VENV)/bin/icepole check bias

check-report: venv
	$(PY) -m pytest -q -p no:cacheprovider tests/test_report.py

test: venv hdl21-venv tables
	$(PY) -m pytest -q

signoff: netlist layout
	signoff run signoff/opamp.toml
