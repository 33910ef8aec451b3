// iltri: Verilog views of every cell; regenerate with python3 -m iltri.verilog --commit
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
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => QT) = (0.211, 0.211);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => QT) = (0.174, 0.174);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.190, 0.190);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.196, 0.196);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => QF) = (0.231, 0.231);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => QF) = (0.189, 0.189);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => QF) = (0.231, 0.231);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => QF) = (0.189, 0.189);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => QF) = (0.223, 0.223);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => QF) = (0.183, 0.183);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => QF) = (0.202, 0.202);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.211, 0.211);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.211, 0.211);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QF) = (0.215, 0.215);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.217, 0.217);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.209, 0.209);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => XT) = (0.123, 0.123);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => XT) = (0.103, 0.103);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => XT) = (0.101, 0.101);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XT) = (0.107, 0.107);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => XF) = (0.133, 0.133);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => XF) = (0.116, 0.116);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => XF) = (0.133, 0.133);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => XF) = (0.116, 0.116);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => XF) = (0.132, 0.132);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => XF) = (0.111, 0.111);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => XF) = (0.110, 0.110);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.115, 0.115);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.115, 0.115);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XF) = (0.116, 0.116);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.118, 0.118);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.117, 0.117);
  endspecify
endmodule
`endcelldefine
`timescale 1ns/1ps
`celldefine
// Dual-rail DR-SLG full-adder carry (Q = majority of A, B and carry in C), precharge PC active low, evaluate EV active high; XT/XF are the dynamic nodes for a PD-Hybrid completion detector
module iltri_slg_facarry_x1 (
`ifdef USE_POWER_PINS
  VDD, VSS,
`endif
  AT, AF, BT, BF, CT, CF, PC, EV, QT, QF, XT, XF
);
  input AT;
  input AF;
  input BT;
  input BF;
  input CT;
  input CF;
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
  always @(AT or AF or BT or BF or CT or CF or PC or EV) begin
    // decided here from the pins, not from continuously assigned wires
    bad = (AT === 1'b1 && AF === 1'b1) || (BT === 1'b1 && BF === 1'b1) || (CT === 1'b1 && CF === 1'b1);
    path_t = (AF & BT & CT) | (AT & BF & CT) | (AT & BT & CF) | (AT & BT & CT);
    path_f = (AF & BF & CF) | (AF & BF & CT) | (AF & BT & CF) | (AT & BF & CF);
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
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => QT) = (0.310, 0.310);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => QT) = (0.214, 0.214);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => QT) = (0.303, 0.303);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => QT) = (0.206, 0.206);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => QT) = (0.280, 0.280);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => QT) = (0.193, 0.193);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => QT) = (0.307, 0.307);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => QT) = (0.214, 0.214);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.299, 0.299);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.275, 0.275);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.302, 0.302);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => QT) = (0.307, 0.307);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.294, 0.294);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.262, 0.262);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.288, 0.288);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QT) = (0.290, 0.290);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => QT) = (0.270, 0.270);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => QT) = (0.260, 0.260);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => QT) = (0.273, 0.273);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => QT) = (0.252, 0.252);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => QF) = (0.309, 0.309);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => QF) = (0.217, 0.217);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => QF) = (0.283, 0.283);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => QF) = (0.195, 0.195);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => QF) = (0.305, 0.305);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => QF) = (0.208, 0.208);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => QF) = (0.313, 0.313);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => QF) = (0.216, 0.216);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => QF) = (0.309, 0.309);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.305, 0.305);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.278, 0.278);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.302, 0.302);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BT => QF) = (0.293, 0.293);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.290, 0.290);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.265, 0.265);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.295, 0.295);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => QF) = (0.252, 0.252);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => QF) = (0.276, 0.276);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => QF) = (0.262, 0.262);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => QF) = (0.273, 0.273);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => XT) = (0.179, 0.179);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => XT) = (0.136, 0.136);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => XT) = (0.179, 0.179);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => XT) = (0.128, 0.128);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => XT) = (0.171, 0.171);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => XT) = (0.118, 0.118);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => XT) = (0.173, 0.173);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => XT) = (0.136, 0.136);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => XT) = (0.176, 0.176);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => XT) = (0.167, 0.167);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => XT) = (0.168, 0.168);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => XT) = (0.176, 0.176);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XT) = (0.167, 0.167);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BT => XT) = (0.154, 0.154);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XT) = (0.155, 0.155);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XT) = (0.166, 0.166);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => XT) = (0.146, 0.146);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => XT) = (0.143, 0.143);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => XT) = (0.148, 0.148);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => XT) = (0.143, 0.143);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => XF) = (0.175, 0.175);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => XF) = (0.137, 0.137);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => XF) = (0.173, 0.173);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => XF) = (0.119, 0.119);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => XF) = (0.181, 0.181);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => XF) = (0.130, 0.130);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => XF) = (0.181, 0.181);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => XF) = (0.137, 0.137);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => XF) = (0.178, 0.178);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.170, 0.170);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.169, 0.169);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.178, 0.178);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BT => XF) = (0.168, 0.168);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.157, 0.157);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.155, 0.155);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.168, 0.168);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => XF) = (0.142, 0.142);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => XF) = (0.150, 0.150);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => XF) = (0.146, 0.146);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => XF) = (0.148, 0.148);
  endspecify
endmodule
`endcelldefine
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
`timescale 1ns/1ps
`celldefine
// PD-Hybrid stage controller: EV = !S; PC = !P, the precharge state P set by S, T and the stale-acknowledge guard G, cleared by S low (Table 3.2 with held precharge)
module iltri_stagectl_x1 (
`ifdef USE_POWER_PINS
  VDD, VSS,
`endif
  S, T, PC, EV
);
  input S;
  input T;
  output PC;
  output EV;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif
  reg P, G;
  initial begin P = 1'bx; G = 1'bx; end
  always @(S or T) begin
    // the precharge state: cleared while S is low, set by S, T and the guard
    if (S === 1'b0) P = 1'b0;
    else if (S === 1'b1 && T === 1'b1 && G === 1'b1) P = 1'b1;
    else if (S === 1'b1 && (T === 1'b0 || G === 1'b0)) P = P;
    else P = 1'bx;
    // the guard: cleared while P is high, set when P and T are low
    if (P === 1'b1) G = 1'b0;
    else if (P === 1'b0 && T === 1'b0) G = 1'b1;
    else if (P === 1'b0 && T === 1'b1) G = G;
    else G = 1'bx;
  end
  assign PC = ~P;
  assign EV = ~S;
  specify
    // delays (ns): iltri_typ_1p20V_25C Liberty, cell_rise / cell_fall read by bilinear
    // interpolation at 0.1 ns input transition and 0.01 pF load (the block's SDC,
    // Iltri specification, section 4.7); an arc with one output edge gives it for both.
    // conditions on P, G: the held state, the model's regs of the Liberty's internal nodes (its statetable).
    if (S == 1'b1 && G == 1'b1) (T => PC) = (0.167, 0.167);
    if (T == 1'b1 && G == 1'b1) (S => PC) = (0.158, 0.158);
    if (P == 1'b1 && T == 1'b1) (S => PC) = (0.120, 0.120);
    if (P == 1'b1 && T == 1'b0) (S => PC) = (0.120, 0.120);
    (S => EV) = (0.100, 0.095);
  endspecify
endmodule
`endcelldefine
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
`timescale 1ns/1ps
`celldefine
// Filler, 2 sites: VDD and VSS rails, NWell and pSD continuity
module iltri_fill2 (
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
`timescale 1ns/1ps
`celldefine
// Filler, 4 sites: VDD and VSS rails, NWell and pSD continuity
module iltri_fill4 (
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
`timescale 1ns/1ps
`celldefine
// Inverter, Y = !A, 1 finger (NMOS 0.74 um, PMOS 1.12 um in total)
module iltri_inv_x1 (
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
    (A => Y) = (0.074, 0.070);
  endspecify
endmodule
`endcelldefine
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
