* iltri_inv_x4: CDL netlist for LVS, written by the schematic step from the
* cell's Hdl21 module (Iltri specification, section 3.1).
* Regenerate with: python3 -m iltri.schematic --commit
.SUBCKT iltri_inv_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MN2 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MP2 Y A VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MN3 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MP3 Y A VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
.ENDS
