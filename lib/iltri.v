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
    // XT, XF: dynamic nodes, read at their max_capacitance (the completion detector's stated load, section 3.5).
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => QT) = (0.219, 0.219);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => QT) = (0.179, 0.179);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => QT) = (0.198, 0.198);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QT) = (0.204, 0.204);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => QF) = (0.239, 0.239);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => QF) = (0.195, 0.195);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => QF) = (0.239, 0.239);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => QF) = (0.195, 0.195);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => QF) = (0.231, 0.231);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => QF) = (0.189, 0.189);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => QF) = (0.211, 0.211);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.220, 0.220);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => QF) = (0.220, 0.220);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => QF) = (0.223, 0.223);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.225, 0.225);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => QF) = (0.217, 0.217);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => XT) = (0.129, 0.129);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => XT) = (0.107, 0.107);
    if (AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AT => XT) = (0.107, 0.107);
    if (AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XT) = (0.113, 0.113);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => XF) = (0.139, 0.139);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => XF) = (0.120, 0.120);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1) (EV => XF) = (0.139, 0.139);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0) (PC => XF) = (0.120, 0.120);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1) (EV => XF) = (0.138, 0.138);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0) (PC => XF) = (0.115, 0.115);
    if (AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AT => XF) = (0.116, 0.116);
    if (AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.121, 0.121);
    if (AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (AF => XF) = (0.121, 0.121);
    if (AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1) (BT => XF) = (0.122, 0.122);
    if (AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.124, 0.124);
    if (AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1) (BF => XF) = (0.123, 0.123);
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
