# ------------------------------------------------------------------------------
# caylock_ctrl.sdc    timing constraints of the control logic
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set ref_period 20.0
set fb_period  8.0

# REF, 50 MHz from the host
create_clock -name ref -period $ref_period [get_ports ref_clk]

# FB at 125 MHz. The ring's fastest band reaches about 1680 MHz at ff, and
# 1680 MHz over N = 16 is 105 MHz during the band search, so 8 ns leaves 19 %.
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 $outputs
set_max_transition 1.0 [current_design]

# A host on REF launches inputs and captures outputs. 6 ns (30 % of REF)
# covers its clock-to-output or setup time and the wire on each side, and
# the minimum delays are its shortest clock-to-output and its hold time.
set outside [at_mean_arrival ref]
set_input_delay  {*}$outside -max 6.0 $inputs
set_input_delay  {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 6.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# FB to REF is the Gray count into its two-stage synchroniser. Its bits must
# land within one FB period of each other so that the first stage sees at
# most one bit change, and hold has no meaning across unrelated clocks.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]

# REF to FB is the reset release into the FB counter, bounded alike.
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb] $fb_period
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]

# WIDE comes from the width check with no relation to REF, into a two-stage
# synchroniser that takes the metastability. The input delay above keeps its
# wire to the first stage short, and hold has no meaning for it.
set_false_path -hold -from [get_ports wide]
