* ------------------------------------------------------------------------------
* lpf.spice    second-order passive loop filter
* ------------------------------------------------------------------------------
.subckt lpf VCTRL VC1 VSS

* ------------------------------------------------------------------------------
* Loop filter values
* ------------------------------------------------------------------------------
* R1 is four segments of w=1 l=seg_l. Rrep in bias.spice is sixteen of the same
* segment, so a new seg_l must be copied there or Icp*R1 stops tracking VDD.
.param seg_l   = 10.4
.param c1_side = 30
.param c2_side = 22

* R1, 15 kohm
XR1a VCTRL R1A VSS sky130_fd_pr__res_high_po w=1 l={seg_l}  $ 3.76 kohm each at tt
XR1b R1A   R1B VSS sky130_fd_pr__res_high_po w=1 l={seg_l}
XR1c R1B   R1C VSS sky130_fd_pr__res_high_po w=1 l={seg_l}
XR1d R1C   VC1 VSS sky130_fd_pr__res_high_po w=1 l={seg_l}

* C1, 36 pF in twenty plates of the largest allowed size
* R1*C1 puts the zero near 300 kHz, so the step overshoot stays inside 250 ps.
XC1a  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1b  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1c  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1d  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1e  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1f  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1g  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1h  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1i  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1j  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1k  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1l  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1m  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1n  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1o  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1p  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1q  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1r  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1s  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1t  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}

* C2, 1 pF
XC2   VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}  $ C1/C2 = 36

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_VCTRL VCTRL VSS 5f
Cw_VC1   VC1   VSS 5f
Cw_R1A   R1A   VSS 1f
Cw_R1B   R1B   VSS 1f
Cw_R1C   R1C   VSS 1f

.ends lpf
