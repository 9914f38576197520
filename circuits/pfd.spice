* ------------------------------------------------------------------------------
* pfd.spice    tristate phase-frequency detector
* ------------------------------------------------------------------------------
.subckt pfd VDD VSS REF FB UP UPB DN DNB ACT

* ------------------------------------------------------------------------------
* REF flip-flop
* ------------------------------------------------------------------------------
* RA is dynamic while REF is high and RST low. It holds for the 10 ns half period
* of the 50 MHz reference, with margin at 125 C. RB has no precharge on REF low,
* or UP would end with the REF pulse and frequency detection would be lost.
XMra1 RA1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pull-up, 2x minimum
XMra2 RA  REF RA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMra3 RA  RST VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ reset path, sized for pulse width

XMrb2 RB  RA  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ reset path, sized for pulse width
XMrb3 RB  REF RB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ evaluate stack, 2x minimum
XMrb4 RB1 RA  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* keeper, holds RB while REF is low
XMrk1 RB  RC  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L: weak against both stacks
XMrk2 RB  RC  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMrc1 RC  RB  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ drives NAND and both output paths
XMrc2 RC  RB  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* FB flip-flop
* ------------------------------------------------------------------------------
XMfa1 FA1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror of the REF side
XMfa2 FA  FB  FA1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfa3 FA  RST VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

XMfb2 FBB FA  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XMfb3 FBB FB  FB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfb4 FB1 FA  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XMfk1 FBB FC  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfk2 FBB FC  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMfc1 FC  FBB VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XMfc2 FC  FBB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Reset, AND of both flip-flops
* ------------------------------------------------------------------------------
XMd1a RS0 RC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ reset path, sized for pulse width
XMd1b RS0 FC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMd1c RS0 RC  RSM VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
XMd1d RSM FC  VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08

XMd4a RST RS0 VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ drives four gates
XMd4b RST RS0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* UP and UPB drivers
* ------------------------------------------------------------------------------
XMu1a UI  RC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ 2:1 p/n
XMu1b UI  RC  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMu3a UT  VDD RC  VSS sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78  $ pass gate, trimmed for skew
XMu3b UT  VSS RC  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* cross-coupled pair, aligns UI and UT
XMu5a UT  UI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, a quarter of the drivers
XMu5b UT  UI  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu6a UI  UT  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu6b UI  UT  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMu2a UP  UI  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ 2:1 p/n, 4 um switch gate
XMu2b UP  UI  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMu4a UPB UT  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XMu4b UPB UT  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* DN and DNB drivers
* ------------------------------------------------------------------------------
XMn1a NI  FC  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as the UP side
XMn1b NI  FC  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3a NT  VDD FC  VSS sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78 ps=1.78
XMn3b NT  VSS FC  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

XMn5a NT  NI  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn5b NT  NI  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn6a NI  NT  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn6b NI  NT  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMn2a DN  NI  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XMn2b DN  NI  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XMn4a DNB NT  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XMn4b DNB NT  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* ACT, UP or DN
* ------------------------------------------------------------------------------
* The NAND reads UI and NI, not UP and DN, so the pump's switch drivers carry no
* extra load, and its two inputs put one gate pair on each side alike. Two
* inverters drive the ACT wire, because the NAND alone gave a runt of 0.96 V for
* a 270 ps pulse at ss and -40 C.
XMa1a AOR  UI  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, light load on UI and NI
XMa1b AOR  NI  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa1c AOR  UI  AORM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa1d AORM NI  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMa2a ANOR AOR VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2:1 p/n, minimum n
XMa2b ANOR AOR VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa3a ACT  ANOR VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ drives the wire to pwchk
XMa3b ACT  ANOR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_VDD VDD VSS 10f
Cw_REF REF VSS 5f
Cw_FB  FB  VSS 5f
Cw_UP  UP  VSS 5f
Cw_UPB UPB VSS 5f
Cw_DN  DN  VSS 5f
Cw_DNB DNB VSS 5f
Cw_ACT ACT VSS 5f
Cw_RA1 RA1 VSS 0.8f
Cw_RA  RA  VSS 1.7f
Cw_RB  RB  VSS 2f
Cw_RB1 RB1 VSS 0.8f
Cw_RC  RC  VSS 3f
Cw_FA1 FA1 VSS 0.8f
Cw_FA  FA  VSS 1.7f
Cw_FBB FBB VSS 2f
Cw_FB1 FB1 VSS 0.8f
Cw_FC  FC  VSS 3f
Cw_RS0 RS0 VSS 2f
Cw_RSM RSM VSS 0.8f
Cw_RST RST VSS 4f
Cw_UI  UI  VSS 2.9f
Cw_UT  UT  VSS 3.2f
Cw_NI  NI  VSS 2.9f
Cw_NT  NT  VSS 3.2f
Cw_AOR  AOR  VSS 0.8f
Cw_AORM AORM VSS 0.5f
Cw_ANOR ANOR VSS 0.8f

.ends pfd
