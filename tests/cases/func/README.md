# Deliberate test bugs for the functional check (Iltri specification, section 4.3)

Each `*.sub` file here is a deliberate test bug, except `dc_leak_below_limit.sub`,
a limit case that must pass. `tests/test_func.py` applies it
to a COPY (of a Verilog model text or of an extracted netlist) and the
functional check on that copy must fail. Nothing in the product reads these
files.

Format: lines starting with `#` are comments; `TARGET:` names what the copy
is taken from (`verilog <cell>` or `netlist <cell>`); `PATTERN:` is a Python
regular expression (multi-line mode) and `REPLACE:` its replacement; the
substitution is applied to the first match only, and a pattern that matches
nothing fails the test.

`cd_single_rail-iltri_cd_x1.yaml` is the case of the fault `cd_single_rail`
(a deliberate test bug on `iltri_cd_x1`): it names two patches,
`cd_single_rail-iltri_cd_x1.stick.patch` and `cd_single_rail-iltri_cd_x1.cdl.patch`,
which `tests/test_cd.py` applies to copies of the cell's stick diagram and CDL.

`<fault>-<cell>.yaml` files are deliberate test bugs of another kind: each
holds a unified diff (`diff:`) over the cell's two sources, its `.py` (the
`schematic()` part) and its stick file, written by
`scripts/fault_patches.py`. `tests/test_func.py` applies the diff to a copy of
the project's sources, writes the copy's CDL from the patched `schematic()`,
builds and extracts the patched layout, and requires LVS to match and the
functional check to fail at every corner; the same steps on the unpatched
copy must pass. `stagectl_pc_ev_swapped-iltri_stagectl_x1.yaml` exchanges PC
and EV of `iltri_stagectl_x1` in both sources.
