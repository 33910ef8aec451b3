* Landed cell kept as a case that must fail the hold check (Iltri specification, section 4.3).
* This is the project's own earlier CDL of iltri_slg_and2_x1, as committed at a4ee82b
* (`git show a4ee82b:cells/iltri_slg_and2_x1/iltri_slg_and2_x1.cdl`), unchanged below this
* header; it is not a planted patch. tests/test_hold.py compares the device count of the
* extraction of the landed layout with it; nothing in the product reads this file.
* iltri_slg_and2_x1: CDL netlist for LVS, written by the schematic step from the
* cell's Hdl21 module (Iltri specification, section 3.1).
* Regenerate with: python3 -m iltri.schematic --commit
.SUBCKT iltri_slg_and2_x1 AT AF BT BF PC EV QT QF XT XF VDD VSS
*.PININFO AT:I AF:I BT:I BF:I PC:I EV:I QT:O QF:O XT:O XF:O VDD:B VSS:B
MPT XT PC VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1 m=1
MPF XF PC VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1 m=1
MKT XT XF VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1 m=1
MKF XF XT VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1 m=1
MPQT QT XT VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MPQF QF XF VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MNQT QT XT VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MNQF QF XF VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MNEV NF EV VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MN1A XT AT N1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MN1B N1 BT NF VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MN2A XF AT N2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MN2B N2 BF NF VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MN3A XF AF N3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MN3B N3 BT NF VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MN4A XF AF N4 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MN4B N4 BF NF VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ENDS
