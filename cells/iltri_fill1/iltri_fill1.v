`timescale 1ns/1ps
`celldefine
// Filler, one site: VDD and VSS rails, NWell and pSD continuity
module iltri_fill1 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
  
);
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
endmodule
`endcelldefine
