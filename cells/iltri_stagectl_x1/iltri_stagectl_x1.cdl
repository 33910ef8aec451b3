* iltri_stagectl_x1: CDL netlist for LVS, written by the schematic step from the
* cell's Hdl21 module (Iltri specification, section 3.1).
* Regenerate with: python3 -m iltri.schematic --commit
.SUBCKT iltri_stagectl_x1 S T PC EV VDD VSS
*.PININFO S:I T:I PC:O EV:O VDD:B VSS:B
MNE EV S VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
MPE EV S VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
MN1 PC S A VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
MN2 A T B VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
MN3 B G VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
MN4 A P VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
MP1 PC S VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
MP2 PC P C VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
MP3 C T VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
MP4 C G VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
MNI P PC VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
MPI P PC VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
MN5 G P VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
MN6 G T D VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
MN7 D GB VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
MP5 G P E VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
MP6 E T VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
MP7 E GB VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
MNG GB G VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
MPG GB G VDD VDD sg13_lv_pmos w=640.00n l=130.00n ng=1 m=1
.ENDS
