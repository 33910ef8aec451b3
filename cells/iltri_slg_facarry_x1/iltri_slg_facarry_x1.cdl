* iltri_slg_facarry_x1: CDL netlist for LVS, written by the schematic step from the
* cell's Hdl21 module (Iltri specification, section 3.1).
* Regenerate with: python3 -m iltri.schematic --commit
.SUBCKT iltri_slg_facarry_x1 AT AF BT BF CT CF PC EV QT QF XT XF VDD VSS
*.PININFO AT:I AF:I BT:I BF:I CT:I CF:I PC:I EV:I QT:O QF:O XT:O XF:O VDD:B VSS:B
MPT XT PC VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1 m=1
MPF XF PC VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1 m=1
MKT XT XF VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1 m=1
MKF XF XT VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1 m=1
MPQT QT XT VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MPQF QF XF VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MNQT QT XT VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MNQF QF XF VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MFT XT QT VDD VDD sg13_lv_pmos w=300.00n l=600.00n ng=1 m=1
MFF XF QF VDD VDD sg13_lv_pmos w=300.00n l=600.00n ng=1 m=1
MLT XT QT KT VSS sg13_lv_nmos w=300.00n l=130.00n ng=1 m=1
MLPT KT PC VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1 m=1
MLF XF QF KF VSS sg13_lv_nmos w=300.00n l=130.00n ng=1 m=1
MLPF KF PC VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1 m=1
MNEV NF EV VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MA1 P1 AT NF VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MA0 P0 AF NF VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MB11 D1 BT P1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MB10 M BF P1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MB01 M BT P0 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MB00 D0 BF P0 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MC1T XT CT D1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MC1F XT CF D1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MCMT XT CT M VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MCMF XF CF M VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MC0T XF CT D0 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MC0F XF CF D0 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ENDS
