* iltri_cd_x1: CDL netlist for LVS, written by the schematic step from the
* cell's Hdl21 module (Iltri specification, section 3.1).
* Regenerate with: python3 -m iltri.schematic --commit
.SUBCKT iltri_cd_x1 XT XF S VDD VSS
*.PININFO XT:I XF:I S:O VDD:B VSS:B
MN1 S XT M VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
MN2 M XF VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
MP1 S XT VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1 m=1
MP2 S XF VDD VDD sg13_lv_pmos w=740.00n l=130.00n ng=1 m=1
.ENDS
