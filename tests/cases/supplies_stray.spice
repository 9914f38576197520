* ------------------------------------------------------------------------------
* supplies_stray.spice    top netlist with a capacitor on VDD
* ------------------------------------------------------------------------------
.subckt caylock VDD VSS IN OUT
xone   VDD VSS IN MID  alpha
xtwo   VDD VSS MID OUT beta
cdec   VDD VSS 1p
.ends caylock
