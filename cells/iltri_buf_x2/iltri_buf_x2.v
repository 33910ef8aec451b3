`timescale 1ns/1ps
`celldefine
// Buffer, X = A, two stages, output stage 2 fingers (NMOS 1.48 um, PMOS 2.24 um)
module iltri_buf_x2 (
`ifdef USE_POWER_PINS
  VDD, VSS,
`endif
  A, X
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign X = A;
  specify
    // delays (ns): iltri_typ_1p20V_25C Liberty, cell_rise / cell_fall read by bilinear
    // interpolation at 0.1 ns input transition and 0.01 pF load (the block's SDC,
    // Iltri specification, section 4.7); an arc with one output edge gives it for both.
    (A => X) = (0.094, 0.096);
  endspecify
endmodule
`endcelldefine
