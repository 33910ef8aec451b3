`timescale 1ns/1ps
`celldefine
// Inverter, Y = !A, 4 fingers (NMOS 2.96 um, PMOS 4.48 um in total)
module iltri_inv_x4 (
`ifdef USE_POWER_PINS
  VDD, VSS,
`endif
  A, Y
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign Y = ~A;
  specify
    // delays (ns): iltri_typ_1p20V_25C Liberty, cell_rise / cell_fall read by bilinear
    // interpolation at 0.1 ns input transition and 0.01 pF load (the block's SDC,
    // Iltri specification, section 4.7); an arc with one output edge gives it for both.
    (A => Y) = (0.039, 0.038);
  endspecify
endmodule
`endcelldefine
