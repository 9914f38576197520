==============================
caylock design review findings
==============================

1. Findings
===========

The architecture was reviewed before design work by reviewers who had only the requirements and
the architecture, and again after each change to it. Every finding below was shown with a concrete
failing case, worked by hand calculation and short scripts, with no circuit simulation. The table gives the case, its severity, the fix, and the test or run that covers it.
"Pending" means the covering bench is not built yet and the row stands in signoff/pending.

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
     - Circuit in circuits/vforce.spice. The vforce settling bench at ss and the model's cold start
       are pending.
   * - R2
     - A beta-multiplier unit current scales as 1/(µR²), so ICP·R1 rises 1.27 to 1.38 times at
       ss and the trimmed crossover reaches 3.1 to 3.2 MHz.
     - high
     - The pump unit is k·VDD over a res_high_po replica of R1 (NPUMP in bias), so ICP·R1 follows
       VDD only and the ratiometric force taps cancel it.
     - Circuit in circuits/bias.spice. The model's bw_mhz at every corner and N is pending.
   * - R3
     - "Bandwidth" was undefined: the nominal loop's closed-loop −3 dB frequency is 3.1 MHz while
       its crossover is 2.2 MHz.
     - high
     - bw_mhz is the open-loop unity-gain frequency; the −3 dB frequency and peaking are printed
       beside it.
     - Model bench, pending.
   * - R4
     - Bias current noise frequency-modulates the ring and alone gives 13 to 20 ps against the
       12 ps jitter row.
     - high
     - The vco filters its bias with an RC corner below 100 kHz.
     - Circuit in circuits/vco.spice. The noise bench with the bias path as its own source is
       pending.
   * - R5
     - With W = 64 a loop 2 % slow counts 62 or 63, so a per-window count test declares lock and
       never flags a loss below 3 %.
     - high
     - Lock is judged on the running sum of (count − W), the slipped cycles.
     - Logic bench cases at 1 % and 3 % offsets, pending.
   * - R6
     - At W = 256 the 1.1 V trim count is about 276 and reads back as 20 in 8 bits.
     - medium
     - A 10-bit monitor, read as byte pairs.
     - Logic bench case with counts above 255, pending.
   * - R7
     - N = 20 written during TRIM at N = 16 gives a negative Kvco and a false CAL_FAIL.
     - medium
     - N is a shadow copy that reaches S at SEARCH; ACQUIRE ends in CAL_FAIL after 16 windows.
     - Logic bench cases, pending.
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
     - Circuit in circuits/cp.spice. The pump bench is pending.
   * - R10
     - The divider is only exercised at S = 4 on transistors. A swallow counter that holds MOD for
       S + 1 periods still divides by 20, so every row passes with four of five outputs wrong.
     - high
     - The presc bench runs presc45 with pscnt at each S from 0 to 4 and counts every FB period
       that does not hold exactly 16 + S CK periods as a miscount, beside every prescaler period
       that does not hold 4 or 5.
     - Presc bench (miscounts at ss, 1.3 GHz).
   * - R11
     - A 50 kHz bias filter is 13 to 19 % short when the first search count starts, so the ring
       runs slow and a good chip ends in CAL_FAIL.
     - high
     - While the vco's EN is low (RESET and BIAS) a transmission gate shorts the filter resistor,
       and EN opens it at VCO_ON. The model takes the settling after release from a 2 µs vco run
       and holds the final offset.
     - Circuit in circuits/vco.spice. The model's cold start is pending.
   * - R12
     - After a slip of three cycles the running sum stays at −3, so lock is never declared again
       and auto-recalibrate interrupts a working link.
     - high
     - The sum restarts from zero at the next window whenever it leaves ±2. Only the loss flag is
       sticky.
     - Logic bench, pending.
   * - R13
     - With that restart, a loop held at the pump's compliance with a residual error of 0.2 to
       0.75 % declares lock again three windows after every restart.
     - medium
     - After a loss of lock, lock is declared again only after 16 windows within ±1.
     - Logic bench, pending.
   * - R14
     - A write of N during BIAS jumps to SEARCH with the ring off or badly biased, and the sequence
       ends in CAL_FAIL.
     - medium
     - Before SEARCH a write of N updates only the shadow copy; writes in SEARCH, TRIM, CLOSE or
       ACQUIRE restart at SEARCH.
     - Logic bench case writing N in BIAS, pending.
   * - R15
     - A write of N in LOCKED for later use is applied by the next automatic recalibration.
     - medium
     - Separate written and applied values of N; only start latches the applied value.
     - Logic bench, pending.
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
     - Loop bench. The spread over lock voltages is held by the model's bw_mhz, pending.
