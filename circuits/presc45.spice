* ------------------------------------------------------------------------------
* presc45.spice    E-TSPC synchronous divide-by-4/5 prescaler
* ------------------------------------------------------------------------------
.subckt presc45 VDD VSS CK MOD PO

* Synchronous 4/5 counter of "A 4 GHz dual-modulus prescaler circuit in CMOS
* technology", sections 3 and 4, on the E-TSPC blocks of its section 2. Each
* flip-flop is a p-latch carrying the merged gate, an n-dynamic stage and an
* n-latch, which the block-connection rules allow with no stage between.
*   A+ = not(B or C)    B+ = A    C+ = B and MOD    PO = B

* ---- flip-flop A, NOR merged ------------------------------------------------
* NAND of the complements, pull-up settles in the CK low half above 3 GHz at ss
XPA1   A_P    QB_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPA2   A_P    QC_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPA3   A_X    CK     A_P    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNA1   A_X    QB_N   A_S    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNA2   A_S    QC_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* n-dynamic stage
XPA4   A_Y    CK     VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ precharge in half a cycle
XNA3   A_Y    A_X    A_E    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ fast fall keeps the n-latch glitch short
XNA4   A_E    CK     VSS    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
* n-latch
XPA5   QA_N   A_Y    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNA5   QA_N   A_Y    A_L    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNA6   A_L    CK     VSS    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ---- flip-flop B, heavily loaded state --------------------------------------
XPB1   B_P    QA_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPB2   B_X    CK     B_P    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNB1   B_X    QA_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* n-dynamic stage, wider to drive the larger n-latch
XPB4   B_Y    CK     VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNB3   B_Y    B_X    B_E    VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNB4   B_E    CK     VSS    VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
* QB drives flip-flop C, the state inverter and the PO driver. Sized for
* the slow corner, so that QB settles within the CK high half above 3 GHz.
XPB5   QB     B_Y    VDD    VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNB5   QB     B_Y    B_L    VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58
XNB6   B_L    CK     VSS    VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58  ps=5.58

* ---- flip-flop C, AND with MOD merged ---------------------------------------
* MOD is sampled on the CK rising edge on which PO falls, and a high MOD adds
* a third CK period to the PO low time. MOD must settle 150 ps before that
* edge (ss) and may change from 20 ps before it. pscnt moves MOD after the PO
* rising edge, which leaves the two CK periods of PO high.
XPC1   C_P    QB     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ MOD falling sets the setup time
XPC2   C_P    MOD    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPC3   C_X    CK     C_P    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNC1   C_X    QB     C_S    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNC2   C_S    MOD    VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
* n-dynamic stage
XPC4   C_Y    CK     VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XNC3   C_Y    C_X    C_E    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNC4   C_E    CK     VSS    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
* n-latch
XPC5   QC_N   C_Y    VDD    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNC5   QC_N   C_Y    C_L    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XNC6   C_L    CK     VSS    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ---- state inverter and PO driver -------------------------------------------
* PO clocks pscnt (about 40 fF), driven from QB_N to keep it off QB
XPI1   QB_N   QB     VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNI1   QB_N   QB     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XPO1   PO     QB_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XNO1   PO     QB_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

.ends presc45
