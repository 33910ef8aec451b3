`timescale 1ns/1ps
`celldefine
// Well tap: ntap to VDD under the VDD rail, ptap to VSS under the VSS rail
module iltri_tap (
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
