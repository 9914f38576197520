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
.param c2_side = 15.6

* R1, 15 kohm
XR1a VCTRL R1A VSS sky130_fd_pr__res_high_po w=1 l={seg_l}  $ 3.76 kohm each at tt
XR1b R1A   R1B VSS sky130_fd_pr__res_high_po w=1 l={seg_l}
XR1c R1B   R1C VSS sky130_fd_pr__res_high_po w=1 l={seg_l}
XR1d R1C   VC1 VSS sky130_fd_pr__res_high_po w=1 l={seg_l}

* C1, 54 pF in thirty plates of the largest allowed size
* R1*C1 puts the zero near 200 kHz, which keeps the undershoot after the 2 ns step
* near 150 ps and leaves room for the pump's static phase error inside 250 ps.
XC1_1  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_2  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_3  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_4  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_5  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_6  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_7  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_8  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_9  VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_10 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_11 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_12 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_13 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_14 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_15 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_16 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_17 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_18 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_19 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_20 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_21 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_22 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_23 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_24 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_25 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_26 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_27 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_28 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_29 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1_30 VC1 VSS sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}

* C2, 0.5 pF
* The pump, the ring and wires add about 0.15 pF on VCTRL. A larger C2 moves the
* filter's pole down towards the crossover and costs phase margin at ss.
XC2   VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}  $ C1/C2 = 108

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
Cw_VCTRL VCTRL VSS 5f
Cw_VC1   VC1   VSS 7f
Cw_R1A   R1A   VSS 1f
Cw_R1B   R1B   VSS 1f
Cw_R1C   R1C   VSS 1f

.ends lpf
