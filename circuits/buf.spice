* ------------------------------------------------------------------------------
* buf.spice    tapered clock driver for the 0.5 pF pad
* ------------------------------------------------------------------------------
.subckt buf VDD VSS IN OUT

* stage 1
XN1   stage1  IN      VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ input about 5 fF
XP1   stage1  IN      VDD  VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* stage 2
XN2   stage2  stage1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15  nf=2  ad=0.362  as=0.725  pd=3.08   ps=6.16   $ taper about 3
XP2   stage2  stage1  VDD  VDD  sky130_fd_pr__pfet_01v8 w=6     l=0.15  nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16

* stage 3
XN3   stage3  stage2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=8     l=0.15  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.74
XP3   stage3  stage2  VDD  VDD  sky130_fd_pr__pfet_01v8 w=18    l=0.15  nf=6  ad=2.61   as=3.48   pd=19.74  ps=26.32

* pad driver
XN4   OUT     stage3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=24    l=0.15  nf=8  ad=3.48   as=4.35   pd=26.32  ps=32.9   $ pad edges near 110 ps at tt
XP4   OUT     stage3  VDD  VDD  sky130_fd_pr__pfet_01v8 w=56    l=0.15  nf=16 ad=8.12   as=9.135  pd=60.64  ps=68.22  $ p/n 2.3, duty within 1 %

* ---- wire load ---------------------------------------------------------------

Cw_IN      IN      VSS  2.1f
Cw_stage1  stage1  VSS  1.7f
Cw_stage2  stage2  VSS  1.7f
Cw_stage3  stage3  VSS  2.7f
Cw_OUT     OUT     VSS  10f
.ends buf
