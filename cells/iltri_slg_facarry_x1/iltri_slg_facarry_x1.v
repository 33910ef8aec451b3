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
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => QT) = (0.410, 0.410);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => QT) = (0.270, 0.270);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => QT) = (0.404, 0.404);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => QT) = (0.262, 0.262);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => QT) = (0.383, 0.383);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => QT) = (0.250, 0.250);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => QT) = (0.406, 0.406);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => QT) = (0.271, 0.271);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.400, 0.400);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.379, 0.379);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.401, 0.401);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => QT) = (0.406, 0.406);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.394, 0.394);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.366, 0.366);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.388, 0.388);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QT) = (0.391, 0.391);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => QT) = (0.371, 0.371);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => QT) = (0.362, 0.362);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => QT) = (0.374, 0.374);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => QT) = (0.355, 0.355);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => QF) = (0.405, 0.405);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => QF) = (0.270, 0.270);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => QF) = (0.382, 0.382);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => QF) = (0.250, 0.250);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => QF) = (0.402, 0.402);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => QF) = (0.262, 0.262);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => QF) = (0.409, 0.409);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => QF) = (0.270, 0.270);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => QF) = (0.405, 0.405);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.400, 0.400);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.377, 0.377);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.399, 0.399);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BT => QF) = (0.390, 0.390);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.385, 0.385);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.364, 0.364);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.391, 0.391);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => QF) = (0.351, 0.351);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => QF) = (0.373, 0.373);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => QF) = (0.360, 0.360);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => QF) = (0.370, 0.370);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => XT) = (0.258, 0.258);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => XT) = (0.175, 0.175);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => XT) = (0.258, 0.258);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => XT) = (0.168, 0.168);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => XT) = (0.250, 0.250);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => XT) = (0.158, 0.158);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => XT) = (0.252, 0.252);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => XT) = (0.176, 0.176);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => XT) = (0.254, 0.254);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => XT) = (0.245, 0.245);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => XT) = (0.247, 0.247);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => XT) = (0.255, 0.255);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XT) = (0.246, 0.246);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BT => XT) = (0.232, 0.232);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XT) = (0.234, 0.234);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XT) = (0.245, 0.245);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => XT) = (0.226, 0.226);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => XT) = (0.222, 0.222);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => XT) = (0.227, 0.227);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => XT) = (0.222, 0.222);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => XF) = (0.250, 0.250);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => XF) = (0.176, 0.176);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1) (EV => XF) = (0.248, 0.248);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && EV == 1'b0) (PC => XF) = (0.158, 0.158);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => XF) = (0.257, 0.257);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => XF) = (0.168, 0.168);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1) (EV => XF) = (0.257, 0.257);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && EV == 1'b0) (PC => XF) = (0.175, 0.175);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => XF) = (0.254, 0.254);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.246, 0.246);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.244, 0.244);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.253, 0.253);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BT => XF) = (0.244, 0.244);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.233, 0.233);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && CT == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.230, 0.230);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && CT == 1'b0 && CF == 1'b1 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.243, 0.243);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CF == 1'b0 && PC == 1'b1 && EV == 1'b1) (CT => XF) = (0.218, 0.218);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => XF) = (0.226, 0.226);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => XF) = (0.221, 0.221);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && CT == 1'b0 && PC == 1'b1 && EV == 1'b1) (CF => XF) = (0.225, 0.225);
  endspecify
endmodule
`endcelldefine
