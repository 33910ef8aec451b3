* iltri_buf_x4: CDL netlist for LVS, written by the schematic step from the
* cell's Hdl21 module (Iltri specification, section 3.1).
* Regenerate with: python3 -m iltri.schematic --commit
.SUBCKT iltri_buf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 AN A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MP0 AN A VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MN1 X AN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MP1 X AN VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MN2 X AN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MP2 X AN VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MN3 X AN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MP3 X AN VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
MN4 X AN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
MP4 X AN VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1 m=1
.ENDS
