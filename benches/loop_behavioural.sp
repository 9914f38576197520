* caylock loop on behavioural blocks
* ------------------------------------------------------------------------------
* loop_behavioural.sp    development loop on behavioural blocks
* ------------------------------------------------------------------------------
* Plain ngspice, no kit models. The divided oscillator phase is integrated in
* reference cycles, so a 1 F node holds a small number and reltol stays honest.

* loop parameters
.param fref = 50e6    nratio = 20     kvco = 400e6   fpreset = 1e9
.param vpreset = 0.9  icp = 50e-6     r1 = 15k       c1 = 36p      c2 = 1p
.param tstep = 2n

* reference, leading the divided oscillator by tstep
vref ref 0 pulse(0 1.8 {5n - tstep} 50p 50p {0.5/fref - 50p} {1/fref})

* phase-frequency detector
abridge [ref fb] [dref dfb] adc_half
aone one pull_high
azero zero pull_low
aup one dref zero reset up upb dff_fast
adown one dfb zero reset dn dnb dff_fast
areset [up dn] reset and_delay
.model adc_half   adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12)
.model pull_high  d_pullup
.model pull_low   d_pulldown
.model dff_fast   d_dff(clk_delay = 1e-12 set_delay = 1e-12 reset_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12)
.model and_delay  d_and(rise_delay = 200e-12 fall_delay = 1e-12)

* charge pump
abridge_out [up dn] [aup adn] dac_unit
.model dac_unit dac_bridge(out_low = 0 out_high = 1 t_rise = 10e-12 t_fall = 10e-12)
bpump 0 vctrl i = {icp} * (v(aup) - v(adn))

* loop filter
r1 vctrl vc1 {r1}
c1 vc1 0 {c1}
c2 vctrl 0 {c2}

* oscillator and divider as the divided phase, in reference cycles
bphase 0 phase i = ({fpreset} + {kvco} * (v(vctrl) - {vpreset})) / {nratio} - {fref}
cphase phase 0 1
bfb fb 0 v = 0.9 + 0.9 * tanh(20 * sin(2 * pi * ({fref} * time - 0.25 + v(phase))))

.ic v(vctrl) = {vpreset} v(vc1) = {vpreset} v(phase) = 0
.options reltol = 1e-5 method = trap
.tran 5p 1.2u uic

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
.end
