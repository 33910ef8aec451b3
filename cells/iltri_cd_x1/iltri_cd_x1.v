`timescale 1ns/1ps
`celldefine
// PD-Hybrid completion detector, S = !(XT & XF): a static NAND2 on a DR-SLG gate's dynamic nodes (NMOS 0.42 um in series, PMOS 0.74 um in parallel)
module iltri_cd_x1 (
`ifdef USE_POWER_PINS
  VDD, VSS,
`endif
  XT, XF, S
);
  input XT;
  input XF;
  output S;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  assign S = ~(XT & XF);
  specify
    // delays (ns): iltri_typ_1p20V_25C Liberty, cell_rise / cell_fall read by bilinear
    // interpolation at 0.1 ns input transition and 0.01 pF load (the block's SDC,
    // Iltri specification, section 4.7); an arc with one output edge gives it for both.
    if (XF == 1'b1) (XT => S) = (0.094, 0.138);
    if (XT == 1'b1) (XF => S) = (0.098, 0.140);
  endspecify
endmodule
`endcelldefine
