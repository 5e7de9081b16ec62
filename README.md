# avegap

avegap is a Python library of layout primitives for IHP SG13G2, written with klayout.db and its own device generators, and the analog blocks that are built from it: a trimmed current-mode (Banba) bandgap reference that gives 0.800 V and a zero-TC current from 3.3 V, and a bias bank with eight cascoded 5 uA outputs. Each block is drawn from source, simulated with the kit's models and judged by the sign-off command.

The first primitive is the common-centroid npn13G2 array that the reference is built around. Its centre unit (Q1) and the eight units around it (Q2) form the 1:8 pair, inside a closed p+ ring tied to VSS.

## Getting started

On a fresh machine with the tools below, run these two commands from the top of the checkout:

    make
    make test

`make` draws every layout into build/gds and types out every netlist into build/netlists. `make test` runs the unit tests with pytest, then `signoff run` on every configuration under signoff/, and prints signoff/pending, the list of what is not met yet. `bash .ci/run` does the same after it installs the Python and Debian packages that the project uses, and prints the time of each part.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| IHP SG13G2 under `$PDK_ROOT` | rule values, layer table, the SG13_dev PCells and the ngspice models |
| Python 3.11 with `klayout` | the layout library (`pip install -e ".[test]"` also installs pytest) |
| ngspice | benches and the bench tests |
| Magic, Netgen and KLayout | called by `signoff` for extraction, LVS and DRC |

`PDK_ROOT` must be set to the folder that holds ihp-sg13g2. A missing or garbled kit file stops the build with a message that names the file.

## The library

| Module | Contents |
|---|---|
| `avegap.tech` | layers from the kit's KLayout layer table (sg13g2.lyp) and rule values from the DRC deck's rule file (sg13g2_tech_default.json) |
| `avegap.devices` | the npn13G2 unit from the SG13_dev PCell library, and closed p+ or n-well tie rings around any rectangle |
| `avegap.route` | straps, via arrays, via stacks and labelled pins |
| `avegap.primitives` | the primitives, each a class that draws one cell and reports its ports |
| `avegap.build` | draws the cells that case files describe |

A cell is described by one TOML file in tests/cases, named after the cell:

    cell = "npn_array_nx1"
    primitive = "npn_array"

    [parameters]
    nx = 1

To draw one cell, run `python3 -m avegap.build tests/cases/npn_array_nx1.toml`.

## The npn13G2 array

The array places nine npn13G2 units on the unit's own pitch, with Q1 in the centre. Each group's collectors, bases and emitters are joined on Metal3 tracks along the rows and Metal4 trunks that end in ports over the top of the ring.

| Port | Metal | Description |
|---|---|---|
| C1, B1, E1 | Metal4 | collector, base and emitter of the centre unit |
| C2, B2, E2 | Metal4 | collector, base and emitter of the eight outer units in parallel |
| VSS | Metal1 | p+ ring and substrate |

| Cell | Emitters per unit | Size | Area |
|---|---|---|---|
| npn_array_nx1 | 1 | 21.44 um by 22.67 um | 486.04 um2 |
| npn_array_nx2 | 2 | 26.99 um by 22.67 um | 611.86 um2 |

The schematics are typed out by schematics/npn_array.py from the same case files, and the committed netlists in schematics/ are held equal to the rebuilt ones.

The bench benches/npn_array.sp feeds each diode-connected group with 1 uA and prints dvbe_ratio, Vbe of Q1 less Vbe of Q2 over VT ln 8 at the simulated temperature. The values below are from `signoff run signoff/primitives.toml` on the extracted layouts, against the limits 0.97 to 1.07.

| Corner | npn_array_nx1 | npn_array_nx2 |
|---|---|---|
| tt | 1.0238 | 1.0235 |
| ss_cold | 1.0127 | 1.0123 |
| ff_hot | 1.0407 | 1.0407 |

## Repository

| Folder | Contents |
|---|---|
| avegap/ | the Python package |
| schematics/ | schematics and the scripts that type out regular netlists |
| benches/ | ngspice decks |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | unit tests, cases (tests/cases), planted faults (tests/faults) |
| doc/ | design review table and CI timing |

GDS, waveforms and extraction output stay in build/ and are never committed.
