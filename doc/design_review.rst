==============================
caylock design review findings
==============================

1. Findings
===========

The architecture was reviewed before design work by reviewers who had only the requirements and
the architecture, and again after each change to it. Every finding below was shown with a concrete
failing case, worked by hand calculation and short scripts, with no circuit simulation. The table gives the case, its severity, the fix, and the test or run that covers it.
"Pending" means the covering bench is not built yet and the row stands in signoff/pending. The
benches, cases and faults named are those of signoff/caylock.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An unbuffered 0.02 mW tap ladder charges C1 through R1 with a time constant of 1.1 µs at tt
       and 1.5 µs at ss, so trim windows read Kvco 24 to 31 % low and set ICP up to 56 % high.
     - high
     - The chosen tap is buffered by a unity-gain amplifier in vforce that drives VCTRL and VC1
       (R1 is shorted while forcing), and each force change is followed by 64 REF cycles.
     - circuits/vforce.spice. The model and loop benches measure the force path's settling and
       output current at every corner, and the model bench's cold start uses them. The vforce
       bench: every tap within 1 mV after 64 REF cycles, on the sequencer's steps and on the
       longest step into each tap, and the step at release under 1 mV (rows vforce_settle,
       vforce_error and vforce_release).
   * - R2
     - A beta-multiplier unit current scales as 1/(µR²), so ICP·R1 rises 1.27 to 1.38 times at
       ss and the trimmed crossover reaches 3.1 to 3.2 MHz.
     - high
     - The pump unit is k·VDD over a res_high_po replica of R1 (NPUMP in bias), so ICP·R1 follows
       VDD only and the ratiometric force taps cancel it.
     - Model bench: bw_mhz at every corner and N (1.5 to 3 MHz, met). The fault
       fault_circuit_model (an R1 segment length not copied to the replica) moves it out of
       range.
   * - R3
     - "Bandwidth" was undefined: the nominal loop's closed-loop −3 dB frequency is 3.1 MHz while
       its crossover is 2.2 MHz.
     - high
     - bw_mhz is the open-loop unity-gain frequency; the −3 dB frequency and peaking are printed
       beside it.
     - Model bench: bw_mhz beside f3db_mhz and peaking_db at each N.
   * - R4
     - Bias current noise frequency-modulates the ring and alone gives 13 to 20 ps against the
       12 ps jitter row.
     - high
     - The vco filters its bias with an RC corner below 100 kHz.
     - circuits/vco.spice. The noise bench, with the bias path as its own source, is pending.
   * - R5
     - With W = 64 a loop 2 % slow counts 62 or 63, so a per-window count test declares lock and
       never flags a loss below 3 %.
     - high
     - Lock is judged on the running sum of (count − W), the slipped cycles.
     - Logic bench, cases offset_1pct and offset_3pct.
   * - R6
     - At W = 256 the 1.1 V trim count is about 276 and reads back as 20 in 8 bits.
     - medium
     - A 10-bit monitor, read as byte pairs.
     - Logic bench, cases byte_pairs and pair_edge.
   * - R7
     - N = 20 written during TRIM at N = 16 gives a negative Kvco and a false CAL_FAIL.
     - medium
     - N is a shadow copy that reaches S at SEARCH; ACQUIRE ends in CAL_FAIL after 16 windows.
     - Logic bench, cases n_in_trim and timeout.
   * - R8
     - The lock count depends on the VCTRL preset: 29 cycles when exact, 41 when 50 mV off.
     - medium
     - The loop bench presets VC1 and VCTRL where its own sweep at that corner gives N·fref in the
       chosen band, and prints the preset's frequency error.
     - Loop bench (preset_error_pct beside lock_cycles).
   * - R9
     - 150 ps of static phase error on the side of the overshoot moves lock at ff to 41 or 42
       cycles.
     - medium
     - Systematic static phase error within 100 ps at every corner is a target of the pump.
     - circuits/cp.spice, with a systematic target now of 30 ps (V1). The pump bench prints the
       systematic static phase error at every corner (row spe_systematic, at most 100 ps) beside
       the ten mismatch samples of the spe row.
   * - R10
     - The divider is only exercised at S = 4 on transistors. A swallow counter that holds MOD for
       S + 1 periods still divides by 20, so every row passes with four of five outputs wrong.
     - high
     - The presc bench runs presc45 with pscnt at each S from 0 to 4 and counts every FB period
       that does not hold exactly 16 + S CK periods as a miscount, beside every prescaler period
       that does not hold 4 or 5.
     - Presc bench (miscounts at ss, 1.3 GHz). The fault fault_circuit (the swallow counter's
       stages load the thermometer code one place off, so MOD is high for S + 1 periods) fails it.
   * - R11
     - A 50 kHz bias filter is 13 to 19 % short when the first search count starts, so the ring
       runs slow and a good chip ends in CAL_FAIL.
     - high
     - While the vco's EN is low (RESET and BIAS) a transmission gate shorts the filter resistor,
       and EN opens it at VCO_ON. The model takes the settling after release from a 2 µs vco run
       and holds the final offset.
     - circuits/vco.spice. The model bench measures the bias filter's release step at the
       sequencer's 4 µs delay, and its cold start uses it.
   * - R12
     - After a slip of three cycles the running sum stays at −3, so lock is never declared again
       and auto-recalibrate interrupts a working link.
     - high
     - The sum restarts from zero at the next window whenever it leaves ±2. Only the loss flag is
       sticky.
     - Logic bench, case slip_held. The case slip, with the loop closed, was a listed miss
       because the loop wins the dropped edges back (doc/failures.rst 6.3), and is flagged
       through the width check since W2 (6.11).
   * - R13
     - With that restart, a loop held at the pump's compliance with a residual error of 0.2 to
       0.75 % declares lock again three windows after every restart.
     - medium
     - After a loss of lock, lock is declared again only after 16 windows within ±1.
     - Logic bench, case slip_held (lock again after 16 windows).
   * - R14
     - A write of N during BIAS jumps to SEARCH with the ring off or badly biased, and the sequence
       ends in CAL_FAIL.
     - medium
     - Before SEARCH a write of N updates only the shadow copy; writes in SEARCH, TRIM, CLOSE or
       ACQUIRE restart at SEARCH.
     - Logic bench, case n_in_bias.
   * - R15
     - A write of N in LOCKED for later use is applied by the next automatic recalibration.
     - medium
     - Separate written and applied values of N; only start latches the applied value.
     - Logic bench, cases n_in_locked and auto_recal.
   * - R16
     - The tristate detector has three stable DC states, so the operating point can leave UP or DN
       asserted and a 48 µA pump turns the 2 ns step into 6.5 to 9.7 ns.
     - medium
     - The loop bench sets the detector's two state nodes idle for the operating point, runs four
       REF cycles in phase, and fails when the phase error before the step exceeds 100 ps or the
       step moves it by other than 2 ns ± 50 ps.
     - Loop bench.
   * - R17
     - The bench's pump code taken from the local gain at the lock voltage differs from the trim's
       secant gain by 0.59 to 1.41 times, so the deck hides the trim's bandwidth spread.
     - medium
     - The loop bench picks the band by the search rule and computes the code from the secant gain
       between 0.7 and 1.1 V, as the trim does.
     - Loop bench. The model bench's bw_mhz uses the gain at each N's lock voltage.

2. Review of the first loop
===========================

The first transistor loop was read as netlists and waveforms at tt, ss and ff after its sign-off
run, and crossing runs (ss at −40 °C, ff at 125 °C and 1.71 V) were made for it. The five findings
are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Kvco falls about three times from cold to hot, so with ICP = code × 5 µA the trim asked for
       codes from 6.5 (ff, N = 16) to 20.5 (ff_hot, N = 20). ss clamped at 15 for N = 17 to 20, and
       the clamped ff_hot loop locked in 31 cycles with 260 ps of error after cycle 10.
     - high
     - The pump's code map changed: ICP = code × 10 µA with K0 = 1536 (doc/failures.rst 4.11).
       Every code asked at every corner, crossing and N lies within 3 to 13.
     - Model bench (icp_code_nNN and icp_clamped_nNN at each corner and N), loop bench
       (icp_clamped = 0 at every corner), and the crossing runs (doc/crossings.rst).
   * - T2
     - The step at ss undershot to −215 ps against −178 ps for a linear loop built from the secant
       gain, and at ff to −150 ps against −228 ps.
     - medium
     - The model carries what the loop bench's runs showed to be the causes: the ring's 5 to 8 ns
       control lag and the filter nodes' capacitance with every block on them (C2 11 to 86 % above
       lpf's). The gain at the lock voltage and the pump current there moved the undershoot by at
       most 15 and 4 ps.
     - Loop bench (model_error_pct at every corner).
   * - T3
     - The crossing runs were made only in development decks.
     - medium
     - make crossings runs the vco, presc and model benches (and the loop bench on request) at ss
       with −40 °C at 1.71 and 1.89 V, and at the two passive crossings.
     - doc/crossings.rst, generated by tools/crossings.py.
   * - T4
     - lpf.spice said C1/C2 = 20 while it held 36 pF and 1 pF.
     - low
     - The comments follow the values (now 54 pF and 0.5 pF, B1).
     - circuits/lpf.spice.
   * - T5
     - At ff_hot the slowest band ran at 785 MHz at 0.5 V, 15 MHz inside the limit.
     - medium
     - A larger band capacitor unit (doc/failures.rst 1.7) brings it to 743 MHz.
     - Vco bench (osc_span_lo at ff_hot).

3. Review of the changed architecture
=====================================

The changes that followed the first loop (the pump's code map, the band bank, and the control,
model and bench details written out in full) were reviewed before design work by a reviewer who had
only the specification, its limits and the changed architecture. The reviewer worked by hand
calculation and short scripts on an event model of the loop, with no circuit simulation. Ten
findings are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - After the 2 ns step the loop undershoots by 218 ps at ss (240 ps with 1.5 pF on VCTRL), so
       the run of ten good cycles starts at cycle 29 with 100 ps of static phase error on that side,
       and at cycle 38 with 150 ps.
     - high
     - C1 rose from 36 to 54 pF (undershoot about 140 to 170 ps), and the pump's systematic static
       phase error has a target of 30 ps at every lock point (23 ps worst as built).
     - Model bench (lock_cycles_lead and lock_cycles_lag, the step in both signs), loop bench, and
       the pump bench (spe_systematic at every corner, spe with ten mismatch samples).
   * - V2
     - The model's agreement depends on the preset's frequency error, which nobody budgets: 0.5 %
       costs 17 % of the step and 0.71 % fails the row.
     - medium
     - The loop bench's model takes the frequency that the deck's own open-loop run measures at
       the preset.
     - Loop bench (model_error_pct, with the correction printed).
   * - V3
     - The plan never set CP_EN low in SEARCH and TRIM, which matters when the sequence enters them
       again from ACQUIRE or LOCKED with the pump on.
     - medium
     - Every output is given in every state, with CP_EN low from RESET through TRIM and FORCE high
       from BIAS through CLOSE.
     - Logic bench: every case checks CP_EN low and FORCE high across every SEARCH and TRIM cycle,
       auto_recal and n_in_trim among them.
   * - V4
     - A band that just misses the target gives a false LOCK, then a loss, and with AUTO an endless
       recalibration, and the linear reach check passes a band whose top bends below the target.
     - medium
     - The reach check keeps a margin of 3 counts, and a second loss within 64 windows of the lock
       that followed an automatic recalibration ends in CAL_FAIL with reason 2.
     - Logic bench, cases near_miss and repeat_loss.
   * - V5
     - CP_EN rises 320 ns before FORCE falls, so a woken pump at up to 100 % duty pushes against the
       force amplifier, which can supply less current than the pump's top codes.
     - medium
     - No circuit change. The disturbance ends at the release, and acquisition absorbs it. The
       model's force path carries the amplifier's measured output current limit, and its pump the
       measured wake of each code (doc/failures.rst 5.2), so the cold start includes both.
     - Model bench (cold_start_us at every corner and N).
   * - V6
     - A bias cell that starts only on a supply edge stays dead when EN rises at a settled supply.
     - medium
     - None needed: the start-up senses NBIAS and is gated by EN, not by the supply edge.
     - The model bench's bias release run raises EN at a settled supply. The bias bench starts the cell both from a 1 µs supply ramp and
       with EN rising at a settled supply (row bias_start).
   * - V7
     - Every count carries ±1, so the trim's difference carries ±2, and a negative difference
       computed unsigned wraps past the gain check.
     - low
     - The difference is signed, and the 10 µA map leaves codes 14 and 15 above the highest code
       asked (13). With a two-count error at the worst crossing the code reaches 15, still without
       a clamp.
     - Logic bench, cases difference_neg, clamp_edge_low and clamp_edge_high.
   * - V8
     - A two-byte register read across a window edge can tear (0x0FF then 0x10B reads as 0x1FF).
     - low
     - Reading the low byte latches the high byte. A sticky flag set in the cycle of a STATUS read
       stays set.
     - Logic bench, cases pair_edge and byte_pairs.
   * - V9
     - No output drove the divider's RSTB, START in a busy state was undefined, and an N written in
       BIAS was dropped.
     - low
     - The logic drives RSTB, START in any state restarts at BIAS, and the applied N is taken at
       every SEARCH entry except an automatic recalibration.
     - Logic bench, cases start_busy and n_in_bias.
   * - V10
     - Measuring the 2.3 µs bias filter by a long ring run would cost several times the loop run.
     - low
     - The filter's time constant comes from its R and C, and the release step from a short run.
     - Model bench run time, recorded in the README.

4. Findings from the project's benches
======================================

Findings that the project's own benches showed after the reviews, with the run that showed them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The model's phase margin left out the ring's control lag (5.6 to 8 ns, measured by the
       model bench). With the lag in the loop gain, ss at N = 20 had 52° against the 55° limit
       (model bench at ss, C2 = 1 pF).
     - high
     - pm_deg now includes the sampling delay and the ring's lag, and C2 fell from 1 to 0.5 pF,
       which moves the filter's pole away from the crossover (doc/failures.rst 5.5). The lowest
       pm_deg is 58.9° at ss (model bench at each of the four corners).
     - Model bench (pm_deg_nNN at every corner and N); tests/test_model.py checks the loop gain's
       closed form with the lag.
   * - B2
     - A calibration kept from one end of −40 to 125 °C puts the bandwidth outside 1.5 to 3 MHz
       at the other.
     - low
     - Stated in datasheet section 5.1. START calibrates again.
     - No row (rows follow a trim at their corner).

5. Review of the calibrated loop
================================

The calibrated loop (logic, model, four corners, the drawn prescaler and the block benches) was read
as netlists, waveforms and RTL after its sign-off run. The control logic was run against an
independent plant, the ring's control chain in .noise and with supply steps, and the vco bench at a
crossing outside the corners. The findings are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T6
     - The ring's control chain, referred to VCTRL at tt in band 2, gave 2.2 µV/√Hz at 100 kHz,
       0.69 at 1 MHz and 0.37 at 10 MHz, about 33 ps rms through the tt loop before the ring's own
       devices, against 12 ps. The sources sat after the bias filter: the fixed current's copy of
       the bias diode, the small mirror diodes copied 22 times, and a V-to-I stage of about 12 µS.
     - high
     - The fixed current is filtered on its own branch (2.1 MΩ and 10 pF, 7.5 kHz) and reaches the
       summing node only through four degenerated sinks. The control current is about 420 µA at a
       mirror ratio of 0.7, with wide diodes and a wide V-to-I device over 2.7 kΩ
       (doc/failures.rst 1.9 to 1.16, three recorded attempts). The chain reads 44.8 nV/√Hz at
       1 MHz at tt, and its share of the jitter estimate is 2.4 ps of 6.2 ps.
     - Chain bench, row chain_noise (49 nV/√Hz at 1 MHz, tt), with the fault fault_chain. Noise
       bench, row rj, with the chain's share printed.
   * - T7
     - With VCTRL held, a 50 mV supply step moved the ring by 275 to 345 MHz/V at tt and 460 to
       500 MHz/V at ss, and nothing rejects supply noise above the loop's 2 to 2.6 MHz bandwidth.
     - high for the product, no row
     - No circuit change inside the specification. A regulated ring supply is the fix beyond it.
       The supply pushing is printed at every corner and stated in the README.
     - Vco bench, pushing_mhz_per_v at every corner (information, no row).
   * - T8
     - The band search runs the ring from about 0.5 to 1.4 GHz and switches BAND while it runs, and
       buf has no enable, so the far die sees every search step and possible runt pulses.
     - medium, outside the specification
     - Beyond the specification: a glitch-free gate retimed on CK and opened on LOCKED, with a
       clock-valid output. Not built, because the specification has no such port or row.
     - Not covered. Listed here as a known limitation of the forwarded clock.
   * - T9
     - After START from LOCKED, STATUS.LOCKED stayed set through BIAS to CLOSE, and a restart that
       failed read LOCKED and CAL_FAIL together.
     - high
     - STATUS.LOCKED is set in LOCKED alone, and the detector is cleared at every restart.
     - Logic bench, case restart_locked (STATUS read in every state of a restart and of a failed
       restart), and the bench's own check in every case that LOCKED is never set outside ACQUIRE
       and LOCKED.
   * - T10
     - With AUTO set the search started at once after a loss. With the ring stopped for 10 or
       60 µs it searched and trimmed on zero counts and ended in CAL_FAIL with reason 1 or 3.
     - high
     - FB_WAIT comes before every search. It needs a 16-cycle window with 4 counts or more, and
       ends in CAL_FAIL with reason 4 (FB absent) after 64 windows. A failed recalibration is
       retried three times.
     - Logic bench, cases fb_stop_10us, fb_stop_60us (relock after three FB waits), fb_gone
       (reason 4 after four waits) and fb_absent_start.
   * - T11
     - The first lock needed three windows within ±1, so with the pump dead a ring within about
       0.6 % of N·fref read LOCKED in 3.9 µs. ICP_OVR took code 0 silently.
     - high
     - The first lock needed 16 windows within ±1 (drift under 0.2 %), and since the width check
       (section 7) needs three windows within ±1 that are also phase-good. A write of code 0 to
       ICP, and ICP_OVR while the ICP register holds 0, are refused with ERR.
     - Logic bench, cases open_0p3pct and open_0p6pct (pump held off at +0.3 and −0.6 %, never
       LOCKED) and icp_zero.
   * - T12
     - After a loss without AUTO, STATE stayed 7 while STATUS.LOCKED was 0. A count near 17 times
       its target wrapped to 64 and read LOCKED. The pump's top code wakes in up to 0.71 µs,
       longer than the 320 ns by which CP_EN led the release.
     - medium
     - A state of its own (LOST) that judges on and returns to LOCKED after 16 windows within ±1.
       The monitor flags a window that passes 1023, and such a window is judged as outside ±2.
       CP_EN leads the release by 48 REF cycles (960 ns).
     - Logic bench, cases lost, n_in_lost and overflow, and the bench's own check in every case
       that CP_EN leads each release by more than 710 ns. The model bench's cold start with the
       measured wake.
   * - T13
     - The README gave "200 ns (16 REF cycles)" for a 320 ns lead, said nothing of an N write
       during SEARCH to ACQUIRE, and the logic bench's plant file predated the drawn prescaler.
     - low
     - README section 6 follows the repaired logic. `make plant` writes the plant file from the
       model bench at tt, with the commit in its title. `make crossings`, `make vco` and `make
       loop` were run again on fresh clones at 88b9a7f, with the drawn prescaler, the six-unit
       force amplifier and the redesigned ring.
     - README section 6, tests/cases/model_tt.params, doc/crossings.rst, doc/tuning_curves.png,
       doc/lock_transient.png.
   * - T14
     - The ring speeds up with its supply, so the slowest band's low end is highest with fast
       devices at 1.89 V and 125 °C, a point outside the four corners: 791.5 MHz against 800.
     - medium
     - Every change of the ring is checked there. The redesigned ring reads 751.7 MHz there, 48 MHz inside the limit.
     - Vco bench at ff, 1.89 V and 125 °C (`signoff sim ... --corner ff --at temp=125 --at
       vdd=1.89`), run by hand for each change of the ring. It is not yet one of `make crossings`.

6. Review of the changed plan
=============================

The plan as changed for T6 to T13 was given, with the specification, to one reviewer who had no part
in it and ran no simulation. The findings are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With a first run of 16 windows and ACQUIRE still capped at 16, a pull-in whose first window
       reads ±2 never reaches window 17 and ends in CAL_FAIL with reason 2. The cold start grows
       by about 17 µs.
     - high
     - ACQUIRE allows 24 windows. Outside LOCKED a window outside ±1 restarts the sum, so a net
       slip of one cycle left by the pull-in does not block the run. BIAS is 3 µs (bias settles
       in 2.14 µs at ss), and the settling wait stays at 64 cycles, because a force step settles in
       61.9 cycles at ss, −40 °C and 1.71 V. The cold start was then over its 40 µs stretch row
       (48.53 µs at tt and 51.17 µs at ss, doc/failures.rst 6.8 and 6.9), and is within it with the
       width check of section 7 (33.17 µs at tt and 35.81 µs at ss, doc/failures.rst 6.12).
     - Logic bench, case pull_in (first window −2, LOCKED at window 5 with the width check). Model
       bench, cold_start_us.
   * - P4
     - A loss without AUTO in a state of its own would never relock, because the detector judged
       only in ACQUIRE and LOCKED. The FB check applied only under AUTO, so START or an N write
       with FB absent still searched on zero counts.
     - medium to high
     - The state table of README section 6. LOST judges every window, the FB wait comes before
       every search, and an N write in FB_WAIT or LOST restarts at the FB wait.
     - Logic bench, cases lost, n_in_lost, fb_absent_start, n_in_fb_wait, fb_stop_60us and
       fb_gone, with n_in_trim for a write during SEARCH to ACQUIRE.
   * - P2
     - The fixed and V-to-I currents meet in one diode that drives all six starving devices, so an
       RC there filters VCTRL too. With 59° of margin at ss against 55°, a pole must stay above
       about 36 MHz, where it removes no noise below 25 MHz.
     - high
     - No filter sits at the starving gates. The fixed current's filter is on its own branch ahead
       of its sinks, so the only delay left in the VCTRL path is the ring's lag, 1.2 to 1.4 ns
       against 6.4 ns before, a pole near 100 MHz.
     - Model bench, pm_deg at every corner and N, with the ring's lag measured on the new chain.
   * - P3
     - .noise gives each device's share at one output as a power. Adding the control chain node by
       node in power would read √3 to √6 too low, and R1's transfer is band-pass, not low-pass.
     - high
     - The chain and R1 are referred to VCTRL and carried through Kvco/f and the error function.
       The ISF serves the devices within each stage, and a device on several nodes adds its ISFs
       in amplitude.
     - tests/test_noise_budget.py (one source on three nodes against three sources, R1's
       band-pass), and the noise bench's shares.
   * - P5
     - The faults took 17 of 40 minutes of CI, a noise fault judged on rj would run the noise bench
       again, and the flow adds its own run.
     - medium
     - Every bench has a minutes limit, and the chain's fault is judged on the one-run chain
       bench, not on rj. The pump bench shares its runs between N = 16 and 20 where they trim to
       one code and judges two cycles an offset (686 to 493 s of CPU at tt), the spur bench's free
       runs are nine cycles, and the model bench's cold starts take two model steps a ring cycle.
       fault_circuit_model stays on model_bw, because one circuit fault must move a row of the
       model, and it reruns the model bench at four corners on two cores. The CI run at ff2db8d
       took 44.1 minutes on eight cores (25.6 for the benches, 18.2 for the faults). Since then
       every ring sweep reads a point 10 ns into a 20 ns slot, every ring deck starts the ring from
       its nodes held low so that no sweep or lag run waits out a creep (doc/failures.rst 1.17),
       the model and loop benches run their independent block runs side by side (at most three
       ngspice each), and the loop bench measures only what its phase step reads and ends its
       closed run at the last compared cycle. At tt the model bench fell from 530 to 258 s of CPU
       and the loop bench from 1010 to 493 s. The CI run at 88b9a7f took 23.1 minutes on eight
       cores (16.8 for the benches, 6.0 for the faults, fault_circuit_model 361 s) before the
       logic's flow was added, and the run at 7b3c030, with the flow bench and the repaired logic
       bench (38 cases, the ring stepped twice a cycle), took 27.5 minutes (20.1 and 7.0), within
       the 30-minute aim. The run at a532a89, with the width check's bench and its runs in the
       model and loop benches, took 29.9 minutes (22.9 and 6.6), at the edge of that aim. The
       run at 4e5a09f took 34.6 minutes and failed on the spur bench's 8-minute limit, with 14
       to 16 ngspice runs on the eight cores (doc/failures.rst 7.14). Every ngspice run now
       holds one of a core count of lock files, the model and loop benches read the width
       threshold from short source runs, the spur and model benches run more of their runs side
       by side, and the flow runs a thread a core: the run at ad25327 took 25.3 minutes (20.4
       and 4.5).
     - The CI run's own timing, recorded in the README.

7. Review of the width check
============================

The lock detector's change to a width check of UP and DN (the pwchk cell, and a first lock on three
windows that are within ±1 and phase-good) was given as a plan, with the specification, to one
reviewer who had no part in it. The reviewer ran no circuit simulation, and worked the cases by hand
and with short scripts of an open loop through a tristate detector, the width check, the
synchroniser and the 64-cycle windows. The findings are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - LOST returned to LOCKED on 16 windows within ±1, which an open loop 0.08 to 0.2 % off can
       pass. At 0.15 % the script's loop, started at 40 phases, went back to LOCKED every time and
       read LOCKED for 36 % of the run.
     - medium
     - LOST returns after 16 windows within ±1 of which the last three are phase-good.
     - Logic bench, case lost_open_0p15pct (pump held off at 0.15 % from LOCKED with AUTO off).
   * - W2
     - LOCKED judged the running sum alone, so a loop opened at 0.05 % read LOCKED for 81 to
       119 µs, and at 0.02 % for 201 to 296 µs, while its phase swept the whole cycle.
     - low to medium
     - Two consecutive windows that are not phase-good are a loss in LOCKED, beside the ±2 test.
       The three-cycle slip of the logic case slip is now flagged through it (doc/failures.rst
       6.11). The window-count fault no longer showed in the cases that the width test flags
       first, so a case holds WIDE low (doc/failures.rst 6.10).
     - Logic bench, cases open_locked_0p05pct, slip and offset_narrow.
   * - W3
     - The cases with the pump held off at 0.3 and 0.6 % would pass with a threshold of 6 and 12 ns,
       so a threshold four to eight times too large would not show. A pump held off through EN
       would also force WIDE and pass whatever the logic did.
     - medium
     - A case with the pump held off at 0.10 %, which a 1.4 ns threshold must reject. The model's
       pump_off hook leaves EN and the detector running.
     - Logic bench, case open_0p1pct. Model bench, the threshold measured at each corner.
   * - W4
     - With tau at 1.0 ns at tt and tracking the reset path, the phase threshold at ss came to
       1.32 ns, 80 ps under the 1.4 ns ceiling before the crossings.
     - low to medium
     - tau was aimed at 0.85 ns at tt. The drawn sizes give 0.918 ns at tt, and phase thresholds of
       0.545 ns (ff, 125 °C, 1.89 V) to 1.045 ns (ss, −40 °C, 1.71 V), with about a third of
       margin to either limit.
     - pwchk bench, rows pwchk_lead_min and pwchk_lead_max at every corner, and at the two
       crossings by hand (README section 5).
   * - W5
     - A floor of 0.4 ns on tau itself would pass a cell whose tau (0.42 ns) lies under the locked
       pulse at ss (0.28 ns reset plus 0.15 ns static phase error), so the loop would never lock.
       ACT alone has no sign, so a bench that drives ACT from a source cannot tell REF leading from
       FB leading.
     - low
     - The rows are on the smallest REF-to-FB offset of each sign that sets WIDE, on pfd and pwchk
       driven by REF and FB. The loop bench reads WIDE in every locked cycle on transistors.
     - pwchk bench (ref_lead_ns and fb_lead_ns). Loop bench, row loop_wide (0 cycles with WIDE at
       every corner, widest locked pulse 310 to 468 ps).
