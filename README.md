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
`make test`. Every build step and the pytest run go through `scripts/timed`,
which prints the step's wall time and the CPU time of it and its children;
`.ci/run` prints the table and its totals at the end (`scripts/timed
--table`). `make test` runs pytest with one worker a core (pytest-xdist); a
check that the build ran once (DRC, the re-simulation) is read by the tests
from the build's verdict files, each refused when it is older than what it
was made from.

## What is built

| cell | function | sites | transistors |
|---|---|---|---|
| `iltri_slg_and2_x1` | dual-rail DR-SLG AND2, separate PC (active low) and EV (active high), dynamic nodes XT/XF as pins, full keeper (Iltri specification, sections 1.1 and 4.3) | 17 | 23 |
| `iltri_slg_facarry_x1` | dual-rail DR-SLG full-adder carry (majority of A, B and carry in C), a three-level pull-down tree, every path three devices above the EV foot, the same pins and full keeper as the AND2 | 20 | 27 |
| `iltri_cd_x1` | PD-Hybrid completion detector, S = !(XT & XF): a static NAND2 on a DR-SLG gate's dynamic nodes, sized so that it reports "precharge done" only above the gate's output inverter's threshold; its input capacitance is the stated load of the SLG gates' XT/XF (section 3.5) | 4 | 4 |
| `iltri_stagectl_x1` | PD-Hybrid stage controller: EV = !S; PC = !P, with the precharge state P and the stale-acknowledge guard G held in two asymmetric C-elements (Table 3.2 of the thesis, precharge held until S falls); Liberty with a statetable | 16 | 20 |
| `iltri_inv_x1`, `_x2`, `_x4` | inverter, 1, 2 and 4 fingers | 3, 4, 6 | 2, 4, 8 |
| `iltri_buf_x2`, `_x4` | buffer | 5, 7 | 6, 10 |
| `iltri_tap` | well tap: ntap under VDD, ptap under VSS | 1 | 0 |
| `iltri_fill1`, `_fill2`, `_fill4` | fillers: rails, NWell and pSD only | 1, 2, 4 | 0 |

Datasheets: `docs/datasheets/<cell>.md`; ratios against the kit's cells:
`docs/kit-ratios.md`.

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
| DRC | `python3 -m iltri.drc` | `iltri/drc.py` | the kit's `run_drc.py --no_density`, once over one layout of all targets; zero items in each target's box (verdicts in `build/reports/drc.json`) |
| LVS | `python3 -m iltri.lvs --jobs N` | `iltri/lvs.py` | the kit's `run_lvs.py`, one run a row, at most N at once; verdict from the log and the LVS database, port order checked (verdicts in `build/reports/lvs.json`) |
| extraction | `python3 -m iltri.extract` | `iltri/extract.py` | Magic, C only, `pre_layout=0` (reason in the module) |
| function | `python3 -m iltri.func` | `iltri/func.py` | extracted cell in ngspice (typ, slow) against the Verilog model in iverilog |
| hold | `python3 -m iltri.hold --jobs N` | `iltri/hold.py` | each dynamic cell (a cell with `FUNCTION_OF`) on its extracted netlist at `dynamic.corner`: for every valid code the evaluated state in isolate with spacer inputs and the precharged state in isolate and in evaluate, each held `dynamic.isolate_hold_us`, the dynamic nodes within `dynamic.level_frac` x VDD of their rails over the whole window; the charge-sharing case (every previous code, next code and arrival order in isolate), each node's lowest 1 against its output inverter's switching threshold (report in `build/reports/hold.json`, `hold.txt`) |
| Liberty | `python3 -m iltri.char [--cells ...]` | `iltri/char.py`, `iltri/liberty.py` | typ and slow from the project's ngspice runs, on the kit's 7x7 grid (loads scaled by drive); a state-holding cell (the stage controller) with its `statetable`, internal pins, `state_function` and arcs under a `when` on its held state; regen check in the tests; with `--cells` the other cells enter the library files from their last fragments |
| re-simulation | `python3 -m iltri.resim` | `iltri/resim.py` | an independent bench of every arc and entry type at an off-grid point, run once in the build (`build/resim/<corner>/results.json`); for a state-holding cell also every single input change from every state it reaches (settled internal nodes and outputs against the `statetable`) and each arc's edge under its `when` and with each internal-node term negated; the tests judge the committed Liberty against it |
| LEF | `python3 -m iltri.lef` | `iltri/lef.py`, `iltri/antenna.py` | generated from the layout; pins on their shapes; antenna gate and diffusion areas per pin from the layout's own netlist |
| Verilog | `python3 -m iltri.verilog` | `iltri/verilog.py` | model with specify delays from the Liberty file |
| block | `python3 -m iltri.block` | `iltri/block.py`, `flow/block/` | OpenROAD place and route with the specification's SDC, derates, limits and RC; DRC and LVS of the merged GDS |
| keeper | `python3 -m iltri.keeper` | `iltri/keeper.py` | the delay cost of each DR-SLG gate's full keeper: EV to the output on the extracted netlist as drawn and with the keeper's output-gated devices taken out, every valid code, the slowest (report in `build/reports/keeper.json`, printed on the datasheet) |
| pipeline | `python3 -m iltri.pipeline --jobs N` | `iltri/pipeline.py` | the control cells in a 1-bit, `pipeline_check.stages`-stage PD-Hybrid pipeline of extracted cells (gate `iltri_slg_and2_x1` as a buffer, `iltri_cd_x1`, `iltri_stagectl_x1`, `iltri_buf_x2` on PC and EV), a source that presents the next token when acknowledged, a fast and a slow sink, typ and slow: every stage passes the token pattern in order, no glitch, no invalid code; cycle time and latency, and the thesis's equations 3.2 and 3.8 from the cells' Liberty (report in `build/reports/pipeline.json`, `pipeline.txt`) |
| loading | `python3 -m iltri.loading --jobs N` | `iltri/loading.py` | the delay of each DR-SLG gate's XT and XF from PC and EV on the extracted netlists, without the detector, with `iltri_cd_x1` attached and with five times its input capacitance, typ and slow (report in `build/reports/loading.json`, `loading.txt`) |
| datasheets | `python3 -m iltri.datasheet` | `iltri/datasheet.py` | one-page datasheets (section 3.6) from the committed Liberty, LEF, CDL and GDS; figures checked against the Liberty |
| kit ratios | `python3 -m iltri.kitcmp` | `iltri/kitcmp.py` | Iltri/kit ratios of area, delay and energy (section 8) |
| not a kit cell | `python3 -m iltri.kitxor` | `iltri/kitxor.py` | XOR of Activ, GatPoly, Metal1 against every sg13g2_stdcell cell |
| unmet list | `python3 -m iltri.unmet` | `iltri/unmet.py` | prints what is not met |

## What is not met

`make unmet` prints the one list: every cell, row, fault and figure of the
specification not yet built or met, each with its reason. CI prints it.

## Decisions and limits of the checks, stated

- **Extraction** is Magic's, capacitance only (coupling and to ground), no
  resistance: Magic's `extresist` output on these cells was not usable (it
  drops the subcircuit and counts each net's capacitance twice; the wire
  resistances it found were 15 to 20 ohm beside kilo-ohm devices). The
  extracted netlists set `pre_layout=0` on every device: the kit's model card
  with `pre_layout=1` adds an estimate of the gate-overlap layout capacitance
  that Magic extracts itself, so it would be counted twice. The reasons and
  the measurement behind them are in `iltri/extract.py`.
- **Liberty** comes from the extracted netlists (C only, `pre_layout=0`) with
  gate-driven inputs; the header of each file says so. Its tables are on the
  kit's own templates and index points (`TIMING_DELAY_7x7ds1`,
  `POWER_7x7ds1`; `CONSTRAINT_4x4` and `mpw_CONSTRAINT_4x4` declared for the
  sequential cells to come); a cell of drive xN has every load point after the
  first times N, as the kit's tables (so `iltri_inv_x4` and `sg13g2_inv_4`
  compare point by point); each output's `max_capacitance` is its last load
  point. The library-level defaults are read from the kit's Liberty of the
  same corner; each cell has a `cell_footprint` (drive variants share one).
- **How the characterisation is kept cheap** (`iltri/char.py`): the arcs of a
  cell are grouped into runs (a DR-SLG gate's evaluate and precharge of one
  code share one), and one ngspice process serves every point of a run at
  one input transition (each output at each load), altering waveforms,
  capacitors and loads between transients instead of starting a process a
  point; the driver capacitors are found in a fixed number of rounds, each
  one process for all transitions still open; time steps follow ngspice's
  truncation-error control with a tight `trtol` (0.1) and trapezoidal
  integration (a comparison run on 2026-12-17, a script outside the project
  calling `Char.cell` on the SLG gate at typ with each method: every table
  value within the regeneration limits of gear at the same setting but one
  energy, 2.5 % apart; 191 s of ngspice CPU against 268 s); every cell of
  both corners runs at once, bounded by one ngspice process a core. The step
  prints each cell's ngspice CPU time and writes `build/reports/char_cpu.tsv`.
  In the clean-clone CI run of 2026-12-17 at commit 348c870 on 8 cores the
  SLG AND2's two corners took 562 s of ngspice CPU and the carry gate's
  1697 s (its 40 arcs, each with tables to its dynamic node and to its
  output), the whole characterisation 336 s wall; the re-simulation 925 s of
  ngspice CPU, 119 s wall.
- **LVS of the tap and the filler**: the kit's deck purges device-less
  circuits from the layout netlist, so a cell without devices leaves nothing
  to compare on its own. Each is compared in a row `iltri_tap | cell |
  iltri_slg_and2_x1 | iltri_tap`, where a short, a stray device or a broken
  rail in it changes the logic cell's netlist (a planted VDD-VSS short in the
  filler is caught this way). The tap and filler also get a DC test on their
  extracted netlists (`iltri/func.py`).
- **DRC** runs the kit's `run_drc.py --no_density` with one KLayout thread
  (`--density_thr=1`, the kit's thread option; with more threads the extra
  rule deck stalled or crashed now and then on the block). No rule is
  disabled.
- **One DRC run for all targets.** The build (`make drc`, part of `make
  all`) copies every `<cell>_wrap` layout and the abutment array, each
  flattened into a cell of its own, into one layout, 60 um apart (beyond the
  20 um latch-up distance and every other reach of the kit's decks), and runs
  the kit once. The kit's exit code and its clean or failed line speak for the
  whole layout; the run counts as complete only when they agree with the
  result database (exit 0 and no item, or exit 1 with the rules the kit names
  equal to the items' rules and no other logged error). Each item is then
  assigned to the target whose placed box holds it: a target passes only with
  a complete run and no item in its box, so an item fails its own target
  alone. An item outside every box, or one that cannot be placed, a missing
  report section or target fails the whole run and every target. The tests
  read the verdict file and fail when it or a layout is older than what it
  was made from (`iltri.drc.check_report`); the damaged copies of fault
  `spacing_below_rule`, one per built cell, are checked together in one more
  run in the tests.
- **Tolerances the specification does not set.** The independent
  re-simulation compares every Liberty entry type, not only the one arc the
  specification names; for pin capacitance, leakage and internal energy the
  project holds them to 5 %, 2 % and 15 % (`iltri/resim.py`, `REL`), enough to
  find a factor of two, a swapped edge, or a least value in place of a
  greatest. The functional check reads a 1 above 0.8 VDD and a 0 below
  0.2 VDD; the DC test of a cell without logic allows 1 nA from VDD.
- **The block** is placed and routed by the project's own OpenROAD Tcl
  (`flow/block/block.tcl`), not OpenROAD-flow-scripts with a platform of the
  project's own, which the Iltri specification, section 4.7, now asks for
  (row `block_orfs` of the unmet list).
  Its netlist is generated from every row cell's ports (`iltri/block.py`); a
  cell may add a `BLOCK` constant to say which pins chain and which are shared
  controls.
- **Hold check** (`iltri/hold.py`): nothing is connected to QT, QF, XT or
  XF (no completion-detector load: the least capacitance on the dynamic
  nodes); the inputs are ideal PWL sources with 50 ps edges. In the
  charge-sharing case every node of the stack is first discharged (every
  rail high in evaluate) before the previous code's evaluation, and the
  functional threshold of a node is the level at which its own output
  inverter crosses VDD/2 (a DC sweep on the extracted netlist); the lowest 1
  is also printed against (1 - `level_frac`) x VDD, as information.
- **Charge sharing in the SLG gates**: in isolate, when new inputs arrive
  after a precharge, a precharged node shares charge with the stack's
  internal nodes left low by the previous evaluation. The hold step
  enumerates every (previous code, next code, arrival order) on the extracted
  cells at the slow corner and reports each node's lowest 1 against its
  output inverter's switching threshold (`build/reports/hold.txt`); with the
  full keeper the weak feedback PMOS pulls the node back up afterwards.
- **Pipeline check** (`iltri/pipeline.py`): the source and the sink are
  ngspice's XSPICE event-driven models, not cells: the source is a state
  machine (`d_state`) clocked by stage 1's acknowledge, whose rails are ideal
  ramps of 30 ps; the sink's acknowledge is the OR of the last stage's rails,
  at once (fast) or through an ideal delay line of `slow_ack_ns` (slow: each
  edge of the acknowledge follows the data by that time). The missing
  neighbours' loads (a controller's T on stage 1's detector, a gate's data
  input on the last stage's QT/QF) are capacitors of the cells' Liberty pin
  capacitance. A rail counts high above 0.8 VDD and low below 0.2 VDD, as in
  the functional check; every dynamic node starts precharged. The run
  length is set by the token count: (tokens + stages) x (2 x the sink's
  acknowledge time + 3 ns).
- **Stage controller** (`iltri_stagectl_x1`): the stale-acknowledge guard
  T' of the thesis's Table 3.2 as a symmetric C-element of S and not-T
  deadlocked in the project's schematic-level pipeline run against the fast
  sink (it acknowledges before the stage's own detector fires); the cell
  holds the precharge state and the guard in two asymmetric C-elements (its
  docstring), and the pipeline check passes it with both sinks.
- **Loading check** (`iltri/loading.py`): PC and EV are ideal ramps of the
  datasheet's transition; the figures are each gate's slowest valid code.
- **Stated load of the dynamic nodes** (section 3.5): XT and XF of the
  DR-SLG gates carry five times the input capacitance of the detector's pin
  on them in every QT/QF table, and that is their max_capacitance
  (`iltri/slg.py`, `DETECTOR_LOAD_FACTOR`): the detector and its wire, the
  margin of the thesis's loading check (its section 4.2). With the detector's
  input alone every routed dynamic node of the block was past its
  max_capacitance, since any wire adds to it. The tables are the slower for it
  (the loading check, `build/reports/loading.txt`, gives the cost).
