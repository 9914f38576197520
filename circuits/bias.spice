* ------------------------------------------------------------------------------
* bias.spice    beta multiplier and supply-tracking pump reference
* ------------------------------------------------------------------------------
.subckt bias VDD VSS EN NBIAS PBIAS NPUMP

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMenp ENB   EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ static, minimum
XMenn ENB   EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static, minimum

* off clamps
XMcn  NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ leakage only when on
XMcp  PBIAS EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ leakage only when on
XMcr  NPUMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ leakage only when on
XMcg  GATE  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ leakage only when on

* ------------------------------------------------------------------------------
* Beta multiplier, 10 uA
* ------------------------------------------------------------------------------
XM1   NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ NBIAS diode, shared size
XM2a  PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ four units, K = 4
XM2b  PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2c  PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM2d  PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XM3   NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 with the diode
XM4   PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PBIAS diode, shared size
XRb1  SRC   RMID  VSS sky130_fd_pr__res_high_po w=1 l=10                                     $ 7.3 kohm sets 10 uA
XRb2  RMID  VSS   VSS sky130_fd_pr__res_high_po w=1 l=10

* start-up
XMs1  SENSE VSS   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 1 uA pull-up
XMs2  SENSE NBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16   as=1.16   pd=8.58 ps=8.58  $ NBIAS size: outruns XMs1 at ss, -40 C
XMs3  PBIAS SENSE KICK VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ kick current into PBIAS
XMs4  KICK  EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29   pd=2.58 ps=2.58  $ series switch, minimum

* ------------------------------------------------------------------------------
* Pump reference, Iref = (VDD/3) / Rrep
* ------------------------------------------------------------------------------

* divider of equal segments, so k = 1/3 exactly
XRd1  VDD   DIV1 VSS sky130_fd_pr__res_high_po w=1 l=80                                      $ 157 kohm total, 11 uA
XRd2  DIV1  DIV2 VSS sky130_fd_pr__res_high_po w=1 l=80
XRd3  DIV2  DIV3 VSS sky130_fd_pr__res_high_po w=1 l=80
XRd4  DIV3  KREF VSS sky130_fd_pr__res_high_po w=1 l=80
XRd5  KREF  DIV5 VSS sky130_fd_pr__res_high_po w=1 l=80
XRd6  DIV5  DIVB VSS sky130_fd_pr__res_high_po w=1 l=80
XMdv  DIVB  EN   VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ under 0.2 % of the lower leg

* OTA
* The input pair bodies go to VDD, not to TAIL. With EN low GATE is clamped high
* and a pair tied to TAIL would forward-bias its drain junction (20 uA at tt).
XMt   TAIL  PBIAS VDD  VDD sky130_fd_pr__pfet_01v8     w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA from PBIAS
XMa   MIR   SREP  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ low Vt: input at 0.6 V
XMb   GATE  KREF  TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMla  MIR   MIR   VSS  VSS sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ long L: low offset
XMlb  GATE  MIR   VSS  VSS sky130_fd_pr__nfet_01v8     w=2 l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* pass device, mirror and NPUMP diode
XMp   SREP  GATE  VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 10 uA at tt
XMm   NPUMP GATE  VDD  VDD sky130_fd_pr__pfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy
XMnp  NPUMP NPUMP VSS  VSS sky130_fd_pr__nfet_01v8 w=4  l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ NPUMP diode, shared size
XMcc  VDD   GATE  VDD  VDD sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 1 pF, dominant pole

* Rrep, sixteen segments of the R1 unit in lpf.spice (60 kohm)
XRr1  SREP  RR1   VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr2  RR1   RR2   VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr3  RR2   RR3   VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr4  RR3   RR4   VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr5  RR4   RR5   VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr6  RR5   RR6   VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr7  RR6   RR7   VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr8  RR7   RR8   VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr9  RR8   RR9   VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr10 RR9   RR10  VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr11 RR10  RR11  VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr12 RR11  RR12  VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr13 RR12  RR13  VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr14 RR13  RR14  VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr15 RR14  RR15  VSS sky130_fd_pr__res_high_po w=1 l=10.4
XRr16 RR15  VSS   VSS sky130_fd_pr__res_high_po w=1 l=10.4

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_VDD   VDD   VSS 20f
Cw_EN    EN    VSS 10f
Cw_NBIAS NBIAS VSS 20f
Cw_PBIAS PBIAS VSS 20f
Cw_NPUMP NPUMP VSS 10f
Cw_ENB   ENB   VSS 1.7f
Cw_SRC   SRC   VSS 2f
Cw_RMID  RMID  VSS 0.8f
Cw_SENSE SENSE VSS 1.4f
Cw_KICK  KICK  VSS 1.1f
Cw_DIV1  DIV1  VSS 0.8f
Cw_DIV2  DIV2  VSS 0.8f
Cw_DIV3  DIV3  VSS 0.8f
Cw_KREF  KREF  VSS 1.1f
Cw_DIV5  DIV5  VSS 0.8f
Cw_DIVB  DIVB  VSS 1.1f
Cw_TAIL  TAIL  VSS 1.4f
Cw_MIR   MIR   VSS 1.7f
Cw_GATE  GATE  VSS 2.3f
Cw_SREP  SREP  VSS 1.4f
Cw_RR1   RR1   VSS 0.8f
Cw_RR2   RR2   VSS 0.8f
Cw_RR3   RR3   VSS 0.8f
Cw_RR4   RR4   VSS 0.8f
Cw_RR5   RR5   VSS 0.8f
Cw_RR6   RR6   VSS 0.8f
Cw_RR7   RR7   VSS 0.8f
Cw_RR8   RR8   VSS 0.8f
Cw_RR9   RR9   VSS 0.8f
Cw_RR10  RR10  VSS 0.8f
Cw_RR11  RR11  VSS 0.8f
Cw_RR12  RR12  VSS 0.8f
Cw_RR13  RR13  VSS 0.8f
Cw_RR14  RR14  VSS 0.8f
Cw_RR15  RR15  VSS 0.8f

.ends bias
