* ------------------------------------------------------------------------------
* vforce.spice    buffered ladder tap forced onto the loop filter
* ------------------------------------------------------------------------------
.subckt vforce VDD VSS FORCE FSEL0 FSEL1 FSEL2 NBIAS VCTRL VC1

* ---- control -----------------------------------------------------------------

* enable buffer
XIfn     forceb        FORCE         VSS           VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, one gate load
XIfp     forceb        FORCE         VDD           VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIen     enable        forceb        VSS           VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ drives the release switches
XIep     enable        forceb        VDD           VDD  sky130_fd_pr__pfet_01v8     w=2.5   l=0.15  nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58
XIbn     enableb       enable        VSS           VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIbp     enableb       enable        VDD           VDD  sky130_fd_pr__pfet_01v8     w=2.5   l=0.15  nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58

* select inverters
XIs0n    fsel0b        FSEL0         VSS           VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static select
XIs0p    fsel0b        FSEL0         VDD           VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIs1n    fsel1b        FSEL1         VSS           VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XIs1p    fsel1b        FSEL1         VDD           VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XIs2n    fsel2b        FSEL2         VSS           VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XIs2p    fsel2b        FSEL2         VDD           VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- ladder and tap select ---------------------------------------------------

* ladder switch
XLsw     ladder0       enable        VSS           VSS  sky130_fd_pr__nfet_01v8     w=10    l=0.15  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ 0.5 mV drop at 10 uA

* ladder, 18 units
* Equal units of about 10 kohm keep every tap a fixed fraction of VDD (5, 7, 9, 11 and 13 of 18).
XR1      ladder1       ladder0       VSS                sky130_fd_pr__res_high_po   w=1     l=30    $ 10 uA at 1.8 V
XR2      ladder2       ladder1       VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR3      ladder3       ladder2       VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR4      ladder4       ladder3       VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR5      tap0          ladder4       VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR6      ladder6       tap0          VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR7      tap1          ladder6       VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR8      ladder8       tap1          VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR9      tap2          ladder8       VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR10     ladder10      tap2          VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR11     tap3          ladder10      VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR12     ladder12      tap3          VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR13     tap4          ladder12      VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR14     ladder14      tap4          VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR15     ladder15      ladder14      VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR16     ladder16      ladder15      VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR17     ladder17      ladder16      VSS                sky130_fd_pr__res_high_po   w=1     l=30
XR18     VDD           ladder17      VSS                sky130_fd_pr__res_high_po   w=1     l=30

* tap multiplexer
XM0n     tap0          fsel0b        pick01        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, drives gates only
XM0p     tap0          FSEL0         pick01        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM1n     tap1          FSEL0         pick01        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM1p     tap1          fsel0b        pick01        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM2n     tap2          fsel0b        pick23        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM2p     tap2          FSEL0         pick23        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM3n     tap3          FSEL0         pick23        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM3p     tap3          fsel0b        pick23        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM4n     pick01        fsel1b        pick03        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM4p     pick01        FSEL1         pick03        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM5n     pick23        FSEL1         pick03        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM5p     pick23        fsel1b        pick03        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM6n     pick03        fsel2b        target        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM6p     pick03        FSEL2         target        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM7n     tap4          FSEL2         target        VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XM7p     tap4          fsel2b        target        VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ---- amplifier bias ----------------------------------------------------------

* local bias
XBref    reference     NBIAS         VSS           VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ NBIAS copy, 10 uA
XBsw     local_pbias   enable        reference     VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XBpd     local_pbias   local_pbias   VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt for headroom at 1.71 V
XBnf     local_nbias   local_pbias   VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XBnd     local_nbias   local_nbias   VSS           VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 10 uA, as NBIAS

* cascode bias
XBpcf    pcascode      local_nbias   VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 5 uA
XBpcd    pcascode      pcascode      pcascode_drop VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ cascode density
XBpcr    VDD           pcascode_drop VSS                sky130_fd_pr__res_high_po   w=1     l=200   $ mirror Vds about 0.26 V
XBncf    ncascode      local_pbias   VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA
XBncd    ncascode      ncascode      ncascode_drop VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ cascode density
XBncr    ncascode_drop VSS           VSS                sky130_fd_pr__res_high_po   w=1     l=160   $ mirror Vds about 0.26 V

* release switches
* The pfet side is released one gate delay before the nfet side, because its gates carry more
* capacitance. Released together, the late pull-up leaves about 1 mV on VC1.
XBpoff   local_pbias   enable        VDD           VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XBnoff   local_nbias   enableb       VSS           VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XBpcoff  pcascode      enable        VDD           VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ fast cut of output cascodes
XBncoff  ncascode      enableb       VSS           VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XAploff  pleft         enable        VDD           VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XApsoff  psum          enable        VDD           VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ fast cut of output sources
XAnloff  nleft         enableb       VSS           VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42
XAnsoff  nsum          enableb       VSS           VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* ---- amplifier ---------------------------------------------------------------

* input pairs
XAnt     ntail         local_nbias   VSS           VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 10 uA
XAn1     pleft         VC1           ntail         VSS  sky130_fd_pr__nfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt, up to 1.37 V input
XAn2     psum          target        ntail         VSS  sky130_fd_pr__nfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XApt     ptail         local_pbias   VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 10 uA
XAp1     nleft         VC1           ptail         VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=1     nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58  $ lvt, down to 0.47 V input
XAp2     nsum          target        ptail         VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=1     nf=1  ad=4.64   as=4.64   pd=32.58  ps=32.58

* cascoded mirrors
* Ratioed devices are repeated instances of one finger. The kit's nf changes the drain current
* at equal W/L by several percent, which shows up as an offset of 10 mV or more.
XApl     pleft_mid     pleft         VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ one unit of the output
XAplc    pleft         pcascode      pleft_mid     VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XApf     pflip_mid     pleft         VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XApfc    nsum          pcascode      pflip_mid     VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XAps     psum_mid      psum          VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XApsc    psum          pcascode      psum_mid      VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XAnl     nleft_mid     nleft         VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one unit of the output
XAnlc    nleft         ncascode      nleft_mid     VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XAnf     nflip_mid     nleft         VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XAnfc    psum          ncascode      nflip_mid     VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XAns     nsum_mid      nsum          VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XAnsc    nsum          ncascode      nsum_mid      VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ---- output and bypass -------------------------------------------------------

* output sources, 6x
XOps1    psource       psum          VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 6x unit: 1.9 V/us into the filter at ss
XOps2    psource       psum          VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOps3    psource       psum          VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOps4    psource       psum          VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOps5    psource       psum          VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOps6    psource       psum          VDD           VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOns1    nsource       nsum          VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XOns2    nsource       nsum          VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XOns3    nsource       nsum          VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XOns4    nsource       nsum          VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XOns5    nsource       nsum          VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XOns6    nsource       nsum          VSS           VSS  sky130_fd_pr__nfet_01v8     w=2     l=1     nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* output cascodes
XOpc1    VC1           pcascode      psource       VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ l=1 for gain and leakage
XOpc2    VC1           pcascode      psource       VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOpc3    VC1           pcascode      psource       VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOpc4    VC1           pcascode      psource       VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOpc5    VC1           pcascode      psource       VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOpc6    VC1           pcascode      psource       VDD  sky130_fd_pr__pfet_01v8     w=8     l=1     nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58
XOnc1    VC1           ncascode      nsource       VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XOnc2    VC1           ncascode      nsource       VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XOnc3    VC1           ncascode      nsource       VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XOnc4    VC1           ncascode      nsource       VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XOnc5    VC1           ncascode      nsource       VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XOnc6    VC1           ncascode      nsource       VSS  sky130_fd_pr__nfet_01v8     w=4     l=1     nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* R1 bypass
XPn      VCTRL         enable        VC1           VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ small: little release charge
XPp      VCTRL         enableb       VC1           VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- wire load ---------------------------------------------------------------

Cw_FORCE          FORCE         VSS  3.1f
Cw_FSEL0          FSEL0         VSS  4.3f
Cw_FSEL1          FSEL1         VSS  3.7f
Cw_FSEL2          FSEL2         VSS  3.7f
Cw_NBIAS          NBIAS         VSS  2.8f
Cw_VCTRL          VCTRL         VSS  6.1f
Cw_VC1            VC1           VSS  9.1f
Cw_forceb         forceb        VSS  1.7f
Cw_enable         enable        VSS  3.8f
Cw_enableb        enableb       VSS  2.6f
Cw_fsel0b         fsel0b        VSS  2.3f
Cw_fsel1b         fsel1b        VSS  1.7f
Cw_fsel2b         fsel2b        VSS  1.7f
Cw_ladder0        ladder0       VSS  1.1f
Cw_ladder1        ladder1       VSS  1.1f
Cw_ladder2        ladder2       VSS  1.1f
Cw_ladder3        ladder3       VSS  1.1f
Cw_ladder4        ladder4       VSS  1.1f
Cw_tap0           tap0          VSS  1.7f
Cw_ladder6        ladder6       VSS  1.1f
Cw_tap1           tap1          VSS  1.7f
Cw_ladder8        ladder8       VSS  1.1f
Cw_tap2           tap2          VSS  1.7f
Cw_ladder10       ladder10      VSS  1.1f
Cw_tap3           tap3          VSS  1.7f
Cw_ladder12       ladder12      VSS  1.1f
Cw_tap4           tap4          VSS  1.7f
Cw_ladder14       ladder14      VSS  1.1f
Cw_ladder15       ladder15      VSS  1.1f
Cw_ladder16       ladder16      VSS  1.1f
Cw_ladder17       ladder17      VSS  1.1f
Cw_pick01         pick01        VSS  2.3f
Cw_pick23         pick23        VSS  2.3f
Cw_pick03         pick03        VSS  2.3f
Cw_target         target        VSS  2.3f
Cw_reference      reference     VSS  1.1f
Cw_local_pbias    local_pbias   VSS  2.6f
Cw_local_nbias    local_nbias   VSS  2.3f
Cw_pcascode       pcascode      VSS  3.8f
Cw_pcascode_drop  pcascode_drop VSS  1.1f
Cw_ncascode       ncascode      VSS  3.8f
Cw_ncascode_drop  ncascode_drop VSS  1.1f
Cw_pleft          pleft         VSS  2f
Cw_psum           psum          VSS  3.2f
Cw_nleft          nleft         VSS  2f
Cw_nsum           nsum          VSS  3.2f
Cw_ntail          ntail         VSS  1.4f
Cw_ptail          ptail         VSS  1.4f
Cw_pleft_mid      pleft_mid     VSS  1.1f
Cw_pflip_mid      pflip_mid     VSS  1.1f
Cw_psum_mid       psum_mid      VSS  1.1f
Cw_nleft_mid      nleft_mid     VSS  1.1f
Cw_nflip_mid      nflip_mid     VSS  1.1f
Cw_nsum_mid       nsum_mid      VSS  1.1f
Cw_psource        psource       VSS  4.3f
Cw_nsource        nsource       VSS  4.3f
.ends vforce
