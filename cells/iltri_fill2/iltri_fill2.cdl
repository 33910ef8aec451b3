* iltri_fill2: CDL netlist for LVS, written by the schematic step from the
* cell's Hdl21 module (Iltri specification, section 3.1).
* Regenerate with: python3 -m iltri.schematic --commit
.SUBCKT iltri_fill2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
