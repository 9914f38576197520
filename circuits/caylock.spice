* ------------------------------------------------------------------------------
* caylock.spice    top level of the caylock PLL
* ------------------------------------------------------------------------------
.subckt caylock VDD VSS EN VCO_EN CP_EN REF RSTB FORCE FSEL0 FSEL1 FSEL2
+ BAND0 BAND1 BAND2 ICP0 ICP1 ICP2 ICP3 S0 S1 S2 VCTRL VC1 CK FB PAD WIDE

* bias and force path
xbias   VDD VSS EN NBIAS PBIAS NPUMP                                  bias
xvforce VDD VSS FORCE FSEL0 FSEL1 FSEL2 NBIAS VCTRL VC1               vforce

* detector, width check, pump and filter
xpfd    VDD VSS REF FB UP UPB DN DNB ACT                              pfd
xpwchk  VDD VSS EN ACT WIDE                                           pwchk
xcp     VDD VSS CP_EN UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 NBIAS PBIAS NPUMP VCTRL cp
xlpf    VCTRL VC1 VSS                                                 lpf

* oscillator, divider and pad driver
xvco    VDD VSS VCO_EN VCTRL BAND0 BAND1 BAND2 NBIAS PBIAS CK          vco
xpresc  VDD VSS CK MOD PO                                             presc45
xcount  VDD VSS PO RSTB S0 S1 S2 MOD FB                               pscnt
xbuf    VDD VSS CK PAD                                                buf

* wire loads between blocks
* Bias lines and VCTRL run across the macro, about 300 um each at 0.1 fF/um.
cw_nbias  NBIAS  VSS 30f
cw_pbias  PBIAS  VSS 30f
cw_npump  NPUMP  VSS 15f
cw_vctrl  VCTRL  VSS 30f
cw_vc1    VC1    VSS 10f
cw_up     UP     VSS 3f
cw_upb    UPB    VSS 3f
cw_dn     DN     VSS 3f
cw_dnb    DNB    VSS 3f
cw_act    ACT    VSS 3f
cw_wide   WIDE   VSS 5f
cw_ck     CK     VSS 8f
cw_mod    MOD    VSS 3f
cw_po     PO     VSS 3f
cw_fb     FB     VSS 5f
.ends caylock
