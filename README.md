# Iltri

An open cell library for IHP SG13G2 (the kit under `$PDK_ROOT/ihp-sg13g2`)
for fine-grain self-timed pipelines and for storage that survives single-event
upsets. What the library is to hold, and every limit it is checked against,
is the Iltri specification (`docs/specification.md`, values in
`spec/iltri-spec.yaml`, copied unchanged from the specification as given).

## Two commands on a fresh machine

Build the library (all cells, all views, reports, the routed block):

    make setup all

Run the tests (the sign-off checks; builds first, prints the unmet list):

    make test

`.ci/run` installs what the project uses (Debian packages, the two Python
environments), checks that the machine's EDA tools are there, and runs
`make test`.

## What is built

| cell | function | sites |
|---|---|---|
| `iltri_slg_and2_x1` | dual-rail DR-SLG AND2, separate PC (active low) and EV (active high), dynamic nodes XT/XF as pins (Iltri specification, section 1.1) | 14 |
| `iltri_tap` | well tap: ntap under VDD, ptap under VSS | 1 |
| `iltri_fill1` | one-site filler: rails, NWell and pSD only | 1 |

Everything else the specification names is on the unmet list
(`make unmet`; section "What is not met" below).

## Layout of the project

    spec/iltri-spec.yaml        the specification's values (copy)
    docs/specification.md       the specification (copy)
    docs/stick-format.md        the stick-diagram format
    docs/datasheets/<cell>.md   one-page datasheets (generated, committed)
    docs/kit-ratios.md          area, delay and energy against the kit's cells (generated)
    iltri/tech.py               the template and the kit's layers and rules (one module)
    iltri/cells.py              the list of built cells (one line a cell)
    cells/<name>/<name>.stick   layout source: stick diagram
    cells/<name>/<name>.py      ports, description, behaviour, functional vectors, Hdl21 module
    cells/<name>/<name>.cdl     committed views, generated: CDL, LEF, Verilog,
    cells/<name>/<name>.lef       Liberty fragments per corner
    lib/                        the assembled library: iltri.lef, iltri.v, one Liberty file a corner
    iltri/<step>.py             one module a flow step (below)
    flow/block/                 the routed block's OpenROAD Tcl
    tests/                      the checks; tests/cases/ holds the damaged copies and limit cases
    tests/cases/faults.yaml     the damage catalogue of section 4.9, as data
    unmet.yaml                  what is not met, with reasons (section 9)

A new cell is its two sources in `cells/<name>/` and one line in
`iltri/cells.py`; `make commit-views` then writes its committed views.

## The steps (Iltri specification, section 4)

| step | command | module | what it checks |
|---|---|---|---|
| layout | `python3 -m iltri.layout --out build/gds` | `iltri/stick.py`, `iltri/layout.py` | compiles stick diagrams; writes each cell, TAP\|cell\|TAP, the abutment array (rows flipped about shared rails) and all cells |
| schematic | `python3 -m iltri.schematic` | `iltri/schematic.py` | Hdl21 module to kit-style CDL (M lines) |
| DRC | `python3 -m iltri.drc` | `iltri/drc.py` | the kit's `run_drc.py --no_density`; zero items in the result database |
| LVS | `python3 -m iltri.lvs` | `iltri/lvs.py` | the kit's `run_lvs.py`; verdict from the log and the LVS database, port order checked |
| extraction | `python3 -m iltri.extract` | `iltri/extract.py` | Magic, C only, `pre_layout=0` (reason in the module) |
| function | `python3 -m iltri.func` | `iltri/func.py` | extracted cell in ngspice (typ, slow) against the Verilog model in iverilog |
| Liberty | `python3 -m iltri.char` | `iltri/char.py`, `iltri/liberty.py`, `iltri/resim.py` | typ and slow from the project's ngspice runs; regen and independent re-simulation |
| LEF | `python3 -m iltri.lef` | `iltri/lef.py` | generated from the layout; pins on their shapes |
| Verilog | `python3 -m iltri.verilog` | `iltri/verilog.py` | model with specify delays from the Liberty file |
| block | `python3 -m iltri.block` | `iltri/block.py`, `flow/block/` | OpenROAD place and route with the specification's SDC, derates, limits and RC; DRC and LVS of the merged GDS |
| datasheets | `python3 -m iltri.datasheet` | `iltri/datasheet.py` | one-page datasheets (section 3.6) from the committed Liberty, LEF, CDL and GDS; figures checked against the Liberty |
| kit ratios | `python3 -m iltri.kitcmp` | `iltri/kitcmp.py` | Iltri/kit ratios of area, delay and energy (section 8) |
| not a kit cell | `python3 -m iltri.kitxor` | `iltri/kitxor.py` | XOR of Activ, GatPoly, Metal1 against every sg13g2_stdcell cell |
| unmet list | `python3 -m iltri.unmet` | `iltri/unmet.py` | prints what is not met |

## What is not met

`make unmet` prints the one list: every cell, row, fault and figure of the
specification not yet built or met, each with its reason. CI prints it.
