* ------------------------------------------------------------------------------
* counter_garbled.spice    counter fragment with a cut instance line
* ------------------------------------------------------------------------------
.subckt counter VDD VSS PO MOD
XPI1   PO_N   PO     VDD    VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XNI1   PO_N   PO
Cw_PO  PO     VSS    9f
.ends counter
