# Deliberate test bug (fault stagectl_pc_ev_swapped, Iltri specification, section 4.9) on iltri_stagectl_x1.
# Exchanges PC and EV in both sources: in schematic() the drains of MNE/MPE
# join PC and those of MN1/MP1/MP2 and the gates of MNI/MPI join EV; on the stick
# file the PC and EV pin labels trade places. Schematic and layout still agree
# (LVS matches); the cell's PC is then not S and its EV the held state's
# complement, which only the functional check can see.
# Applied by tests/test_func.py to a copy of the project's sources (patch -p1); never to the cell.
fault: stagectl_pc_ev_swapped
cell: iltri_stagectl_x1
diff: |
  --- a/cells/iltri_stagectl_x1/iltri_stagectl_x1.py
  +++ b/cells/iltri_stagectl_x1/iltri_stagectl_x1.py
  @@ -179,19 +179,19 @@
           P, G, GB, A, B, C, D, E = h.Signals(8)
           # EV = not S
  -        MNE = mos("n", 420)(d=EV, g=S, s=VSS, b=VSS)
  -        MPE = mos("p", 640)(d=EV, g=S, s=VDD, b=VDD)
  +        MNE = mos("n", 420)(d=PC, g=S, s=VSS, b=VSS)
  +        MPE = mos("p", 640)(d=PC, g=S, s=VDD, b=VDD)
           # PC = not(S and ((T and G) or P)): pull-down S over (T-G || P)
  -        MN1 = mos("n", 640)(d=PC, g=S, s=A, b=VSS)
  +        MN1 = mos("n", 640)(d=EV, g=S, s=A, b=VSS)
           MN2 = mos("n", 640)(d=A, g=T, s=B, b=VSS)
           MN3 = mos("n", 640)(d=B, g=G, s=VSS, b=VSS)
           MN4 = mos("n", 420)(d=A, g=P, s=VSS, b=VSS)
           # pull-up: S || P over (T || G)
  -        MP1 = mos("p", 640)(d=PC, g=S, s=VDD, b=VDD)
  -        MP2 = mos("p", 640)(d=PC, g=P, s=C, b=VDD)
  +        MP1 = mos("p", 640)(d=EV, g=S, s=VDD, b=VDD)
  +        MP2 = mos("p", 640)(d=EV, g=P, s=C, b=VDD)
           MP3 = mos("p", 640)(d=C, g=T, s=VDD, b=VDD)
           MP4 = mos("p", 640)(d=C, g=G, s=VDD, b=VDD)
           # P = not PC
  -        MNI = mos("n", 420)(d=P, g=PC, s=VSS, b=VSS)
  -        MPI = mos("p", 640)(d=P, g=PC, s=VDD, b=VDD)
  +        MNI = mos("n", 420)(d=P, g=EV, s=VSS, b=VSS)
  +        MPI = mos("p", 640)(d=P, g=EV, s=VDD, b=VDD)
           # G = not(P or (T and GB))
           MN5 = mos("n", 420)(d=G, g=P, s=VSS, b=VSS)
  --- a/cells/iltri_stagectl_x1/iltri_stagectl_x1.stick
  +++ b/cells/iltri_stagectl_x1/iltri_stagectl_x1.stick
  @@ -56,5 +56,5 @@
   # --- EV: output column ------------------------------------------------------------
   m1 EV N1.4 P1.4
  -pin EV 1.68,t6
  +pin PC 1.68,t6
   
   # --- S: bar under the NMOS row --------------------------------------------------------
  @@ -67,5 +67,5 @@
   pcont N1.1 t1
   m1 PC N1.1 N2.0,t1 N2.0 N2.0,t6 P2.2,t6 P2.2
  -pin PC 2.64,t6
  +pin EV 2.64,t6
   
   # --- T: bar under the NMOS row ---------------------------------------------------------
