`timescale 1ns/1ps
`celldefine
// Dual-rail DR-SLG AND2 (Q = A and B), precharge PC active low, evaluate EV active high; XT/XF are the dynamic nodes for a PD-Hybrid completion detector
module iltri_slg_and2_x1 (
`ifdef USE_POWER_PINS
  VDD, VSS,
`endif
  AT, AF, BT, BF, PC, EV, QT, QF, XT, XF
);
  input AT;
  input AF;
  input BT;
  input BF;
  input PC;
  input EV;
  output QT;
  output QF;
  output XT;
  output XF;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  reg xt, xf;
  wire a_bad = (AT === 1'b1) && (AF === 1'b1);
  wire b_bad = (BT === 1'b1) && (BF === 1'b1);
  wire path_t = AT & BT;
  wire path_f = (AT & BF) | (AF & BT) | (AF & BF);
  initial begin xt = 1'bx; xf = 1'bx; end
  always @(AT or AF or BT or BF or PC or EV) begin
    if (PC === 1'b0 && EV === 1'b0) begin          // precharge
      xt = 1'b1; xf = 1'b1;
    end else if (PC === 1'b1 && EV === 1'b0) begin // isolate: hold
      xt = xt; xf = xf;
    end else if (PC === 1'b1 && EV === 1'b1) begin // evaluate: nodes only fall
      if (a_bad || b_bad) begin
        xt = 1'bx; xf = 1'bx;
      end else begin
        if (path_t === 1'b1) xt = 1'b0; else if (path_t !== 1'b0) xt = 1'bx;
        if (path_f === 1'b1) xf = 1'b0; else if (path_f !== 1'b0) xf = 1'bx;
      end
    end else begin                                  // (0,1) or unknown controls
      xt = 1'bx; xf = 1'bx;
    end
  end
  assign XT = xt;
  assign XF = xf;
  assign QT = ~xt;
  assign QF = ~xf;
  specify
    // delays (ns): iltri_typ_1p20V_25C Liberty, cell_rise / cell_fall read by bilinear
    // interpolation at 0.1 ns input transition and 0.01 pF load (the block's SDC,
    // Iltri specification, section 4.7); an arc with one output edge gives it for both.
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => QT) = (0.157, 0.157);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => QT) = (0.142, 0.142);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.132, 0.132);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.141, 0.141);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => QF) = (0.179, 0.179);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => QF) = (0.161, 0.161);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => QF) = (0.179, 0.179);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => QF) = (0.161, 0.161);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => QF) = (0.172, 0.172);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => QF) = (0.155, 0.155);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => QF) = (0.149, 0.149);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.158, 0.158);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.158, 0.158);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QF) = (0.163, 0.163);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.159, 0.159);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.166, 0.166);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => XT) = (0.161, 0.161);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => XT) = (0.136, 0.136);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => XF) = (0.170, 0.170);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => XF) = (0.149, 0.149);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => XF) = (0.171, 0.171);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => XF) = (0.149, 0.149);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => XF) = (0.170, 0.170);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => XF) = (0.143, 0.143);
  endspecify
endmodule
`endcelldefine
