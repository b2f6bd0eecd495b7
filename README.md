# pamkit

pamkit is a Python library of SKY130 analog layout primitives with a gm/ID lookup-table sizing engine. It is proved on a fully differential folded-cascode OTA with continuous-time common-mode feedback at 1.2 V, whose specification is signoff/ota.limits.toml.

This release holds every layout primitive that the block is built from (finger rows, common-centroid pairs, interdigitated mirrors, the MIM capacitor array and the guard ring with its deep n-well option), their test cells, the centroid check and the guard-ring rule, the device tables with their lookup, the sizing engine with its refinement in ngspice, the block's schematic with the nine benches of its specification (doc/block.rst), and the layout of the whole block from its three parts, the core, the CMFB and the bias, each clean in DRC and LVS and extracted with wire resistance, with the mirror-symmetry check (doc/layout.rst). The block's rows were judged on its extraction outside CI (doc/block.rst, section Extracted block); CI judges them on the schematic until the benches on the extraction fit its time, and each open item is listed in signoff/pending.

## Set-up and commands

A fresh machine needs the tools below on PATH and the SKY130 kit in `$PDK_ROOT/sky130A`. Both commands run from the repository's root, and each first makes the virtual environment .venv and installs the package with its test dependencies from pyproject.toml when .venv is missing.

| command | what it does |
|---|---|
| `make` | draws every test cell, the block's parts and the block into build/gds, writes their netlists into build/cells, and runs `signoff run signoff/ota.toml` |
| `make lut` | builds the 27 device tables and the three 5 mV slices into build/lut with ngspice (about 2.5 minutes on 2 cores, doc/tables.rst) |
| `make test` | builds the tables, runs pytest, the centroid check on every matched cell and on the pairs of the core, the CMFB and the block, the mirror-symmetry check on the core and the CMFB, the guard-ring rule on every guarded cell and on the guarded devices of the core, the CMFB and the block, the lookup check, and then the same build and the whole `signoff run` |

`.ci/run` calls `make venv` and `make test`. Other targets are `make layout`, `make netlist`, `make check-centroid`, `make check-symmetry`, `make check-ring`, `make check-lookup`, and `make cells`, which rewrites the committed netlists in cells/ after a generator changes. `make study` rewrites doc/lookup-study.rst and its plots, `make size` explores the design space of the OTA in one worker process a core and rewrites doc/sizing.rst, `make choose` writes the chosen point of that exploration to designs/ota.toml (then `make cells` writes cells/ota.spice and its parts' netlists from it, and cells/ota_bench.spice, the input common mode of the point, which every bench includes), `make refine` resizes the best points of the exploration with ngspice and rewrites doc/refine.rst, `make crossings` runs the loop, cmloop and supply benches on the block's schematic at the skewed corners sf and fs, outside CI, and `make bench` prints the times of the lookups and of the sizing model as ratios.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off: DRC in Magic and KLayout, LVS in netgen, extraction, the specification's rows, rebuilt views and planted faults |
| Magic, netgen, KLayout | called by signoff |
| ngspice | called by signoff, and by `pamkit lut build` for the device tables |
| Python 3.11 with numpy, scipy, sympy, optuna, klayout, matplotlib and pytest | the library and its tests, all installed from pyproject.toml; matplotlib draws the plots of the grid study |

Every Python package that the plan names is served by the package index, so none was replaced.

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the open list, signoff/pending, which `make` prints after the run. A release is cut only when that list is empty.

## Layout

| path | contents |
|---|---|
| pamkit/kit.py | kit paths, GDS layers, rule values by rule name, and the device table |
| pamkit/spice.py | ngspice batch runner, one folder and one thread a run, and the raw-file reader |
| pamkit/lut/ | the table builder, the table file, the lookup and the grid study |
| pamkit/sizing/ | the half-circuit model of the OTA, the kit's matching constants, the exploration of the design space, the choice of a point and its refinement in ngspice |
| designs/ota-space.toml | the design space that `make size` draws from |
| designs/ota.toml | the chosen point, written by `make choose` |
| pamkit/block.py | the netlists of the block and of its parts out of the primitives |
| pamkit/benchdeck.py | the benches as standalone ngspice decks, for the refinement and the tests |
| benches/ | the block's ngspice benches, the fixture, the CMFB probe and the crossing fit that they include, and crossings.py, which runs them at sf and fs |
| pamkit/layout/ | finger rows, common-centroid pair, interdigitated mirror, capacitor array, guard ring, the test cells' builder, the placement and routing of the block's parts, the block assembled from them (top.py), and the wire widths from the current density |
| pamkit/netlist.py | SPICE writer shared by the primitives |
| pamkit/checks/ | the centroid check, the mirror-symmetry check, the guard-ring rule and the lookup check |
| designs/cells.toml | the test cells and their sizes |
| cells/ | netlists written by `pamkit netlist`, committed |
| signoff/ | ota.toml, the locked ota.limits.toml, and pending |
| doc/ | reference pages and the design-review table, doc/design_review.rst; doc/layout/picture.py draws the pictures of the block and its parts from their GDS |
| tests/ | pytest suites, test inputs in tests/cases (with the script that writes the lookup points), planted faults in tests/faults |

The primitives and their ports are described in doc/primitives.rst, the tables in doc/tables.rst, the lookup in doc/lookup.rst, the comparison of the lookups in doc/lookup-study.rst, the sizing model in doc/model.rst, the exploration in doc/sizing.rst, the refinement in doc/refine.rst, the block, its benches and their results in doc/block.rst, and its layout in doc/layout.rst.
