`timescale 1ns/1ps
`celldefine
// Inverter, Y = !A, 2 fingers (NMOS 1.48 um, PMOS 2.24 um in total)
module iltri_inv_x2 (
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
    (A => Y) = (0.051, 0.049);
  endspecify
endmodule
`endcelldefine
