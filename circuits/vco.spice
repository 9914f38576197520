* ------------------------------------------------------------------------------
* vco.spice    three-stage current-starved ring with band bank
* ------------------------------------------------------------------------------

.subckt vco VDD VSS EN VCTRL BAND0 BAND1 BAND2 NBIAS PBIAS CK

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
Xen_n        ENB     EN      VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
Xen_p        ENB     EN      VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 2x n: balanced edges

* ------------------------------------------------------------------------------
* Bias filter
* ------------------------------------------------------------------------------
* 440 kohm and 5 pF: corner 70 kHz at tt, below 100 kHz at ff
Xrfilt1      NBIAS   RF1     VSS  sky130_fd_pr__res_high_po  w=0.35 l=88
Xrfilt2      RF1     RF2     VSS  sky130_fd_pr__res_high_po  w=0.35 l=88
Xrfilt3      RF2     RF3     VSS  sky130_fd_pr__res_high_po  w=0.35 l=88
Xrfilt4      RF3     RF4     VSS  sky130_fd_pr__res_high_po  w=0.35 l=88
Xrfilt5      RF4     NFILT   VSS  sky130_fd_pr__res_high_po  w=0.35 l=88
Xcfilt       NFILT   VSS     sky130_fd_pr__cap_mim_m3_1      w=50   l=50

* While EN is low this gate shorts the filter resistor, so the capacitor already
* sits at the bias voltage when the ring starts.
Xshort_n     NFILT   ENB     NBIAS   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ lvt: settles by 1 us at ss
Xshort_p     NFILT   EN      NBIAS   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ lvt minimum

* ------------------------------------------------------------------------------
* Fixed current
* ------------------------------------------------------------------------------
* The bias copy and its mirrors are filtered at NFIXF on this branch alone, so no
* pole enters the path from VCTRL. Only the degenerated sinks reach ISUM unfiltered.
* The bias copy runs at 40 uA so that the filter precharges within the
* sequencer's 4 us BIAS wait at ss.
Xfix_ref     PFIX    NFILT   VSS     VSS  sky130_fd_pr__nfet_01v8     w=16   l=1    nf=4 ad=2.32   as=3.48   pd=17.16 ps=25.74  $ 4x the bias diode
Xfix_pdiode  PFIX    PFIX    VDD     VDD  sky130_fd_pr__pfet_01v8     w=32   l=1    nf=4 ad=4.64   as=6.96   pd=34.32 ps=51.48
Xfix_pcopy   NFIX    PFIX    VDD     VDD  sky130_fd_pr__pfet_01v8     w=32   l=1    nf=4 ad=4.64   as=6.96   pd=34.32 ps=51.48  $ 1:1
Xfix_ndiode  NFIX    NFIX    NFIXS   VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2 ad=2.32   as=4.64   pd=17.16 ps=34.32  $ as one sink
Xfix_rdiode  NFIXS   VSS     VSS  sky130_fd_pr__res_high_po  w=1.4  l=30                                                          $ 0.3 V at 40 uA

* 2.1 Mohm and two stacked 5 pF plates, corner 7.5 kHz, shorted while EN is low
* like the bias filter. The corner can sit this low because no loop signal passes.
Xrfix1       NFIX    RX1     VSS  sky130_fd_pr__res_high_po  w=0.35 l=264
Xrfix2       RX1     RX2     VSS  sky130_fd_pr__res_high_po  w=0.35 l=264
Xrfix3       RX2     RX3     VSS  sky130_fd_pr__res_high_po  w=0.35 l=264
Xrfix4       RX3     RX4     VSS  sky130_fd_pr__res_high_po  w=0.35 l=264
Xrfix5       RX4     RX5     VSS  sky130_fd_pr__res_high_po  w=0.35 l=264
Xrfix6       RX5     RX6     VSS  sky130_fd_pr__res_high_po  w=0.35 l=264
Xrfix7       RX6     RX7     VSS  sky130_fd_pr__res_high_po  w=0.35 l=264
Xrfix8       RX7     NFIXF   VSS  sky130_fd_pr__res_high_po  w=0.35 l=264
Xcfix        NFIXF   VSS     sky130_fd_pr__cap_mim_m3_1      w=50   l=50
Xcfix_top    NFIXF   VSS     sky130_fd_pr__cap_mim_m3_2      w=50   l=50                                                          $ over Xcfix
Xfshort_n    NFIXF   ENB     NFIX    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xfshort_p    NFIXF   EN      NFIX    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* Eight copies of the diode with 33/30 of its resistance, so that the slowest
* band stays below 800 MHz at ff, 1.89 V, 125 C: about 280 uA.
* The degeneration brings their noise near 4kT/R.
Xfixed1      ISUM    NFIXF   FS1     VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2 ad=2.32   as=4.64   pd=17.16 ps=34.32
Xrfixed1     FS1     VSS     VSS  sky130_fd_pr__res_high_po  w=1.4  l=33
Xfixed2      ISUM    NFIXF   FS2     VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2 ad=2.32   as=4.64   pd=17.16 ps=34.32
Xrfixed2     FS2     VSS     VSS  sky130_fd_pr__res_high_po  w=1.4  l=33
Xfixed3      ISUM    NFIXF   FS3     VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2 ad=2.32   as=4.64   pd=17.16 ps=34.32
Xrfixed3     FS3     VSS     VSS  sky130_fd_pr__res_high_po  w=1.4  l=33
Xfixed4      ISUM    NFIXF   FS4     VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2 ad=2.32   as=4.64   pd=17.16 ps=34.32
Xrfixed4     FS4     VSS     VSS  sky130_fd_pr__res_high_po  w=1.4  l=33
Xfixed5      ISUM    NFIXF   FS5     VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2 ad=2.32   as=4.64   pd=17.16 ps=34.32
Xrfixed5     FS5     VSS     VSS  sky130_fd_pr__res_high_po  w=1.4  l=33
Xfixed6      ISUM    NFIXF   FS6     VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2 ad=2.32   as=4.64   pd=17.16 ps=34.32
Xrfixed6     FS6     VSS     VSS  sky130_fd_pr__res_high_po  w=1.4  l=33
Xfixed7      ISUM    NFIXF   FS7     VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2 ad=2.32   as=4.64   pd=17.16 ps=34.32
Xrfixed7     FS7     VSS     VSS  sky130_fd_pr__res_high_po  w=1.4  l=33
Xfixed8      ISUM    NFIXF   FS8     VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2 ad=2.32   as=4.64   pd=17.16 ps=34.32
Xrfixed8     FS8     VSS     VSS  sky130_fd_pr__res_high_po  w=1.4  l=33

* ------------------------------------------------------------------------------
* Control current
* ------------------------------------------------------------------------------
* A mirror ratio of 0.7 from a control current of about 420 uA at 1.0 GHz. The
* diodes' overdrive is held by the starving devices, so only more current brings
* their thermal noise down against the signal. Kvco is set by the degeneration.
Xv2i         ISUM    VCTRL   DEGEN   VSS  sky130_fd_pr__nfet_01v8_lvt w=64   l=1    nf=8 ad=8.7    as=9.28   pd=69.74 ps=74.24  $ lvt: conducts from 0.4 V
Xdegen       DEGEN   VSS     VSS  sky130_fd_pr__res_high_po  w=11.2 l=84                                                          $ 2.7 kohm sets Kvco
Xenable      PGATE   EN      ISUM    VSS  sky130_fd_pr__nfet_01v8_lvt w=128  l=0.15 nf=8 ad=17.4   as=18.56  pd=139.48 ps=148.48 $ lvt: 30 mV drop

* The pfet side is lvt because a standard pfet diode sits near 0.6 V and leaves
* the V-to-I stage no headroom at VCTRL = 1.4 V.
Xpgate_diode PGATE   PGATE   VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=184  l=1    nf=8 ad=25.01  as=26.68  pd=188.6 ps=201.26 $ l=1 for flicker, w for the Vsg of 64/0.5
Xpgate_copy  NGATE   PGATE   VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=184  l=1    nf=8 ad=25.01  as=26.68  pd=188.6 ps=201.26 $ 1:1
Xngate_diode NGATE   NGATE   VSS     VSS  sky130_fd_pr__nfet_01v8     w=76.8 l=2    nf=8 ad=10.44  as=11.14  pd=87.48 ps=93.28  $ l=2 for flicker, w for the Vgs of 32/0.5

* off state
* ISUM is pulled high rather than left to fall, so the fixed sinks stay in
* saturation and their channel charge does not kick NFIXF when EN rises.
Xisum_off    ISUM    EN      VDD     VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ holds ISUM near 1.3 V against 0.4 mA
Xpgate_off   PGATE   EN      VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
Xngate_off   NGATE   ENB     VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* starve_p and starve_n: 0.7x the control current each, which carries the
* diodes' gate noise into the ring
* inv_n: 2x min length for flicker; inv_p: lvt at its minimum length
Xstarve_p1   VP1     PGATE   VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=44   l=0.5  nf=4 ad=6.38   as=9.57   pd=45.16 ps=67.74
Xinv_p1      RING1   RING3   VP1     VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
Xinv_n1      RING1   RING3   VN1     VSS  sky130_fd_pr__nfet_01v8     w=3    l=0.3  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
Xstarve_n1   VN1     NGATE   VSS     VSS  sky130_fd_pr__nfet_01v8     w=22   l=0.5  nf=2 ad=3.19   as=6.38   pd=22.58 ps=45.16

Xstarve_p2   VP2     PGATE   VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=44   l=0.5  nf=4 ad=6.38   as=9.57   pd=45.16 ps=67.74
Xinv_p2      RING2   RING1   VP2     VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
Xinv_n2      RING2   RING1   VN2     VSS  sky130_fd_pr__nfet_01v8     w=3    l=0.3  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
Xstarve_n2   VN2     NGATE   VSS     VSS  sky130_fd_pr__nfet_01v8     w=22   l=0.5  nf=2 ad=3.19   as=6.38   pd=22.58 ps=45.16

Xstarve_p3   VP3     PGATE   VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=44   l=0.5  nf=4 ad=6.38   as=9.57   pd=45.16 ps=67.74
Xinv_p3      RING3   RING2   VP3     VDD  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
Xinv_n3      RING3   RING2   VN3     VSS  sky130_fd_pr__nfet_01v8     w=3    l=0.3  nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
Xstarve_n3   VN3     NGATE   VSS     VSS  sky130_fd_pr__nfet_01v8     w=22   l=0.5  nf=2 ad=3.19   as=6.38   pd=22.58 ps=45.16

* RING1 is held low while EN is low. The two gate-grounded copies give RING2 and
* RING3 the same load.
Xreset       RING1   ENB     VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
Xreset_copy2 RING2   VSS     VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ load match
Xreset_copy3 RING3   VSS     VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ load match

* ------------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------------
* 5.9 fF unit repeated for matching, switch width scaled with the weight.
* The unit is sized so that BAND 7 reaches below 765 MHz at 0.5 V at ff and 125 C.
Xcap1_1      RING1   SW1_1   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xsw1_1       SW1_1   BAND0   VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.68 l=0.15 nf=1 ad=0.1972 as=0.1972 pd=1.94  ps=1.94   $ Ron*C about 5 ps
Xcap1_2a     RING1   SW1_2   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap1_2b     RING1   SW1_2   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xsw1_2       SW1_2   BAND1   VSS     VSS  sky130_fd_pr__nfet_01v8     w=1.36 l=0.15 nf=1 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
Xcap1_4a     RING1   SW1_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap1_4b     RING1   SW1_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap1_4c     RING1   SW1_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap1_4d     RING1   SW1_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xsw1_4       SW1_4   BAND2   VSS     VSS  sky130_fd_pr__nfet_01v8     w=2.72 l=0.15 nf=1 ad=0.7888 as=0.7888 pd=6.02  ps=6.02

Xcap2_1      RING2   SW2_1   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xsw2_1       SW2_1   BAND0   VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.68 l=0.15 nf=1 ad=0.1972 as=0.1972 pd=1.94  ps=1.94
Xcap2_2a     RING2   SW2_2   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap2_2b     RING2   SW2_2   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xsw2_2       SW2_2   BAND1   VSS     VSS  sky130_fd_pr__nfet_01v8     w=1.36 l=0.15 nf=1 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
Xcap2_4a     RING2   SW2_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap2_4b     RING2   SW2_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap2_4c     RING2   SW2_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap2_4d     RING2   SW2_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xsw2_4       SW2_4   BAND2   VSS     VSS  sky130_fd_pr__nfet_01v8     w=2.72 l=0.15 nf=1 ad=0.7888 as=0.7888 pd=6.02  ps=6.02

Xcap3_1      RING3   SW3_1   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xsw3_1       SW3_1   BAND0   VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.68 l=0.15 nf=1 ad=0.1972 as=0.1972 pd=1.94  ps=1.94
Xcap3_2a     RING3   SW3_2   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap3_2b     RING3   SW3_2   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xsw3_2       SW3_2   BAND1   VSS     VSS  sky130_fd_pr__nfet_01v8     w=1.36 l=0.15 nf=1 ad=0.3944 as=0.3944 pd=3.3   ps=3.3
Xcap3_4a     RING3   SW3_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap3_4b     RING3   SW3_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap3_4c     RING3   SW3_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xcap3_4d     RING3   SW3_4   sky130_fd_pr__cap_mim_m3_1      w=1.54 l=1.54
Xsw3_4       SW3_4   BAND2   VSS     VSS  sky130_fd_pr__nfet_01v8     w=2.72 l=0.15 nf=1 ad=0.7888 as=0.7888 pd=6.02  ps=6.02

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* first stage on every ring node, only RING1 drives CK
Xbuf_p1      OUT1    RING1   VDD     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ small ring load
Xbuf_n1      OUT1    RING1   VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74  ps=1.74   $ threshold sets duty
Xbuf_p2      OUT2    RING2   VDD     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbuf_n2      OUT2    RING2   VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74  ps=1.74
Xbuf_p3      OUT3    RING3   VDD     VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xbuf_n3      OUT3    RING3   VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.58 l=0.15 nf=1 ad=0.1682 as=0.1682 pd=1.74  ps=1.74

Xout_p       CK      OUT1    VDD     VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ 30 fF load, 76 ps rise
Xout_n       CK      OUT1    VSS     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
* PBIAS is not used: both starving gates are mirrored from the filtered NBIAS.
Cw_EN        EN      VSS  4f
Cw_ENB       ENB     VSS  4f
Cw_NBIAS     NBIAS   VSS  3.4f
Cw_PBIAS     PBIAS   VSS  2.5f
Cw_RF1       RF1     VSS  1.1f
Cw_RF2       RF2     VSS  1.1f
Cw_RF3       RF3     VSS  1.1f
Cw_RF4       RF4     VSS  1.1f
Cw_NFILT     NFILT   VSS  2f
Cw_VCTRL     VCTRL   VSS  2.8f
Cw_DEGEN     DEGEN   VSS  1.1f
Cw_ISUM      ISUM    VSS  14f
Cw_PFIX      PFIX    VSS  2f
Cw_NFIX      NFIX    VSS  2f
Cw_NFIXS     NFIXS   VSS  1.1f
Cw_NFIXF     NFIXF   VSS  3f
Cw_RX1       RX1     VSS  2.2f
Cw_RX2       RX2     VSS  2.2f
Cw_RX3       RX3     VSS  2.2f
Cw_RX4       RX4     VSS  2.2f
Cw_RX5       RX5     VSS  2.2f
Cw_RX6       RX6     VSS  2.2f
Cw_RX7       RX7     VSS  2.2f
Cw_FS1       FS1     VSS  1.1f
Cw_FS2       FS2     VSS  1.1f
Cw_FS3       FS3     VSS  1.1f
Cw_FS4       FS4     VSS  1.1f
Cw_FS5       FS5     VSS  1.1f
Cw_FS6       FS6     VSS  1.1f
Cw_FS7       FS7     VSS  1.1f
Cw_FS8       FS8     VSS  1.1f
Cw_PGATE     PGATE   VSS  20f
Cw_NGATE     NGATE   VSS  16f

Cw_VP1       VP1     VSS  1.1f
Cw_VP2       VP2     VSS  1.1f
Cw_VP3       VP3     VSS  1.1f
Cw_VN1       VN1     VSS  1.1f
Cw_VN2       VN2     VSS  1.1f
Cw_VN3       VN3     VSS  1.1f
Cw_RING1     RING1   VSS  4.7f
Cw_RING2     RING2   VSS  4.7f
Cw_RING3     RING3   VSS  4.7f

Cw_BAND0     BAND0   VSS  4.4f
Cw_BAND1     BAND1   VSS  4.4f
Cw_BAND2     BAND2   VSS  4.4f
Cw_SW1_1     SW1_1   VSS  1.1f
Cw_SW1_2     SW1_2   VSS  1.4f
Cw_SW1_4     SW1_4   VSS  2f
Cw_SW2_1     SW2_1   VSS  1.1f
Cw_SW2_2     SW2_2   VSS  1.4f
Cw_SW2_4     SW2_4   VSS  2f
Cw_SW3_1     SW3_1   VSS  1.1f
Cw_SW3_2     SW3_2   VSS  1.4f
Cw_SW3_4     SW3_4   VSS  2f

Cw_OUT1      OUT1    VSS  1.7f
Cw_OUT2      OUT2    VSS  1.1f
Cw_OUT3      OUT3    VSS  1.1f
Cw_CK        CK      VSS  1.1f

.ends vco
