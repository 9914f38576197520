* ------------------------------------------------------------------------------
* pscnt.spice    program and swallow counters on PO
* ------------------------------------------------------------------------------
.subckt pscnt VDD VSS PO RSTB S0 S1 S2 MOD FB

* TSPC flip-flops throughout: p-latch with any merged gate, n-dynamic stage,
* n-latch. PO is at most 450 MHz, so near-minimum devices serve. The
* n-dynamic stage is wider than the n-latch to keep the n-latch glitch small.

* ---- reset release ----------------------------------------------------------
* RSTB low resets the counters asynchronously, with or without PO, and holds
* MOD and FB low. Its rising edge is retimed by two flip-flops on the PO
* falling edge, so counting starts in the PO low time and the first FB period
* after reset is whole.
XPI1   PO_N   PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNI1   PO_N   PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XPQ1   Q_P    RSTB   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series
XPQ2   Q_X    PO_N   Q_P    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNQ1   Q_X    RSTB   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPQ6   Q_Y    PO_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small precharge, fast fall
XNQ6   Q_Y    Q_X    Q_E    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNQ7   Q_E    PO_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPQ8   HOLD   Q_Y    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPQ9   HOLD   RSTB   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static force
XNQ8   HOLD   Q_Y    Q_L    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ three in series
XNQ9   Q_L    PO_N   Q_M    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNQ10  Q_M    RSTB   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPR1   R_P    HOLD   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series
XPR2   R_X    PO_N   R_P    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNR1   R_X    HOLD   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPR6   R_Y    PO_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small precharge, fast fall
XNR6   R_Y    R_X    R_E    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNR7   R_E    PO_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPR8   R_H    R_Y    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ two in series
XPR9   RUN    HOLD   R_H    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNR8   RUN    R_Y    R_L    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNR9   R_L    PO_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNR10  RUN    HOLD   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static force
XPI2   RUN_N  RUN    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNI2   RUN_N  RUN    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ---- program counter ---------------------------------------------------------
* Johnson count, A B = 00 10 11 01. Reset holds 01, the last count.
XPA1   A_P    B      VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series
XPA2   A_X    PO     A_P    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNA1   A_X    B      VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPA6   A_Y    PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small precharge, fast fall
XNA6   A_Y    A_X    A_E    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNA7   A_E    PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPA8   A_H    A_Y    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ two in series
XPA9   A      RUN_N  A_H    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNA8   A      A_Y    A_L    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNA9   A_L    PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNA10  A      RUN_N  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static force
XPB1   B_P    A      VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ two in series
XPB2   B_X    PO     B_P    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNB1   B_X    A      VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPB6   B_Y    PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small precharge, fast fall
XNB6   B_Y    B_X    B_E    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNB7   B_E    PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPB8   B_H    B_Y    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ two in series
XPB9   B_N    RUN_N  B_H    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNB8   B_N    B_Y    B_L    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNB9   B_L    PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNB10  B_N    RUN_N  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static force
XPI3   B      B_N    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNI3   B      B_N    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86

* load on the last count
XPI4   LOAD_P A      VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPI5   LOAD   B_N    LOAD_P VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNI4   LOAD   A      VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XNI5   LOAD   B_N    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPI6   LOAD_N LOAD   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNI6   LOAD_N LOAD   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86

* ---- swallow counter ---------------------------------------------------------
* S is loaded as a thermometer code (Tk high for S >= k) and shifted one place
* toward MOD every PO period, so MOD is high for the first S periods of each
* FB period. Codes 5 to 7 act as 4.
* static decode, S changes only between calibration steps
XPT1   T1_P   S0     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ three in series
XPT2   T1_Q   S1     T1_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPT3   T1_N   S2     T1_Q   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNT1   T1_N   S0     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XNT2   T1_N   S1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XNT3   T1_N   S2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPT4   T1     T1_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNT4   T1     T1_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPT5   T2_P   S1     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPT6   T2_N   S2     T2_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNT5   T2_N   S1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XNT6   T2_N   S2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPT7   T3_P   S0     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPT8   T3_P   S1     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPT9   T3_N   S2     T3_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNT7   T3_N   S0     T3_Q   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNT8   T3_Q   S1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNT9   T3_N   S2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPT10  T3     T3_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNT10  T3     T3_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPT11  T4_N   S2     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNT11  T4_N   S2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* stage 4, R4 = LOAD and T4 (NOR of the complements)
XPW41  W4_P   LOAD_N VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ three in series
XPW42  W4_Q   T4_N   W4_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW43  W4_X   PO     W4_Q   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNW41  W4_X   LOAD_N VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XNW42  W4_X   T4_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XPW46  W4_Y   PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small precharge, fast fall
XNW46  W4_Y   W4_X   W4_E   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNW47  W4_E   PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPW48  R4     W4_Y   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNW48  R4     W4_Y   W4_L   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW49  W4_L   PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86

* stages 3 to 1, a mux merged into each p-latch; polarity alternates
XPW31  W3_P   LOAD   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ three in series
XPW32  W3_P   T3     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW33  W3_Q   LOAD_N W3_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW34  W3_Q   R4     W3_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW35  W3_X   PO     W3_Q   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNW31  W3_X   LOAD   W3_S   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW32  W3_S   T3     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW33  W3_X   LOAD_N W3_T   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW34  W3_T   R4     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XPW36  W3_Y   PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small precharge, fast fall
XNW36  W3_Y   W3_X   W3_E   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNW37  W3_E   PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPW38  R3_N   W3_Y   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNW38  R3_N   W3_Y   W3_L   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW39  W3_L   PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XPW21  W2_P   LOAD   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ three in series
XPW22  W2_P   T2_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW23  W2_Q   LOAD_N W2_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW24  W2_Q   R3_N   W2_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW25  W2_X   PO     W2_Q   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNW21  W2_X   LOAD   W2_S   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW22  W2_S   T2_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW23  W2_X   LOAD_N W2_T   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW24  W2_T   R3_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XPW26  W2_Y   PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small precharge, fast fall
XNW26  W2_Y   W2_X   W2_E   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNW27  W2_E   PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPW28  R2     W2_Y   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNW28  R2     W2_Y   W2_L   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW29  W2_L   PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XPW11  W1_P   LOAD   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1  $ three in series
XPW12  W1_P   T1     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW13  W1_Q   LOAD_N W1_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW14  W1_Q   R2     W1_P   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XPW15  W1_X   PO     W1_Q   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XNW11  W1_X   LOAD   W1_S   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW12  W1_S   T1     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW13  W1_X   LOAD_N W1_T   VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XNW14  W1_T   R2     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XPW16  W1_Y   PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small precharge, fast fall
XNW16  W1_Y   W1_X   W1_E   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNW17  W1_E   PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPW18  R1_N   W1_Y   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XPW19  R1_N   RUN    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ static force
XNW18  R1_N   W1_Y   W1_L   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ three in series
XNW19  W1_L   PO     W1_M   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XNW110 W1_M   RUN    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ---- outputs -----------------------------------------------------------------
* MOD into presc45 within a CK period; FB into the PFD, about 10 fF
XPO1   MOD    R1_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNO1   MOD    R1_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPO2   FB     B      VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNO2   FB     B      VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ---- wire loads --------------------------------------------------------------
Cw_FB       FB       VSS 3f
Cw_MOD      MOD      VSS 1.5f
Cw_PO       PO       VSS 9f
Cw_RSTB     RSTB     VSS 2f
Cw_S0       S0       VSS 2f
Cw_S1       S1       VSS 2f
Cw_S2       S2       VSS 2f
Cw_A        A        VSS 2.5f
Cw_A_E      A_E      VSS 0.5f
Cw_A_H      A_H      VSS 0.5f
Cw_A_L      A_L      VSS 0.5f
Cw_A_P      A_P      VSS 0.5f
Cw_A_X      A_X      VSS 1.5f
Cw_A_Y      A_Y      VSS 1.5f
Cw_B        B        VSS 2.5f
Cw_B_E      B_E      VSS 0.5f
Cw_B_H      B_H      VSS 0.5f
Cw_B_L      B_L      VSS 0.5f
Cw_B_N      B_N      VSS 2.5f
Cw_B_P      B_P      VSS 0.5f
Cw_B_X      B_X      VSS 1.5f
Cw_B_Y      B_Y      VSS 1.5f
Cw_HOLD     HOLD     VSS 2.5f
Cw_LOAD     LOAD     VSS 4f
Cw_LOAD_N   LOAD_N   VSS 3.5f
Cw_LOAD_P   LOAD_P   VSS 0.5f
Cw_PO_N     PO_N     VSS 3.5f
Cw_Q_E      Q_E      VSS 0.5f
Cw_Q_L      Q_L      VSS 0.5f
Cw_Q_M      Q_M      VSS 0.5f
Cw_Q_P      Q_P      VSS 0.5f
Cw_Q_X      Q_X      VSS 1.5f
Cw_Q_Y      Q_Y      VSS 1.5f
Cw_R1_N     R1_N     VSS 2f
Cw_R2       R2       VSS 1.5f
Cw_R3_N     R3_N     VSS 1.5f
Cw_R4       R4       VSS 1.5f
Cw_RUN      RUN      VSS 2.5f
Cw_RUN_N    RUN_N    VSS 2.5f
Cw_R_E      R_E      VSS 0.5f
Cw_R_H      R_H      VSS 0.5f
Cw_R_L      R_L      VSS 0.5f
Cw_R_P      R_P      VSS 0.5f
Cw_R_X      R_X      VSS 1.5f
Cw_R_Y      R_Y      VSS 1.5f
Cw_T1       T1       VSS 1.5f
Cw_T1_N     T1_N     VSS 2.5f
Cw_T1_P     T1_P     VSS 0.5f
Cw_T1_Q     T1_Q     VSS 0.5f
Cw_T2_N     T2_N     VSS 2f
Cw_T2_P     T2_P     VSS 0.5f
Cw_T3       T3       VSS 1.5f
Cw_T3_N     T3_N     VSS 2f
Cw_T3_P     T3_P     VSS 0.5f
Cw_T3_Q     T3_Q     VSS 0.5f
Cw_T4_N     T4_N     VSS 1.5f
Cw_W1_E     W1_E     VSS 0.5f
Cw_W1_L     W1_L     VSS 0.5f
Cw_W1_M     W1_M     VSS 0.5f
Cw_W1_P     W1_P     VSS 0.5f
Cw_W1_Q     W1_Q     VSS 0.5f
Cw_W1_S     W1_S     VSS 0.5f
Cw_W1_T     W1_T     VSS 0.5f
Cw_W1_X     W1_X     VSS 1.5f
Cw_W1_Y     W1_Y     VSS 1.5f
Cw_W2_E     W2_E     VSS 0.5f
Cw_W2_L     W2_L     VSS 0.5f
Cw_W2_P     W2_P     VSS 0.5f
Cw_W2_Q     W2_Q     VSS 0.5f
Cw_W2_S     W2_S     VSS 0.5f
Cw_W2_T     W2_T     VSS 0.5f
Cw_W2_X     W2_X     VSS 1.5f
Cw_W2_Y     W2_Y     VSS 1.5f
Cw_W3_E     W3_E     VSS 0.5f
Cw_W3_L     W3_L     VSS 0.5f
Cw_W3_P     W3_P     VSS 0.5f
Cw_W3_Q     W3_Q     VSS 0.5f
Cw_W3_S     W3_S     VSS 0.5f
Cw_W3_T     W3_T     VSS 0.5f
Cw_W3_X     W3_X     VSS 1.5f
Cw_W3_Y     W3_Y     VSS 1.5f
Cw_W4_E     W4_E     VSS 0.5f
Cw_W4_L     W4_L     VSS 0.5f
Cw_W4_P     W4_P     VSS 0.5f
Cw_W4_Q     W4_Q     VSS 0.5f
Cw_W4_X     W4_X     VSS 1.5f
Cw_W4_Y     W4_Y     VSS 1.5f

.ends pscnt
