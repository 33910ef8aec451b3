"""Writes the LVS fault patches of tests/cases/lvs/ (Iltri specification,
section 4.9) for the cells below, and the two-source cases of
tests/cases/func/ (`SWAP_CASES`), from each cell's committed source. Run once
when a cell's source changes (`python3 scripts/fault_patches.py`); the patches
themselves are committed and are what the tests apply, to copies.

Each patch is named <variant>-<cell>.patch; its first lines say it is a
deliberate test bug, name the fault and say what it changes.

The fault only_contact_removed is not a patch of a source: its cases
(tests/cases/lvs/only_contact_removed-<cell>.yaml, written by hand) each name
one Cont or Via1 cut of the built layout, which tests/test_lvs.py deletes
from a copy, nothing else."""
from __future__ import annotations

import difflib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "tests" / "cases" / "lvs"
SECTION = "Iltri specification, section 4.9"
APPLIED = "Applied by tests/test_lvs.py to a copy; never to the cell."

# (variant, fault, cell, file suffix, [(old, new)], what it does)
EDITS = []


def cdl_edits(cell: str, dev_w: str, dev_l: str, ports: tuple[str, str], w: int, l: int):
    """W + 1 nm on dev_w, L + 1 nm on dev_l, ports[0] and ports[1] exchanged in
    the .SUBCKT line, all in the CDL."""
    EDITS.append(("device_w_plus_1nm", "device_w_past_tolerance", cell, "cdl",
                  [(f"\n{dev_w} ", None, ("w=", f"w={w}.00n", f"w={w + 1}.00n"))],
                  f"Widens {dev_w} in the CDL by 1 nm ({w} to {w + 1} nm) while the layout keeps "
                  f"{w} nm;\n# only LVS sees it."))
    EDITS.append(("device_l_plus_1nm", "device_l_past_tolerance", cell, "cdl",
                  [(f"\n{dev_l} ", None, ("l=", f"l={l}.00n", f"l={l + 1}.00n"))],
                  f"Lengthens {dev_l} in the CDL by 1 nm ({l} to {l + 1} nm) while the layout "
                  f"keeps {l} nm;\n# only LVS sees it."))
    a, b = ports
    EDITS.append(("subckt_ports_swapped", "subckt_ports_swapped", cell, "cdl",
                  [(f".SUBCKT {cell} ", ("swap", a, b), None)],
                  f"Swaps ports {a} and {b} in the cell's .SUBCKT line of the CDL, so that a "
                  f"caller's {a}\n# reaches the cell's {b}; only LVS sees it."))


for c in ("iltri_inv_x1", "iltri_inv_x2", "iltri_inv_x4"):
    cdl_edits(c, "MN0", "MP0", ("A", "Y"), 740, 130)
for c in ("iltri_buf_x2", "iltri_buf_x4"):
    cdl_edits(c, "MN1", "MP0", ("A", "X"), 740, 130)

# inner_node_cut: the buffers' inner node AN, cut on t7 between the first
# stage's drains and the output stage's gate contact
EDITS += [
    ("inner_node_cut", "inner_node_cut", "iltri_buf_x2", "stick",
     [("m1 AN N.0,t7 N.4,t7\n", "m1 AN N.0,t7 0.60,t7\nm1 AN 0.96,t7 N.4,t7\n", None)],
     "Cuts the AN wire on t7 between the first stage's drain column and the output\n"
     "# stage's gate contact: the output stage's gates float."),
    ("inner_node_cut", "inner_node_cut", "iltri_buf_x4", "stick",
     [("m1 AN N.0,t7 N.4,t7\n", "m1 AN N.0,t7 0.57,t7\nm1 AN 0.93,t7 N.4,t7\n", None)],
     "Cuts the AN wire on t7 between the first stage's drain column and the output\n"
     "# stage's gate contact: the output stage's gates float."),
]


# iltri_slg_and2_x1: W and L 1 nm past the tolerance on both sides (MN1B of
# the network, MPQF of the QF inverter), AT and BT exchanged in the .SUBCKT
# line; on its stick file, the AT and AF pins exchanged (the gate computes
# (not A) and B) and the NF wire cut on t3 between the network's two NF
# contacts
SLG = "iltri_slg_and2_x1"
cdl_edits(SLG, "MN1B", "MPQF", ("AT", "BT"), 740, 130)
EDITS += [
    ("device_w_minus_1nm", "device_w_past_tolerance", SLG, "cdl",
     [("\nMN1B ", None, ("w=", "w=740.00n", "w=739.00n"))],
     "Narrows MN1B in the CDL by 1 nm (740 to 739 nm) while the layout keeps 740 nm;\n"
     "# only LVS sees it (the other side of the tolerance)."),
    ("device_l_minus_1nm", "device_l_past_tolerance", SLG, "cdl",
     [("\nMPQF ", None, ("l=", "l=130.00n", "l=129.00n"))],
     "Shortens MPQF in the CDL by 1 nm (130 to 129 nm) while the layout keeps 130 nm;\n"
     "# only LVS sees it (the other side of the tolerance)."),
    ("asymmetric_inputs_swapped", "asymmetric_inputs_swapped", SLG, "stick",
     [("pin AT 3.12,t2\n", "pin AT 4.56,t2\n", None),
      ("pin AF 4.56,t2\n", "pin AF 3.12,t2\n", None)],
     "Exchanges the AT and AF pin labels of the stick diagram, so that the cell computes\n"
     "# (not A) and B on the pins named A."),
    ("inner_node_cut", "inner_node_cut", SLG, "stick",
     [("m1 NF S1.4 S1.4,t5 2.21,t5 2.21,t3 S2.16,t3 S2.16\n",
       "m1 NF S1.4 S1.4,t5 2.21,t5 2.21,t3 S2.8,t3\nm1 NF S2.16 S2.16,t3 4.80,t3\n", None)],
     "Cuts the NF wire on t3 between the NF contact of the BT gates and that of the BF\n"
     "# gates: paths 2 and 4 lose their foot."),
]


# iltri_slg_facarry_x1: W 1 nm past the tolerance on MB11 (a device of a
# vertical strip), L 1 nm past it on MB00 (the other vertical strip), AT and
# CT (inputs of the first and the third level of the tree) exchanged in the
# .SUBCKT line; on its stick file, the AT and CT pins exchanged (inputs of the
# first and the third level of the tree) and the Metal2 jumper of the inner
# node M cut between the two strips
FAC = "iltri_slg_facarry_x1"
cdl_edits(FAC, "MB11", "MB00", ("AT", "CT"), 740, 130)
EDITS += [
    ("asymmetric_inputs_swapped", "asymmetric_inputs_swapped", FAC, "stick",
     [("pin AT 4.08,t7\n", "pin AT 4.56,t8\n", None),
      ("pin CT 4.56,t8\n", "pin CT 4.08,t7\n", None)],
     "Exchanges the AT and CT pin labels of the stick diagram (the first and the third\n"
     "# level of the tree), so that the pin named A drives the level of C and the reverse."),
    ("inner_node_cut", "inner_node_cut", FAC, "stick",
     [("m2 M L.12 R.6\n", "m2 M L.12 4.20,2.06\nm2 M 4.70,2.06 R.6\n", None)],
     "Cuts the Metal2 jumper of M between the strips L and R: MB10 and MCMT lose\n"
     "# MB01 and MCMF."),
]

# iltri_cd_x1: W 1 nm past the tolerance on MN1 (the upper NMOS of the stack),
# L on MP1, XT and XF exchanged in the .SUBCKT line; on its stick file, the XT
# and XF pins exchanged (XT drives the lower NMOS of the stack). Its one inner
# node M is the uncontacted diffusion between the two NMOS gates, with no wire
# to cut in the layout: the cut is made in the CDL, MN1's source on a net of
# its own
CD = "iltri_cd_x1"
cdl_edits(CD, "MN1", "MP1", ("XT", "XF"), 420, 130)
EDITS += [
    ("asymmetric_inputs_swapped", "asymmetric_inputs_swapped", CD, "stick",
     [("pin XF 0.24,t6 v\n", "pin XT 0.24,t6 v\n", None),
      ("pin XT 1.68,t7 v\n", "pin XF 1.68,t7 v\n", None)],
     "Exchanges the XT and XF pin labels of the stick diagram, so that the pin named XT\n"
     "# drives the lower NMOS of the stack and the pin named XF the upper one."),
    ("inner_node_cut", "inner_node_cut", CD, "cdl",
     [("\nMN1 S XT M VSS ", "\nMN1 S XT MCUT VSS ", None)],
     "Cuts the inner node M of the NMOS stack in the CDL: MN1's source on a net of its\n"
     "# own (MCUT), while the layout keeps the diffusion that MN1 and MN2 share; only LVS\n"
     "# sees it (the layout's M is a diffusion with no wire that a layout patch could cut)."),
]

# iltri_stagectl_x1: W 1 nm past the tolerance on MN1 (the S device of the PC
# pull-down), L 1 nm past it on MP2 (the P device of the PC pull-up), S and T
# exchanged in the .SUBCKT line; on its stick file, the E wire on t7 cut
# between the two E drains of the G pull-up
STC = "iltri_stagectl_x1"
cdl_edits(STC, "MN1", "MP2", ("S", "T"), 640, 130)
EDITS += [
    ("inner_node_cut", "inner_node_cut", STC, "stick",
     [("m1 E P3.2 P3.2,t7 P3.6,t7 P3.6\n",
       "m1 E P3.2 P3.2,t7 4.55,t7\nm1 E 4.95,t7 P3.6,t7 P3.6\n", None)],
     "Cuts the E wire on t7 between the E drain of MP5/MP7 and that of MP6: MP6 no\n"
     "# longer reaches MP5."),
]


def edited(text: str, edits, where: str) -> str:
    for key, new, sub in edits:
        if text.count(key) != 1:
            raise SystemExit(f"{where}: {key!r} found {text.count(key)} times")
        if isinstance(new, str):
            text = text.replace(key, new)
        elif new and new[0] == "swap":      # exchange two ports on the line starting with key
            i = text.index(key)
            j = text.index("\n", i)
            ports = text[i + len(key):j].split()
            a, b = ports.index(new[1]), ports.index(new[2])
            ports[a], ports[b] = ports[b], ports[a]
            text = text[:i + len(key)] + " ".join(ports) + text[j:]
        else:                               # change one value on the line starting with key
            _, old, rep = sub
            i = text.index(key)
            j = text.index("\n", i + 1)
            line = text[i:j]
            if line.count(old) != 1:
                raise SystemExit(f"{where}: {old!r} not once on {line!r}")
            text = text[:i] + line.replace(old, rep) + text[j:]
    return text



# stagectl_pc_ev_swapped (caught by the functional check alone): PC and EV
# exchanged in BOTH sources of iltri_stagectl_x1, its schematic() (every device
# terminal on PC moves to EV and the reverse; the ports stay) and its stick file
# (the two pin labels exchanged), so that LVS still matches and only the
# function tells. One case file, tests/cases/func/<fault>-<cell>.yaml, holding
# the two-file diff that tests/test_func.py applies to a copy of the project.
FUNC_OUT = ROOT / "tests" / "cases" / "func"


def _swap_pc_ev(text: str) -> str:
    head, body = text.split("def schematic():", 1)
    lines = []
    for ln in body.splitlines(True):
        if "= mos(" in ln:
            ln = ln.replace("=PC,", "=@,").replace("=EV,", "=PC,").replace("=@,", "=EV,")
        lines.append(ln)
    return head + "def schematic():" + "".join(lines)


SWAP_CASES = [
    ("stagectl_pc_ev_swapped", STC,
     [(f"cells/{STC}/{STC}.py", _swap_pc_ev),
      (f"cells/{STC}/{STC}.stick",
       lambda t: edited(t, [("pin EV 1.68,t6\n", "pin @ 1.68,t6\n", None),
                            ("pin PC 2.64,t6\n", "pin EV 2.64,t6\n", None),
                            ("pin @ 1.68,t6\n", "pin PC 1.68,t6\n", None)], "stick"))],
     "Exchanges PC and EV in both sources: in schematic() the drains of MNE/MPE\n"
     "# join PC and those of MN1/MP1/MP2 and the gates of MNI/MPI join EV; on the stick\n"
     "# file the PC and EV pin labels trade places. Schematic and layout still agree\n"
     "# (LVS matches); the cell's PC is then not S and its EV the held state's\n"
     "# complement, which only the functional check can see."),
]


def write_swap_cases():
    for fault, cell, files, what in SWAP_CASES:
        diff = []
        for rel, fn in files:
            src = (ROOT / rel).read_text()
            new = fn(src)
            if new == src:
                raise SystemExit(f"{rel}: {fault} changes nothing")
            diff += difflib.unified_diff(src.splitlines(True), new.splitlines(True),
                                         f"a/{rel}", f"b/{rel}", n=2)
        text = (f"# Deliberate test bug (fault {fault}, {SECTION}) on {cell}.\n"
                f"# {what}\n"
                f"# Applied by tests/test_func.py to a copy of the project's sources "
                f"(patch -p1); never to the cell.\n"
                f"fault: {fault}\ncell: {cell}\ndiff: |\n"
                + "".join("  " + ln for ln in diff))
        out = FUNC_OUT / f"{fault}-{cell}.yaml"
        out.write_text(text)
        print(out.relative_to(ROOT))


def main() -> int:
    for variant, fault, cell, suffix, edits, what in EDITS:
        rel = f"cells/{cell}/{cell}.{suffix}"
        src = (ROOT / rel).read_text()
        new = edited(src, edits, rel)
        diff = difflib.unified_diff(src.splitlines(True), new.splitlines(True),
                                    f"a/{rel}", f"b/{rel}", n=3)
        head = (f"# DELIBERATE TEST BUG (fault {fault}, {SECTION}) on {cell}.\n"
                f"# {what}\n# {APPLIED}\n")
        out = OUT / f"{variant}-{cell}.patch"
        out.write_text(head + "".join(diff))
        print(out.relative_to(ROOT))
    write_swap_cases()
    return 0


if __name__ == "__main__":
    sys.exit(main())
