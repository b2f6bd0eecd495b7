VENV ?= $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
export VENV PYTHON
export PYTHONPATH := $(CURDIR)

SOURCES := $(wildcard pamkit/*.py pamkit/*/*.py)
DESIGN := designs/cells.toml
BLOCK := designs/ota.toml
MATCHED := pair_p pair_n mirror_n mirror_p cap_array
RINGED := guard_nmos guard_pmos guard_dnw ota_core ota_cmfb ota
# parts of the block with matched sets and differential nets, and the block with them in place
PARTS := ota_core ota_cmfb
PLACED := $(PARTS) ota

LUT_SOURCES := pamkit/lut/build.py pamkit/lut/table.py pamkit/lut/lookup.py pamkit/spice.py pamkit/kit.py pamkit/netlist.py

.PHONY: all venv lut study size choose refine crossings bench layout netlist cells check-centroid check-symmetry check-ring check-lookup signoff pytest test clean

all: signoff

# a copy made by signoff for a planted fault reuses this environment, so the rules
# below need it to exist but never rebuild it for a newer pyproject.toml
venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

build/gds/.done: $(DESIGN) $(BLOCK) $(SOURCES) | $(VENV)/.done
	$(PYTHON) -m pamkit.cli layout --design $(DESIGN) --out build/gds
	$(PYTHON) -m pamkit.cli layout --design $(BLOCK) --out build/gds
	touch $@

build/cells/.done: $(DESIGN) $(BLOCK) $(SOURCES) | $(VENV)/.done
	$(PYTHON) -m pamkit.cli netlist --design $(DESIGN) --out build/cells
	$(PYTHON) -m pamkit.cli netlist --design $(BLOCK) --out build/cells
	touch $@

# the 27 device tables and the 5 mV slices, with ngspice run one a core
build/lut/.done: $(LUT_SOURCES) | $(VENV)/.done
	$(PYTHON) -m pamkit.cli lut build --out build/lut
	touch $@

lut: build/lut/.done

# rewrites doc/lookup-study.rst and its plots, which are committed
study: lut
	$(PYTHON) -m pamkit.cli lut study --out doc

# draws 10^6 points, writes build/sizing/pareto.npz and rewrites doc/sizing.rst and its plots
size: lut
	$(PYTHON) -m pamkit.cli size --explore

# writes the chosen point of build/sizing/pareto.npz to designs/ota.toml, which is committed
choose:
	$(PYTHON) -m pamkit.cli size --choose

# resizes the best points in ngspice, rewrites doc/refine.rst, and designs/ota.toml when a point met every margin
refine: lut
	$(PYTHON) -m pamkit.cli size --refine

# the loop, cmloop and supply benches on the schematic at sf and fs, outside CI
crossings: | $(VENV)/.done
	$(PYTHON) benches/crossings.py

bench: lut
	$(PYTHON) -m pamkit.cli lut bench
	$(PYTHON) -m pamkit.cli size --bench

layout: build/gds/.done

netlist: build/cells/.done

# refresh the committed netlists after a change to a generator
cells: | $(VENV)/.done
	$(PYTHON) -m pamkit.cli netlist --design $(DESIGN) --out cells
	$(PYTHON) -m pamkit.cli netlist --design $(BLOCK) --out cells

check-centroid: layout
	@status=0; for cell in $(MATCHED); do \
		$(PYTHON) -m pamkit.cli check centroid build/gds/$$cell.gds $$cell || status=1; \
	done; \
	for cell in $(PLACED); do \
		$(PYTHON) -m pamkit.cli check centroid build/gds/$$cell.gds $$cell --design $(BLOCK) || status=1; \
	done; exit $$status

check-symmetry: layout
	@status=0; for cell in $(PARTS); do \
		$(PYTHON) -m pamkit.cli check symmetry build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

check-ring: layout
	@status=0; for cell in $(RINGED); do \
		$(PYTHON) -m pamkit.cli check ring build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

# the tables are built only when missing, never remade for a newer source, so that a
# fault planted in the lookup is checked against the tables of the clean copy
check-lookup: $(if $(wildcard build/lut/.done),,lut) | $(VENV)/.done
	$(PYTHON) -m pamkit.cli check lookup

signoff: layout netlist
	$(SIGNOFF) run signoff/ota.toml -v; status=$$?; \
		echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; \
		exit $$status

pytest: lut | $(VENV)/.done
	$(PYTHON) -m pytest -q

test: pytest check-centroid check-symmetry check-ring check-lookup signoff

clean:
	rm -rf build
