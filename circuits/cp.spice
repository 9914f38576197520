* ------------------------------------------------------------------------------
* cp.spice    current-steering charge pump with dummy buffer
* ------------------------------------------------------------------------------
.subckt cp VDD VSS EN UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 NBIAS PBIAS NPUMP VCTRL

* ------------------------------------------------------------------------------
* Unit reference
* ------------------------------------------------------------------------------
* Pump ratio: Iunit = Iref * w/4 less about 2 % lost to Vds in the mirrors.
* This one device sets the unit current of the whole pump.
XMu    PREF NPUMP VSS VSS sky130_fd_pr__nfet_01v8 w=4.08   l=1      ad=1.183  as=1.183  pd=8.74  ps=8.74    $ 10.0 uA at tt

XMpd   PREF PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=32     l=2      ad=9.28   as=9.28   pd=64.58 ps=64.58   $ source unit, as the array
XMpc   NREF PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=32     l=2      ad=9.28   as=9.28   pd=64.58 ps=64.58
XMnd   NREF NREF  VSS VSS sky130_fd_pr__nfet_01v8 w=16.1   l=2      ad=4.669  as=4.669  pd=32.78 ps=32.78   $ trimmed, centres up/down match

* ------------------------------------------------------------------------------
* Code select, SELn = ICPn and EN
* ------------------------------------------------------------------------------
XMs0a  SELB0 ICP0  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static logic, minimum
XMs0b  SELB0 EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs0c  SELB0 ICP0  SELM0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs0d  SELM0 EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs0e  SEL0  SELB0 VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs0f  SEL0  SELB0 VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMs1a  SELB1 ICP1  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1b  SELB1 EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1c  SELB1 ICP1  SELM1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1d  SELM1 EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1e  SEL1  SELB1 VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs1f  SEL1  SELB1 VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMs2a  SELB2 ICP2  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2b  SELB2 EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2c  SELB2 ICP2  SELM2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2d  SELM2 EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2e  SEL2  SELB2 VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs2f  SEL2  SELB2 VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMs3a  SELB3 ICP3  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3b  SELB3 EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3c  SELB3 ICP3  SELM3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3d  SELM3 EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3e  SEL3  SELB3 VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs3f  SEL3  SELB3 VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate switches, off to the rails
* Plain nfets pass PREF and NREF, both near 0.7 V, with over 1 V of drive.
XMg0p  PG0 SEL0  PREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum
XMh0p  PG0 SEL0  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg0n  NG0 SEL0  NREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh0n  NG0 SELB0 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMg1p  PG1 SEL1  PREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh1p  PG1 SEL1  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1n  NG1 SEL1  NREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh1n  NG1 SELB1 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMg2p  PG2 SEL2  PREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh2p  PG2 SEL2  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg2n  NG2 SEL2  NREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh2n  NG2 SELB2 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMg3p  PG3 SEL3  PREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh3p  PG3 SEL3  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg3n  NG3 SEL3  NREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh3n  NG3 SELB3 VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Binary source and sink arrays
* ------------------------------------------------------------------------------
* Units of 10 uA. Long channels hold up/down within 5 % over 0.4 to 1.4 V, and the
* low current density (0.31 uA/um in the pMOS) keeps the pMOS in saturation at
* 1.4 V on a 1.71 V supply.
XMp0   CSP  PG0   VDD VDD sky130_fd_pr__pfet_01v8 w=32     l=2      ad=9.28   as=9.28   pd=64.58 ps=64.58   $ 1 unit, the 5 uA unit's density
XMp1   CSP  PG1   VDD VDD sky130_fd_pr__pfet_01v8 w=64     l=2 nf=2 ad=9.28   as=18.56  pd=0.58  ps=129.2   $ 2 units
XMp2   CSP  PG2   VDD VDD sky130_fd_pr__pfet_01v8 w=128    l=2 nf=4 ad=18.56  as=27.84  pd=1.16  ps=129.7   $ 4 units
XMp3   CSP  PG3   VDD VDD sky130_fd_pr__pfet_01v8 w=256    l=2 nf=8 ad=37.12  as=46.4   pd=2.32  ps=130.9   $ 8 units

XMn0   CSN  NG0   VSS VSS sky130_fd_pr__nfet_01v8 w=16     l=2      ad=4.64   as=4.64   pd=32.58 ps=32.58   $ 1 unit, the 5 uA unit's density
XMn1   CSN  NG1   VSS VSS sky130_fd_pr__nfet_01v8 w=32     l=2 nf=2 ad=4.64   as=9.28   pd=0.58  ps=65.16
XMn2   CSN  NG2   VSS VSS sky130_fd_pr__nfet_01v8 w=64     l=2 nf=4 ad=9.28   as=13.92  pd=1.16  ps=65.74
XMn3   CSN  NG3   VSS VSS sky130_fd_pr__nfet_01v8 w=128    l=2 nf=8 ad=18.56  as=23.2   pd=2.32  ps=66.9

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* The source switch runs near saturation at low VCTRL and conducts for less than
* its gate pulse. The sink switches are 0.3 um long, which raises their threshold
* and shortens the sink pulse to match. Longer ones move the static phase error
* past 30 ps on the side of the loop's undershoot at codes 4 to 6.
XMsu   VCTRL UPB CSP VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ low Vt: 100 mV at 150 uA
XMsud  DUM   UP  CSP VDD sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58
XMsd   VCTRL DN  CSN VSS sky130_fd_pr__nfet_01v8     w=6   l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58  $ 46 mV at 150 uA and 0.4 V
XMsdd  DUM   DNB CSN VSS sky130_fd_pr__nfet_01v8     w=6   l=0.3  ad=1.74  as=1.74  pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Dummy buffer
* ------------------------------------------------------------------------------
* Any offset of DUM from VCTRL is charge-shared from CSP and CSN into VCTRL at
* every switch edge. The idle up/down difference, up to 8 uA at code 15, flows
* into DUM, so the buffer is scaled with the unit current to hold the offset.
XMtn   TN  NBIAS VSS VSS sky130_fd_pr__nfet_01v8     w=20  l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 50 uA tails
XMtp   TP  PBIAS VDD VDD sky130_fd_pr__pfet_01v8     w=40  l=1    ad=11.6 as=11.6 pd=80.58 ps=80.58

* complementary input pairs
XMn1i  A1  VCTRL TN  VSS sky130_fd_pr__nfet_01v8_lvt w=40  l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58  $ weak inversion, low Vt
XMn2i  A2  DUM   TN  VSS sky130_fd_pr__nfet_01v8_lvt w=40  l=0.5  ad=11.6 as=11.6 pd=80.58 ps=80.58
XMp1i  B1  VCTRL TP  VDD sky130_fd_pr__pfet_01v8_lvt w=80  l=0.5  ad=23.2 as=23.2 pd=160.6 ps=160.6
XMp2i  B2  DUM   TP  VDD sky130_fd_pr__pfet_01v8_lvt w=80  l=0.5  ad=23.2 as=23.2 pd=160.6 ps=160.6

* loads
XMa1   A1  A1    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40  l=2    ad=11.6 as=11.6 pd=80.58 ps=80.58  $ long L for gain
XMa2   A2  A2    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40  l=2    ad=11.6 as=11.6 pd=80.58 ps=80.58
XMb1   B1  B1    VSS VSS sky130_fd_pr__nfet_01v8     w=20  l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58
XMb2   B2  B2    VSS VSS sky130_fd_pr__nfet_01v8     w=20  l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58

* folds of A2 and B2 to the opposite rail
* Every pair drain carries its own current only, so the pairs see equal Vds.
XMx1   C2  A2    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40  l=2    ad=11.6 as=11.6 pd=80.58 ps=80.58
XMc2   C2  C2    VSS VSS sky130_fd_pr__nfet_01v8     w=20  l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58
XMx2   C1  B2    VSS VSS sky130_fd_pr__nfet_01v8     w=20  l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58
XMc1   C1  C1    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40  l=2    ad=11.6 as=11.6 pd=80.58 ps=80.58

* outputs
XMo1   DUM A1    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40  l=2    ad=11.6 as=11.6 pd=80.58 ps=80.58
XMo3   DUM C1    VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40  l=2    ad=11.6 as=11.6 pd=80.58 ps=80.58
XMo2   DUM B1    VSS VSS sky130_fd_pr__nfet_01v8     w=20  l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58
XMo4   DUM C2    VSS VSS sky130_fd_pr__nfet_01v8     w=20  l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58

XCd1   DUM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 5 pF in five plates, dominant pole
XCd2   DUM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCd3   DUM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCd4   DUM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCd5   DUM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_VDD   VDD   VSS 20f
Cw_EN    EN    VSS 5f
Cw_UP    UP    VSS 1f
Cw_UPB   UPB   VSS 1f
Cw_DN    DN    VSS 1f
Cw_DNB   DNB   VSS 1f
Cw_ICP0  ICP0  VSS 5f
Cw_ICP1  ICP1  VSS 5f
Cw_ICP2  ICP2  VSS 5f
Cw_ICP3  ICP3  VSS 5f
Cw_NBIAS NBIAS VSS 2f
Cw_PBIAS PBIAS VSS 2f
Cw_NPUMP NPUMP VSS 2f
Cw_VCTRL VCTRL VSS 5f
Cw_PREF  PREF  VSS 6f
Cw_NREF  NREF  VSS 5f
Cw_SELB0 SELB0 VSS 1.7f
Cw_SELB1 SELB1 VSS 1.7f
Cw_SELB2 SELB2 VSS 1.7f
Cw_SELB3 SELB3 VSS 1.7f
Cw_SELM0 SELM0 VSS 0.8f
Cw_SELM1 SELM1 VSS 0.8f
Cw_SELM2 SELM2 VSS 0.8f
Cw_SELM3 SELM3 VSS 0.8f
Cw_SEL0  SEL0  VSS 2f
Cw_SEL1  SEL1  VSS 2f
Cw_SEL2  SEL2  VSS 2f
Cw_SEL3  SEL3  VSS 2f
Cw_PG0   PG0   VSS 3f
Cw_PG1   PG1   VSS 4f
Cw_PG2   PG2   VSS 6f
Cw_PG3   PG3   VSS 8f
Cw_NG0   NG0   VSS 3f
Cw_NG1   NG1   VSS 4f
Cw_NG2   NG2   VSS 6f
Cw_NG3   NG3   VSS 8f
Cw_CSP   CSP   VSS 10f
Cw_CSN   CSN   VSS 10f
Cw_DUM   DUM   VSS 4f
Cw_TN    TN    VSS 1.8f
Cw_TP    TP    VSS 1.8f
Cw_A1    A1    VSS 2.5f
Cw_A2    A2    VSS 2.1f
Cw_B1    B1    VSS 2.5f
Cw_B2    B2    VSS 2.1f
Cw_C1    C1    VSS 2.1f
Cw_C2    C2    VSS 2.1f

.ends cp
