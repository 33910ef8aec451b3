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
