* ------------------------------------------------------------------------------
* counter_load.spice    two-stage counter fragment for load lookups
* ------------------------------------------------------------------------------
.subckt other VDD VSS PO
XPZ1   Z      PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=9    l=0.15
.ends other

.subckt counter VDD VSS PO MOD
XPI1   PO_N   PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1
XNI1   PO_N   PO     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XPA2   A_X    PO     A_P    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two in series
XNA1   A_X    B      VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* po in lower case is the same net
XNA7   A_E    po     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPO1   MOD    R1_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XNO1   MOD    R1_N   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
Cw_PO  PO     VSS    9f
Cw_MOD MOD    VSS    1.5f
Cw_A_X A_X    VSS    1.5f
.ends counter
