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
  reg bad, path_t, path_f;
  initial begin xt = 1'bx; xf = 1'bx; end
  always @(AT or AF or BT or BF or PC or EV) begin
    // decided here from the pins, not from continuously assigned wires
    bad = (AT === 1'b1 && AF === 1'b1) || (BT === 1'b1 && BF === 1'b1);
    path_t = (AT & BT);
    path_f = (AF & BF) | (AF & BT) | (AT & BF);
    if (PC === 1'b0 && EV === 1'b0) begin          // precharge
      xt = 1'b1; xf = 1'b1;
    end else if (PC === 1'b1 && EV === 1'b0) begin // isolate: hold
      xt = xt; xf = xf;
    end else if (PC === 1'b1 && EV === 1'b1) begin // evaluate: nodes only fall
      if (bad) begin
        xt = 1'bx; xf = 1'bx;
      end else begin
        if (path_t === 1'b1) xt = 1'b0; else if (path_t !== 1'b0 && xt !== 1'b0) xt = 1'bx;
        if (path_f === 1'b1) xf = 1'b0; else if (path_f !== 1'b0 && xf !== 1'b0) xf = 1'bx;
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
    // XT, XF: dynamic nodes, read at their max_capacitance (the stated load: iltri_cd_x1's input on each, section 3.5).
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => QT) = (0.292, 0.292);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => QT) = (0.232, 0.232);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.273, 0.273);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.278, 0.278);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => QF) = (0.307, 0.307);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => QF) = (0.244, 0.244);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => QF) = (0.307, 0.307);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => QF) = (0.244, 0.244);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => QF) = (0.300, 0.300);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => QF) = (0.238, 0.238);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => QF) = (0.280, 0.280);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.289, 0.289);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.289, 0.289);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QF) = (0.291, 0.291);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.294, 0.294);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.287, 0.287);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => XT) = (0.182, 0.182);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => XT) = (0.145, 0.145);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => XT) = (0.162, 0.162);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XT) = (0.167, 0.167);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => XF) = (0.189, 0.189);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => XF) = (0.155, 0.155);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => XF) = (0.189, 0.189);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => XF) = (0.155, 0.155);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => XF) = (0.188, 0.188);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => XF) = (0.150, 0.150);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => XF) = (0.168, 0.168);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.172, 0.172);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.172, 0.172);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XF) = (0.173, 0.173);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.176, 0.176);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.174, 0.174);
  endspecify
endmodule
`endcelldefine
