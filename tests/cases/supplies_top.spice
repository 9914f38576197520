* ------------------------------------------------------------------------------
* supplies_top.spice    small top netlist for the supply split
* ------------------------------------------------------------------------------
.subckt caylock VDD VSS IN
+ OUT
xone   VDD VSS IN MID  alpha
xtwo   vdd VSS MID
+ OUT beta
xfilt  MID VSS          gamma
cw_mid MID VSS 5f
.ends caylock
