* ------------------------------------------------------------------------------
* pwchk.spice    width check of the detector's UP or DN pulse
* ------------------------------------------------------------------------------
.subckt pwchk VDD VSS EN ACT WIDE

* ------------------------------------------------------------------------------
* Edge latch, set by ACT rising, cleared by DEL
* ------------------------------------------------------------------------------
* The detector's REF flip-flop with a wider evaluate stack. A pulse of 100 ps
* must pull LB through the keeper at ss.
XMla1 LA1 DEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked precharge, as the detector
XMla2 LA  ACT LA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMla3 LA  DEL VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ clear, one LA load

XMlb2 LB  LA  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ clear, against the keeper
XMlb3 LB  ACT LB1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ evaluate stack, set by a 100 ps pulse
XMlb4 LB1 LA  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* keeper, holds LB between pulses
XMlk1 LB  LS  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L: weak against both stacks
XMlk2 LB  LS  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMls1 LS  LB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 p/n, one delay stage
XMls2 LS  LB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------
* Six inverters of the detector's device types, the first five loaded by a gate
* of the same oxide, so the delay follows the detector's reset path over the corners.
XMd1a T1  LS  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 p/n, minimum n
XMd1b T1  LS  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1c VSS T1  VSS VSS sky130_fd_pr__nfet_01v8 w=1.7  l=1    ad=0.493  as=0.493  pd=3.98 ps=3.98  $ gate load, sets tau
XMd2a T2  T1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd2b T2  T1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2c VSS T2  VSS VSS sky130_fd_pr__nfet_01v8 w=1.7  l=1    ad=0.493  as=0.493  pd=3.98 ps=3.98
XMd3a T3  T2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd3b T3  T2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd3c VSS T3  VSS VSS sky130_fd_pr__nfet_01v8 w=1.7  l=1    ad=0.493  as=0.493  pd=3.98 ps=3.98
XMd4a T4  T3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd4b T4  T3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4c VSS T4  VSS VSS sky130_fd_pr__nfet_01v8 w=1.7  l=1    ad=0.493  as=0.493  pd=3.98 ps=3.98
XMd5a T5  T4  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMd5b T5  T4  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd5c VSS T5  VSS VSS sky130_fd_pr__nfet_01v8 w=1.7  l=1    ad=0.493  as=0.493  pd=3.98 ps=3.98

XMd6a DEL T5  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drives the clear and the clock
XMd6b DEL T5  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
XMc1a CKB DEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ four gate pairs
XMc1b CKB DEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2a CK  CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc2b CK  CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Master, transparent while CK is low
* ------------------------------------------------------------------------------
XMm1a M   CK  ACT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
XMm1b M   CKB ACT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm2a MB  M   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMm2b MB  M   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm3a MF  MB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm3b MF  MB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm4a M   CKB MF  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMm4b M   CK  MF  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Slave, transparent while CK is high, set by EN low
* ------------------------------------------------------------------------------
XMs1a SN  CKB MB  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1b SN  CK  MB  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMs2a Q   SN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NAND with EN
XMs2b Q   EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2c Q   SN  SM  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stack at twice the width
XMs2d SM  EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XMs3a QF  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs3b QF  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4a SN  CK  QF  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs4b SN  CKB QF  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
XMo1a WIDE QF  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drives the wire to the logic
XMo1b WIDE QF  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_VDD  VDD  VSS 5f
Cw_EN   EN   VSS 5f
Cw_ACT  ACT  VSS 2f
Cw_WIDE WIDE VSS 5f
Cw_LA1  LA1  VSS 0.8f
Cw_LA   LA   VSS 1.7f
Cw_LB   LB   VSS 2f
Cw_LB1  LB1  VSS 0.8f
Cw_LS   LS   VSS 2f
Cw_T1   T1   VSS 1f
Cw_T2   T2   VSS 1f
Cw_T3   T3   VSS 1f
Cw_T4   T4   VSS 1f
Cw_T5   T5   VSS 1f
Cw_DEL  DEL  VSS 3f
Cw_CKB  CKB  VSS 2f
Cw_CK   CK   VSS 2f
Cw_M    M    VSS 1f
Cw_MB   MB   VSS 1.5f
Cw_MF   MF   VSS 1f
Cw_SN   SN   VSS 1f
Cw_SM   SM   VSS 0.5f
Cw_Q    Q    VSS 1.5f
Cw_QF   QF   VSS 1.5f

.ends pwchk
