`timescale 1ns/1ps
`celldefine
// Buffer, X = A, two stages, output stage 4 fingers (NMOS 2.96 um, PMOS 4.48 um)
module iltri_buf_x4 (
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
    (A => X) = (0.107, 0.113);
  endspecify
endmodule
`endcelldefine
