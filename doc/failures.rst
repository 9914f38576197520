======================
caylock design failures
======================

Each failure met while the loop, its logic and its model were built is kept here with its cause and its
fix.

1. Oscillator
=============

1.1 Standard pfet diode without headroom
   The starving pfet diode sat at 0.4 to 0.7 V, because pfet_01v8 has a threshold near 1 V at
   lengths of 0.3 µm and more, so the V-to-I device ran in triode. The diode, its copy and the
   starving pfets are now pfet_01v8_lvt at l = 0.5 µm, which puts the gate at 1.07 V at tt.

1.2 Low and flat tuning gain
   The first ring gave 0.27 of its frequency per volt and no tuning below 0.65 V. The ring was
   barely starved and the standard-threshold V-to-I device was off at low VCTRL. An lvt V-to-I
   device with 75 kΩ of source degeneration, a fixed part cut to 10 µA and a mirror ratio of 22
   fixed both.

1.3 800 MHz out of reach at ff
   BAND 7 ran at 813 to 825 MHz at 0.5 V because the band bank spanned only 1.7:1. A larger unit
   capacitor and a lower ring current widened the bank.

1.4 Slow bias precharge at ss
   A minimum standard-threshold gate across the 440 kΩ filter resistor left the filtered gate
   1.6 mV short after 1 µs, and the ring started 0.62 % slow. An lvt transmission gate now shorts
   the resistor, and the start-up error is −0.20 %.

1.5 Output duty cycle of 47 %
   The first output stage's threshold was off centre. Its nfet was widened from 0.5 to 0.58 µm.

1.6 Sweep measured the ring before it settled
   The first vco bench measured each point from 8 to 28 ns after the ring was enabled, but the ring
   takes about 40 ns to reach its frequency, so the loop's preset came out 9 % fast. The bench now
   starts the ring once and steps VCTRL and BAND through all points in one transient, measuring
   each point after a 5 ns settling time.

1.7 Slowest band too fast when hot at low supply
   At ff_hot the slowest band ran at 785 MHz at 0.5 V, 15 MHz inside the range limit. The band
   bank's unit capacitor grew from 1.45 to 1.54 µm square, with its switches scaled, which brings
   it to 743 MHz while ss keeps 1115 MHz at the top and a worst band overlap of 41 %.

1.8 Ring frequency still creeping when the loop deck starts
   The loop deck starts the bias and the ring together to keep the run short, so at ss the
   off band switches' floating nodes and the bias filter are still settling during the step. A
   standalone ring at ss, 0.9 V, with VCO_EN 1 µs after EN, rose 0.16 % over 3.6 µs in band 0 and
   fell 0.11 % in band 7. The transistor loop tracks the ramp, so its tail at ss sits about 65 ps
   below the model's. The sequencer's 4 µs BIAS wait removes the bias part on the chip. The
   switch nodes are not held, and this stays a known difference between deck and model.

1.9 Control chain noise three times the jitter budget
   In .noise at tt, band 2, the control chain referred to VCTRL read 1.80, 0.49 and 0.30 µV/√Hz at
   0.1, 1 and 10 MHz, about 27 ps rms through the tt loop against 12 ps for the whole PLL. Xfixed,
   an undegenerated copy of the bias diode behind the bias filter, gave three quarters of it and the
   two mirror diodes most of the rest. The first redesign filtered the fixed current on its own
   branch and let it reach ISUM only through four degenerated sinks, with four times the control
   current at a mirror ratio of 5.5. The chain fell to 0.17 µV/√Hz at 1 MHz, about 10 ps, now set
   by the diodes, and the slowest band rose to 806 MHz at ff, 1.89 V and 125 °C, above its 800 MHz
   limit. The sinks now carry 33/30 of the diode unit's resistance.

1.10 Fixed filter kicked when the ring starts
   While EN was low ISUM fell to 0 V and the fixed sinks sat in triode. When EN rose their channel
   charge lifted the filtered gate NFIXF by 70 mV, which then decayed with the filter's time
   constant of several microseconds, so the ring started fast and crept. It also made the chain
   bench's ring transient read a Kvco 30 % below the small-signal one. ISUM is now pulled to VDD
   while EN is low, so the sinks stay in saturation, and the two gains agree within 3 %.

1.11 Longer diodes at the width ratio of shorter copies
   The diodes were first drawn at l = 2 µm with the width ratio of the l = 0.5 µm starving devices.
   At the same W/L the longer devices run at another gate voltage, so the ring fell from 1016 to
   925 MHz at 0.9 V and its Kvco by 20 %. The diode widths are now set for the gate voltage of the
   l = 0.5 µm size at the diode current.

1.12 Control chain share still above 3 ps
   The second redesign runs sixteen times the former control current at a mirror ratio of 1.4,
   with the pfet diode and its copy at l = 1 µm, the nfet diode at l = 2 µm and the fixed filter at
   45 kHz. The chain reads 560, 65.6 and 51.5 nV/√Hz at 0.1, 1 and 10 MHz at tt, about 5.8 ps
   through the tt loop, against the 49 nV/√Hz at 1 MHz that its 3 ps share allows. Most of what
   remains is the thermal noise of the PGATE and NGATE diodes. They run near weak inversion, so
   their noise falls only with more current, and a larger overdrive would take the headroom that
   the V-to-I stage needs at VCTRL = 1.3 V. The third design doubles the control current again,
   to a mirror ratio of 0.7 with the diodes, the V-to-I stage and the sinks twice as wide, and moves
   the fixed filter's corner to 7.5 kHz with 2.1 MΩ and two stacked 5 pF plates.

1.13 Slowest band too fast at ff, 1.89 V and 125 °C
   Every DC current at the operating point stayed as in the second design, but the running ring
   came out about 2 % faster, and the slowest band reached 802 MHz at ff, 1.89 V and 125 °C.
   Longer sink resistors (36/30 of the unit's) first brought it to 775.6 MHz. The speed-up was the
   kick of 1.15, which held the fixed current high for the whole run, and once the kick was gone
   the longer resistors left the band at 728 MHz with Kvco 17 % above the second design's. The
   sinks are back at 33/30.

1.14 Gate weights lost in the slot noise
   The chain bench weighs the two starving gates by the ring's frequency shift when 1 µA is drawn
   from each. On the 0.4 mA diodes that moves a gate by 0.4 mV, and the weights came out so far
   apart that the small-signal gain read 421 MHz/V against the ring's 369 MHz/V. The bench now
   draws 4 µA, and the two gains agree within 4 %.

1.15 Sinks in triode again while the ring was off
   With twice the control current the 2 µm pull-up held ISUM at only 0.36 V while EN was low, so
   the fixed sinks fell into triode as in 1.10. The model bench's lag deck then read 1.09 ns for the
   rising step and 1.64 ns for the falling one at ff_hot, outside the 30 % within which the two must
   agree. The pull-up is now 4 µm wide and holds ISUM at 1.37 V, and the lag reads 1.30 ns at
   ff_hot and 1.35 ns at ss.

1.16 Fixed filter short of its value at release
   The 10 µA bias copy charged the fixed filter and the sinks' gates too slowly while EN was low,
   so at ss NFIXF was still 56 mV short when VCO_EN rose after the 4 µs BIAS wait. The model
   bench read a release step of −3.45 % at ss, against −0.06 % for the second design, and the
   7.5 kHz filter would take tens of microseconds to recover it. The bias copy, its mirror and the
   diode now run at 40 µA, NFIXF is within 1 mV of its value at 4 µs, and the release step at ss
   is −0.03 %.

1.17 Tuning sweeps read a ring that was still creeping
   Every ring transient started with VCO_EN rising after the operating point, while the ring node
   that sits high with the ring held had left the floating plates of its off band capacitors near
   0 V. Once the ring ran, those plates pumped up through the switch junctions for several
   microseconds, and the ring crept faster by about 0.5 % in all, most of it after the 0.72 µs hold
   that the model's sweep allowed. The vco bench, which had no hold, read its early bands up to
   0.9 % slow. Every ring deck now starts from an operating point with VCO_EN high and the three
   ring nodes held low, where each plate already sits at its settled level (1.8 had left the same
   drift in the loop deck as a known difference), and the ring drifts by
   0.002 % over 400 ns at ss. The tables read 0.4 to 0.9 % faster, the model at ss picks band 1
   instead of 2 at N = 16, and the first point needs no hold. The loop deck takes the same start,
   or its ring drifts 225 ps out of phase from the preset that the sweeps give.

2. Divider
==========

2.1 Miscount after reset
   At ss and 3.0 GHz the first FB period after reset counted 19 instead of 18, because the reset
   release reached the counters after a PO edge. The release is retimed by two flip-flops on the
   falling edge of PO.

2.2 Dip on an n-latch output
   An n-latch output that stays high dips at each rising CK edge, by 0.6 V on QB at ss. PO is taken
   from QB_N through an inverter and the n-dynamic stages are wider, so the dip never reaches PO.

2.3 MOD setup depends on its direction
   A falling MOD needs about 140 ps of setup, because flip-flop C pulls up through series pfets; a
   rising MOD needs about 30 ps. MOD leaves pscnt about 470 ps after the CK edge at ss and 1.3 GHz,
   which leaves 1070 ps of slack.

2.4 Late MOD in a development testbench
   A behavioural flip-flop that drove MOD in a development testbench added the simulator's default
   1 ns bridge delay, so MOD landed after the sampling edge. The bridge delays were set to 1 ps.

2.5 MOD edges too sharp in the presc45 bench
   The presc45 bench drives MOD through a copy of pscnt's output inverter. With a 100 ps ramp on
   the inverter's input, MOD's 10 to 90 % edges were 61 and 41 ps at tt against 75 and 52 ps in the
   presc bench, where pscnt drives it. The ramp is now 150 ps, which gives 70 and 51 ps.

3. Force path and pad driver
============================

3.1 Net name clash
   An internal net named nbias was the same net as the port NBIAS, because ngspice ignores case,
   so the local bias would have been shorted to the bias line. The internal nets were renamed.

3.2 Two-stage amplifier in vforce
   A Miller amplifier with a class-A output slewed too slowly into 20 pF: VC1 undershot by 0.3 V
   and settled in 1.57 µs at ss. Its output gate pulled VC1 to ground when FORCE rose, and the
   Miller capacitor would have coupled 125 mV onto VC1 at release. A single-stage OTA compensated
   by the loop filter's capacitance replaced it.

3.3 Mirror ratio changed by fingers
   Output mirrors drawn with nf = 2 or 4 against single-finger diodes gave ratios of 4.3 to 4.5
   instead of 4, and an offset of 13 to 28 mV. Repeated single-finger devices with cascodes bring
   the offset to about 0.3 mV.

3.4 Cascode headroom in vforce
   Too little bias drop put the output sources in triode at ff and 125 °C (2.2 mV error), and too
   much starved the nfet cascode at ss on the lowest tap (0.9 mV). The bias resistors were resized.

3.5 Release order in vforce
   The pull-up side stopped 0.6 ns after the pull-down side and left 1.4 to 1.65 mV on VC1. The pfet
   side is now released one gate earlier, and the step is 0.35 to 0.8 mV.

3.6 Overshoot into the middle tap when slow and cold
   At ss, −40 °C and 1.71 V the force amplifier slews at 0.84 V/µs, and a step into the 0.9 V tap
   overshoots by 7.6 mV from 0.5 V and by 2.0 mV from 1.1 V, leaving 1.14 mV after 64 REF cycles
   against the 1 mV that the force path is designed for (0.12 mV or less at every other corner and
   crossing). That error moves a trim count by about 0.06 %, well inside its quantisation, so the
   amplifier was first left as it was. The larger output of 3.8 brings the case within 1 mV.

3.7 Pump wake beside the release
   The first vforce bench enabled the pump 16 REF cycles before the release, as the sequencer does,
   with UP and DN idle at code 15. In that run at tt (schematic) the waking pump moved the forced
   VCTRL by 1.07 mV while VC1 stayed within 0.1 mV, and VCTRL swung by up to 5.5 mV in the 5 cycles
   after the release, so the release step measured the pump and not the force path. The vforce bench
   now keeps the pump disabled, and the pump's wake stays with the model (5.2).

3.8 Slow step into the lowest tap at ss
   In the vforce bench at ss (schematic), the step from the 1.3 V tap into the 0.5 V tap settled
   within 1 mV in 65.3 REF cycles and left 1.18 mV when the sequencer would count. The amplifier
   slewed at 1.3 V/µs, because four output units were sized for the 36 pF of the first filter and
   C1 had since grown to 54 pF, and the last 30 mV decayed with a time constant of 8.1 cycles. The
   output now has six units. The same bench then gives 43.0 cycles and 0.019 mV at ss, and at most
   35.7 cycles at the other corners, with the release step at 0.37 mV (ss) to 0.51 mV (ff_hot).
   At ss, −40 °C and 1.71 V (``signoff sim signoff/caylock.toml vforce --corner ss --at
   temp=-40``) the step from 0.5 V into 1.3 V had left 23.4 mV after 64 cycles; with six units the
   worst step there settles in 61.9 cycles and leaves 0.73 mV.

3.9 Force current read on a step that starts below the input range
   With six output units (3.8) the model and loop benches stopped at ff and ff_hot, because the
   slope of the forced step from 0.3 V to the 1.3 V tap differed by 16 to 18 % between 10 to 35 %
   and 35 to 60 % of the step (CI run of the six-unit amplifier). The step starts below the
   amplifier's input range, and its first fifth runs up to 1.6 times faster than the current
   limit. The slope is now read from 30 to 60 % of the step, where it is flat within 3 % at every
   corner.

4. Bias, detector and pump
==========================

4.1 Bias current with EN low
   With EN low the bias cell drew 20 µA, because the OTA's input pair had its bodies tied to its
   tail and the clamped gate node forward-biased a drain junction. The bodies now go to VDD.

4.2 Model fault in a long start-up device
   A start-up pull-up pfet of w = 0.42 µm and l = 20 µm stopped the ss run with a BSIM4 fatal error
   (negative Pclm). It is now 10 µm long.

4.3 Start-up kick left on at ss, −40 °C
   At ss, −40 °C and 1.85 to 1.89 V the start-up kick stayed partly on and raised the bias current
   by 7 %, because the sense pull-down was too weak. It was widened from 1 to 4 µm.

4.4 Pump up/down mismatch
   With 1 µm current sources the up/down mismatch ran from −2 to −9 % over 0.4 to 1.4 V. The
   arrays are now 2 µm long, and the sink diode was resized to centre the match.

4.5 Drop across the steering switches
   Standard pfet switches dropped 0.22 V at 40 µA. They are now lvt devices.

4.6 Static phase error from the dummy node
   The static phase error was 55 to 90 ps, because the dummy node sat 5 to 25 mV off VCTRL and the
   source and sink nodes shared that offset into VCTRL at every edge. A symmetric folded buffer with
   20 µA tails brought it to 15 to 38 ps.

4.7 Dummy buffer ringing
   With 1 pF on the dummy node the buffer overshot 20 to 34 % on a step. The node now carries 2 pF.

4.8 Lost frequency detection
   The detector's second stage precharged while REF was low, so UP ended on REF's falling edge, and
   an FB at 40 MHz produced DN pulses. The precharge was removed and a weak keeper added.

4.9 Reset pulse too long
   With wire loads the reset pulse grew to 355 to 485 ps. Two delay inverters were removed and the
   reset path was upsized, which gives 160 to 280 ps over the corners.

4.10 UP/UPB skew
   Asymmetric final drivers gave 25 to 53 ps of skew between UP and UPB. Symmetric drivers with a
   cross-coupled pair bring it under 15 ps at tt, ss and ff.

4.11 Pump code out of the trim's range
   With 5 µA units and K0 = 3072 the trim asked for codes up to 20.5 at ff_hot, and ss clamped at
   15 for N = 17 to 20. Kvco tracks frequency within a corner but falls about three times from cold
   to hot. A unit of 8 µA with K0 = 1920 held the four corners, but ss devices with low res and cap
   still asked for 16.5, because a lower resistance raises the ring's fixed current more than its
   control current. The unit is now 10 µA (arrays, references, switches and dummy buffer scaled at
   equal current density) with K0 = 1536, and every code asked at every corner and crossing lies
   within 3 to 13. A ring whose gain depends less on temperature was the other way, and was not
   taken because the code map needed no change of topology.

4.12 Static phase error after widening the switches
   Switches widened for the larger current raised the static phase error at ss to −53 to −58 ps at
   0.5 to 0.7 V, because the source switch runs near saturation at low VCTRL and conducts for less
   than its gate pulse. Sink switches 0.3 µm long shorten the sink pulse to match. At 0.4 µm the
   error on the undershoot side reached +47 ps. Every lock point now lies within 23 ps.

4.13 Dummy offset with the larger pump
   The idle up/down difference that flows into the dummy node grows with the unit, and with only the
   arrays scaled DUM sat up to 25.6 mV off VCTRL at code 15 and 0.4 V. The buffer was scaled with
   the arrays (50 µA tails, 5 pF), which brings it back to 16.8 mV at tt.

4.14 Dummy node at the rail
   At ff_hot with VCTRL held at VDD and code 15 the dummy buffer can't follow, DUM falls to 0.36 V
   and the off lvt dummy switch leaks 1.7 µA from CSP. This lies outside the pump's compliance
   (0.4 to 1.4 V), and the model takes such a current as zero.

4.15 Supply meter ringing in the bias bench
   The first bias bench ran with trap, and in its run at tt (schematic), after EN fell, the cell's
   supply meter read 0.72 µA flowing back into VDD for microseconds, with 0.14 µA in the PBIAS
   probe, while the operating point with EN low gave 0.12 nA. Gear gives 1.6 nA 1 µs after EN falls
   at tt, which agrees with the operating point. Nothing in the bias bench oscillates, so it runs
   with gear.

4.16 Hold source straight on the filter
   The first pump bench (at tt, on the schematic) held VCTRL with a source straight on the filter.
   The trapezoidal rule rang its current from step to step at ±25 to 41 µA for the whole cycle, so a
   cycle's charge depended on where its window ended, by up to 0.4 fC. VCTRL and VC1 are now held
   through 100 Ω.

4.17 Pump charge carried into the next cycle
   In the pump bench at tt, the held nodes take a tail of a few nA for 10 to 20 ns after each pulse,
   so a cycle's charge moved by about 2 ps of pump current with the offset of the cycle before. The
   bench runs three cycles at each offset, takes the mean of the last two, and fails when they
   differ by more than 2 ps.

   With the time step of 4.18, the second cycle at an offset repeats the first within 0.9 ps, and
   a third moves the crossing by less than 0.2 ps (pump bench at tt with its ten samples, and at ss
   and ff, on the schematic). The bench now runs two cycles at each offset and judges them by the
   same 2 ps.

4.18 Time step of the charge runs
   A fixed 20 ps step spent a thousand points on each idle cycle, and a 50 ps step bent the charge
   line by 5 %. The step is now left to the truncation error (trtol = 1, at most 100 ps), which
   reads within 2 ps of a fixed 10 ps step in a quarter of the time. At ss its charge still wandered
   by 2 ps from one cycle to the next in the spur bench's held run, until reltol was tightened to
   1e-4. These figures come from the pump bench at tt and the spur bench at ss, on the schematic.

4.19 Held offset leaves the free node drifting
   In the spur bench at ff_hot (schematic), N = 20, the offset of zero net charge from the held run
   left the free VCTRL drifting by 13.9 µV a cycle, about 6.5 ps of pump current at code 11. Running
   the ring in the held run moved the crossing by 0.1 ps, and leaving the dummy node to its
   operating point changed nothing, so the cause was not found. The spur bench now takes the offset
   of no drift from two free runs 10 ps apart.

4.20 Ring running in the spur bench's free runs
   In the spur bench at ff (CI run with the drawn prescaler and the six-unit force amplifier), a
   cycle's drift on the free VCTRL moved by 3 to 5 µV from one cycle to the next after ten steady
   cycles, so the settling check failed with 10 and with 14 cycles. The ring ran free against a
   REF that it was not locked to, so its phase at the pump pulse moved from cycle to cycle. The
   ring is now stopped in the free runs as in the held run, and the node then repeats from the
   fifth of the ten cycles (spur bench at ff, N = 16 and 20). It repeats from the sixth at tt and
   ff_hot and from the seventh at ss, so the free runs now last nine cycles.

4.21 Threshold off centre after the first delay line
   The first delay line of pwchk, five stages each loaded by a 1 µm² gate, put the smallest
   REF-to-FB offset that gives WIDE at 0.43 ns at ff against the 0.4 ns floor, 0.54 ns at tt and
   0.68 ns at ss (width deck on the schematic, REF leading). The gate loads grew to 1.5 µm² and then,
   after 4.22, to 1.7 µm². The thresholds are now 0.545 ns at ff, 125 °C and 1.89 V, 0.725 ns at tt
   and 1.045 ns at ss, −40 °C and 1.71 V, about the same margin in ratio to either limit.

4.22 Runt ACT pulse from a minimum NAND
   ACT was at first the minimum NAND of UI and NI, driving the port's wire, the bench's wire and
   pwchk's inputs, about 14 fF. In the width deck at ss, −40 °C and 1.71 V (schematic), ACT for
   REF and FB in step peaked at 0.96 V, so pwchk's latch was never set and WIDE stayed high after
   every narrow pulse, which the toggle check caught. The NAND stays minimum on UI and NI and now
   drives two inverters, the second of which drives the ACT wire.

4.23 Static phase error read on one line through a kink
   The pump bench took the static phase error from one straight line through the net charge at
   FB offsets of −100, 0 and +100 ps, and failed a run whose points lay more than 5 % of the span
   off that line. The charge follows the sink's current while FB leads and the source's while it
   lags, so the curve bends at zero offset by the pump's up/down difference. At ff, 1.3 V, the
   source's 38 µA against the sink's 53 µA put the middle point 4.6 % off the line in the CI run at
   7b3c030, and 5.3 % once the width check's devices changed the mismatch draws, so every ff
   sample from 1 to 5 gave no value in the CI run at 0eeed6c. The crossing is now interpolated on
   the segment that holds it, every segment must rise, and the two slopes may differ by no more
   than 2 to 1. On that run's tables the worst sample reads 70.6 ps at tt, 79.7 ps at ss and
   62.6 ps at ff, and the line fit had read the systematic error up to 9.5 ps low.

5. Loop
=======

5.1 Detector asserted at the operating point
   The detector has three stable DC states, and the loop deck's operating point came up with UP
   asserted. The loop bench sets the detector's two state nodes idle for the operating point, starts
   REF in phase with FB, and fails unless the phase error before the step is within 100 ps.

5.2 Pump slow to respond after enable
   The pump did nothing for about 8 REF cycles after CP_EN rose, because enabling it connects the
   large array gates to the reference diodes, which recharge with a time constant near 80 ns. The
   loop bench enables the pump from the start. The sequencer allows 16 REF cycles (320 ns)
   between enabling the pump and releasing the force. The pump of 10 µA units wakes to 90 % in 40
   to 77 ns at code 1 but 400 to 710 ns at code 15, because the larger arrays' gates slew from the
   rail on the reference current, so at the higher codes the loop starts to acquire with a pump
   that is still waking. The model carries the measured wake of each code, and its cold start
   includes it.

5.3 Lock count at the limit
   With C1 = 20 pF and code 8 the first transistor loop locked in 39 REF cycles at tt, because the
   zero at 530 kHz let the step undershoot past −250 ps for many cycles. C1 is now 36 pF and the trim
   constant sets ICP·R1·Kvco/N to 2π·2.3 MHz, and the loop locks in 15 to 16 cycles at tt, ss and ff.

5.4 Undershoot leaves no room for static phase error
   After the 2 ns step the loop undershot by 200 to 240 ps at ss and ff_hot, so a static phase
   error of 30 to 50 ps on that side would have pushed lock past 40 cycles. C1 is now 54 pF, which
   brings the undershoot to about 140 to 170 ps, and the pump's systematic static phase error has a
   target of 30 ps at every lock point.

5.5 Phase margin less the ring's lag
   The model's phase margin counted the sampling delay but not the ring's control lag of 5.6 to
   8 ns, which the model bench measures. With the lag, ss at N = 20 had 52° with C2 = 1 pF, and
   the pump, the ring and the wires add about 0.15 pF more on VCTRL. C2 is now 0.5 pF, which moves
   the filter's pole away from the crossover, and the lowest margin with the lag is 58.9° at ss.

6. Logic
========

6.1 Trim constant left at the old map
   The logic's trim constant first held 393 counts (K0 = 3072), which the model bench showed as a
   loop at 3.3 to 3.5 MHz with 50 to 53° of margin. It follows the pump's map, now 197 counts.

6.2 Difference of 15 measured as 14
   A logic-bench case that set the plant's gain for a trim difference of 15 counts got 14, because
   every count carries ±1. The trim cases retrim with a corrected gain until they get exactly the
   difference asked, four trims at most.

6.3 Closed-loop slip won back
   A slip made by dropping three FB edges with the loop closed was never flagged, because the pump's
   kick while the edges are missing wins them back, so the running sum never leaves ±2. The case is
   kept as a listed miss, and a second case drops the edges with the pump held off.

6.4 Icarus limits
   Icarus 13 returned 1 from $isunknown on a concatenation of known values, stopped on a case
   statement over strings, crashed on dynamic arrays as task outputs, and has no unpacked structs.
   The testbenches gather the outputs on one net, use if chains and plain arrays.

6.5 Sixteen-window run blocked by a count of ±1 in lock
   With the first run grown to 16 windows, the logic-bench case pull_in (three FB edges dropped late
   in the first ACQUIRE window, two won back by the loop) ended in CAL_FAIL with reason 2. The loop
   was locked, but its FB edges met the REF samples, so counts read 63 and 65 in turn, and the sum
   left at −1 by the net slip touched −2 every few windows. Outside LOCKED a window outside ±1 now
   restarts the sum, and the case locks at window 17.

6.6 Written N not applied at a cold start
   When the FB wait was first placed after VCO_ON, the cold start reached it without the step that
   applies the written N, so lock_n16 and lock_n18 locked at N = 20. VCO_ON now enters the FB wait
   through the same step as every other entry.

6.7 FB wait retries counted as one
   The first fb_stop_60us and fb_gone counted one FB wait where the sequencer had made three and
   four, because a retry enters FB_WAIT from FB_WAIT and the bench counted changes of state. Every
   entry opens the wait with one cycle of the monitor stopped, and the bench counts those cycles.

6.8 Cold start over its stretch row
   The first lock now needs 16 windows within ±1 instead of three, which adds 13 windows (16.6 µs)
   to ACQUIRE, and the FB wait adds one 16-cycle window. BIAS was cut from 4 to 3 µs and the
   settling wait from 64 to 52 cycles, each with a stated margin over its bench figure, and the
   pump lead grew from 16 to 48 cycles. The model bench at tt gives 46.85 µs at every N against
   the 40 µs stretch row (31.89 µs before). No fix is made within the frequency count, because any
   run that rejects an open loop 0.3 % off needs about 1000 REF cycles. A width check of UP and DN
   would need a port on pfd, a cell and its bench.

6.9 Settling wait shorter than a cold force step
   The settling wait of 52 cycles in 6.8 was set against the worst force step at the four corners
   (43.1 cycles at ss). At ss, −40 °C and 1.71 V the worst step settles within 1 mV in 61.9 cycles
   (3.8), so a count there would start while the force still sat above 1 mV off, and the vforce
   bench at the ss corner already read 0.19 mV at the count start against 0.02 mV with 64 cycles.
   The wait is back at 64 cycles, BIAS stays at 3 µs, and the force rows and the vforce bench follow
   the sequence: the first count at 295 cycles and CLOSE of 112 cycles. The model bench then gives
   a cold start of 48.53 µs at tt and 51.17 µs at ss, still over the 40 µs stretch row.

6.10 Window-count fault hidden by the width check
   Once the width check flagged a loss after two windows not phase-good, offset_1pct and
   offset_3pct flagged their loss through WIDE in two windows, and with the deliberate fault of
   the window count (each count judged on its own) offset_1pct still passed. No other case rests on
   the running sum after lock. The case offset_narrow holds WIDE low from a 1 % offset, so the sum
   alone must flag the loss, and with the fault it takes 11 windows against the 7 allowed.

6.11 Closed-loop slip caught by the width check
   The three-cycle slip of 6.3 drives WIDE high for 50 REF cycles while the loop wins the edges
   back. At the place where the case drops them, those cycles span two windows, so the slip is a
   loss and the case leaves the list of misses. A slip whose recovery fits within one window would
   still not be flagged, since neither the sum nor the width test sees it.

6.12 Cold start over its stretch row, third attempt
   After 6.8 and 6.9 the first lock takes three windows within ±1 that are also phase-good, a
   test of the detector's pulse width by the pwchk cell, in place of the run of sixteen. In the tt
   model the first phase-good window is the third of ACQUIRE and lock comes at the fifth. The model
   bench at 802b7a5, with the threshold that it measures (0.918 ns at tt, 1.246 ns at ss), gives a
   cold start of 33.17 µs at every N at tt and 33.17 to 35.81 µs at ss, within the 40 µs row
   (48.53 and 51.17 µs before).

7. Model
========

7.1 Tuning points read too early
   A sweep that measured each tuning point 12 ns after the step read up to 0.7 % off, because the
   ring's frequency trails VCTRL. The model's sweep settles 25 ns at a 14 ps step.

7.2 Model faster than the ring
   The first model led the transistor loop by up to 170 ps in the first cycles after the step,
   because the ring's frequency trails VCTRL by 5 to 8 ns. The model applies the measured lag.

7.3 Filter capacitance of lpf alone
   With lpf's own C2 the model's undershoot was too shallow at every corner, most at ss and ff_hot,
   because the pump's dummy-buffer inputs, its switches, the ring's input and wires add 11 to 86 %
   to it. C1 and C2 are measured on the loaded nodes.

7.4 Coarse step in the bias release run
   A 1 ns step in the run that measures the bias filter's release put the ring 0.6 % off. The run
   holds two rings in one deck and takes their ratio, which cancels the step's error.

7.5 Force settling fitted against an unfinished step
   The first force-path measurement stepped from 0.3 V to the 1.3 V tap and fitted the window's last
   value as the final one. At the cold crossings the amplifier slews at 0.82 to 0.94 V/µs, so the
   step had not finished in 1.5 µs and the fit failed. The measurement now makes the sequencer's own
   steps from a settled 0.9 V, fits each against its tap's operating-point value, and fails when a
   window ends more than 0.2 mV from it.

7.6 Loaded filter measured with the detector in the operating point
   An AC run with .ic does not fix the DC state, so the detector came up with UP or DN asserted and
   the loaded C2 read 0.907 pF at 100 kHz against 1.373 pF at 1 MHz at one crossing. The deck now
   leaves the detector out and drives the pump's inputs at their idle levels, and C2 agrees within
   0.1 % from 100 kHz to 3 MHz.

7.7 Pump wake window too short
   At ss, code 15, the sink current was still 0.26 % short after 1.5 µs, so the wake time read
   short. The window is 150 REF cycles, and the delay is taken towards the pump's DC current.

7.8 Ring lag measured during the start-up creep
   The ring's frequency creeps up by about 0.25 % over its first microsecond at ss, and the
   prescaler makes every fourth period slightly different, so the lag read 6.9 and 7.6 ns from one
   run to the next. The steps now come 40 REF cycles after the ring starts, rates are taken over
   whole groups of four periods, and a run whose ring still creeps fails.

7.9 No compliance in the model
   The model's pump table stopped at 0.4 and 1.4 V and held its current beyond, so VCTRL could run
   past the rails in the model. The table now runs from 0 V to the rail, the current follows VCTRL
   while UP or DN is held, and the filter stays within the rails.

7.10 Thinned tuning sweep
   A sweep with 0.8 and 1.0 V left out of every band (0.5, 0.6, 0.7, 0.9, 1.1, 1.2 and 1.3 V) cut
   the model bench by 35 s at ff_hot, but the model's cubic then missed the gain of the 0.1 V table
   by up to 2.8 % between 0.6 and 1.2 V, and the trimmed bandwidth moved by 1.6 % and the −3 dB
   frequency by 2.4 % (1.1 % and 1.7 % at tt). At ff_hot the gain table is what holds the model to
   the transistors, so the sweep keeps its 0.1 V steps.

7.11 One model step a ring cycle
   The model's ring plans at most one edge a step. With one step a cycle it dropped every other
   edge, and the cold start at tt locked N = 16 at 1.77 V instead of 0.90 V. The cold starts now
   take two steps a cycle, and the model stops on fewer.

7.12 Coarser steps in the tuning sweep
   A 20 ps step in the model's tuning sweep read the points 0.02 to 0.15 % slower than the 14 ps
   step, which moved the local Kvco by up to 1.2 % at tt and 2.5 % at ff_hot, and the band of the
   bench's phase step at ff_hot from 4 to 3. A 28 ps step read them up to 0.26 % slower. Each point
   is read over 10 ns, which holds a fractional number of the prescaler's groups of four periods,
   so repeated readings of one point scatter by 165 ppm at tt (29 ppm over whole groups). Any
   change of the sweep's timing draws a new scatter, so the sweep keeps its 14 ps step, 25 ns
   settling time and 24 warm slots.

7.13 Shorter warm-up of the lag run on the redesigned ring
   To shorten the model bench, the lag run's steps were moved to 20 REF cycles after the ring
   starts, at a 14 ps time step, on the argument that the creep left then cancels in the mean of
   the two steps. On the ring as it was then this held within 1 % at all four corners. On the
   redesigned control chain, whose fixed filter is still settling 20 cycles after start at ss, the
   rising step read 1.62 ns and the falling one 1.11 ns, outside the 30 % within which the two
   must agree, and the model and loop benches stopped at ss in CI. The run is back at 40 cycles and
   a 10 ps step.

7.14 More ngspice runs than cores in CI
   The CI run at 4e5a09f took 34.6 minutes and failed: the spur bench at tt and at ss had not
   finished within its 8-minute limit. Over the first 12 minutes of the benches, 14 to 16 ngspice
   runs shared the eight cores, because each of the eight bench slots could run up to three side
   by side. Sixteen runs of one deck on eight cores each took 65 s of CPU against 40 to 45 s with
   eight (the loop bench's open-loop deck at tt), so the crowding cost CPU as well as time, and
   the spur bench ran its six long runs one after another. Every ngspice run now holds one of as
   many lock files as the machine has cores while it lasts, over every bench at once; the model and
   loop benches read the width check's ACT threshold from two short source runs into pwchk alone
   (5.6 s at tt, 0.9145 ns against 0.9176 ns from the detector's pulses) in place of the 54 s
   detector runs, which the pwchk bench keeps; the spur bench runs N = 16 and 20, and each one's two
   free runs, side by side (172 s at tt beside two other benches, figures unchanged); and the
   model bench's five cold starts run side by side. The CI run at a10a5c0 then passed in 31.4
   minutes (24.7 for the benches, 6.3 for the faults), still over the 30-minute aim: the flow ended
   the benches alone for 2 minutes on three threads, and fault_circuit_model ran the model bench
   at four corners on two cores behind its 2-minute tuning sweep. The flow now runs a thread a
   core, and the model bench sweeps its four faster and four slower bands in two runs side by
   side. Band 4 is then read first in its run in place of after band 3, which moves its table by
   a few tenths of a percent (at tt the gain at N = 16 reads 337.12 in place of 335.69 MHz/V, and
   N = 18 picks band 2 in place of 3, both of which hold 900 MHz).


8. Layout
=========

8.1 Generated pfets placed low
   The kit's generator left every pfet cell 0.2 µm below the box it was given, while the nfets
   landed on it, so the channel columns stopped short of the pfet gate contacts and Magic reported
   met1.2 spacing at each of them. The script now moves each generated cell onto its box.

8.2 Earlier drawing painted over
   Magic loaded the presc45.mag left by the previous run and drew the new layout on top of it, so
   shapes from earlier attempts stayed. They gave licon.2, ct.2, mcon.2 and tap.10 errors that no
   change to the script could clear, and LVS found 23 nets against the schematic's 26 (QB, QB_N
   and QC_N among those unmatched). The script deletes its earlier output before it draws.

8.3 Wide QB track at the narrow pitch
   The 0.6 µm QB track first sat on the 0.46 µm pitch of the 0.26 µm tracks, 0.1 µm from its
   neighbours (met2.2). The tracks above it moved up by 0.3 µm.

8.4 Extracted wiring above the estimates
   The extracted block carries more wire than the schematic's estimates: CK 16.3 fF against 6 fF,
   QB_N 11.7 fF against 2.5 fF, QC_N 9.3 fF against 1.5 fF and QB 6.9 fF against 2.5 fF (totals
   with coupling, from `signoff extract signoff/presc45.toml presc45`). QB_N and QC_N run across
   the block from the state inverter and flip-flop C back to flip-flop A. The presc bench at ss on
   the extracted prescaler still counts every period (0 miscounts in 195), so the routing was kept.

9. Noise
========

9.1 ISF taken while the ring was still starting
   The first noise bench at tt (schematic) enabled the ring at 1 ns and kicked it from 40 ns, but
   the ring only started at 18 ns and its period fell from 1.03 to 1.00 ns over the next 20 ns. The
   bench took 1.030 ns as the period. The kicks now start at 50 ns, after 40 ns of settling, and
   the period is read from the edges between.

9.2 Phase steps from the nearest kick-free periods
   Each kick's step was first read from two edges after it against the edges four places before,
   less four local periods from the nearest whole patterns without a kick. Those patterns held
   edges that a kick had only half moved, and on the run of 9.1 the 1 fC and 2 fC kicks gave ISFs
   25 % apart. The steps now come from one least-squares fit of every edge train (a step at each
   kick, a slow drift and the prescaler's pattern), and the same edges give 5.2 % with a fit
   residual of 77 fs.

9.3 Each kick size of one sign
   A schedule that put the two sizes side by side with alternating signs made every 2 fC kick
   negative and every 1 fC kick positive, so the ring's unequal answer to the two signs read as a
   disagreement of 24 to 47 % between the sizes (tt, schematic, trial run). Each size now takes
   both signs.

9.4 Ring started from its balanced point
   A ring enabled in the operating point and started by a larger kick drifted in period from 1.02
   to 1.005 ns over 30 ns, because its starving gates and band nodes start from the DC levels of a
   ring that does not switch. The ring is enabled after the operating point, as in the loop.

9.5 Integrated totals written in place of the spectra
   wrdata after .noise wrote the integrated totals, because ngspice leaves the second of its two
   noise plots current. The decks select the spectra with setplot before they write.

9.6 Even-order answer read as a disagreement of the sizes at ss
   In the noise bench at ss (schematic, the ring before the chain's redesign) the 1 fC and 2 fC
   ISFs differed by 22.5 %, because at each phase the two sizes had opposite signs and the ring's
   answer to a kick near a transition holds an even-order part of up to a fifth of the linear one
   per fC. Each phase now takes both sizes with both signs, and the mean of each pair is the
   sample. The sizes then agree within 1.8 % at tt on that ring, and within 2.7 % at tt and 4.6 %
   at ss on the redesigned one.

9.7 Ring lag unequal for the two steps at ff_hot
   The noise bench at ff_hot on the redesigned control chain stops in the ring's lag measurement,
   which reads 1.00 ns for the rising VCTRL step and 1.42 ns for the falling one, over its 30 %
   tolerance. The model and loop benches take the lag from the same measurement. The cause is not
   found yet, and the measurement is unchanged.

9.8 Fewer kick phases to shorten the bench
   The noise bench at tt takes 5.5 to 5.7 minutes with the machine loaded, near its 6 minute
   budget. A trial with 8 kick phases and 16 bias points saved 11 s of the ISF run but read the
   ISF's rms 13 % low, because 8 samples miss its peaks, and the ring's part fell from 4.28 to
   3.11 ps (5.48 ps in all). The bench keeps 10 phases and 24 points.

10. Flow
========

10.1 Worst slack of the final report holds setup alone
   The flow bench first checked its per-corner slacks against the final report's worst slack
   section, but the OpenSTA of this flow prints only the setup figure there, to two decimals. The
   bench now checks the worse corner of each check against the final stage's metrics
   (finish__timing__setup__ws and finish__timing__hold__ws), which hold both to full precision.

10.2 Unconstrained check read as a figure
   OpenSTA prints INF for a check with no constrained path, and Python reads that as a float, so a
   corner report of INF would have passed as a huge slack. The bench now fails on any number that
   is not finite, and a test case holds it to that.
