=========================================
caylock 800 to 1000 MHz PLL, datasheet
=========================================

1. Description
==============

caylock is an integer-N charge-pump PLL in SKY130 at 1.8 V that makes the forwarded clock of a
die-to-die link. It multiplies a 50 MHz reference by N = 16 + S (S = 0 to 4), for 800 to 1000 MHz
in 50 MHz steps, and drives a 0.5 pF pad. A control block in the reference domain starts the
analog blocks in order, picks the oscillator band, trims the pump current to the band's gain,
closes the loop and watches lock through a frequency monitor that the host can read, with a check
of the detector's pulse width as the evidence of phase lock.

The oscillator is a three-stage current-starved ring with a 3-bit switched-MIM band bank. Its
output clocks an E-TSPC synchronous 4/5 prescaler directly, and TSPC program (÷4) and swallow
counters complete the pulse-swallow divider. The tristate detector drives a current-steering pump
with a buffered dummy branch and a 4-bit current code, into a second-order passive filter of
res_high_po and MIM capacitors. A beta-multiplier bias with start-up feeds every block, and a
buffered force path holds VCTRL and VC1 at ratiometric taps while the logic counts.

1.1 Block diagram
-----------------

The blocks and their main signals are shown below.

::

   REF ──► pfd ──UP/DN──► cp ──┬──► VCTRL ──► vco ──CK──┬──► buf ──► PAD (0.5 pF)
            ▲              ▲   │ lpf (VCTRL, VC1)  ▲ BAND │
            │ FB           │ICP│    ▲              │      ▼
            └──── pscnt ◄──┴───┼──PO── presc45 (E-TSPC 4/5) ◄── CK
                   (÷4, S)  MOD┘   vforce (buffered tap onto VCTRL and VC1)
   bias ──► NBIAS, PBIAS to vco, vforce and cp ──► NPUMP (k·VDD over a replica of R1) to cp
   pfd ──ACT (UP or DN)──► pwchk ──WIDE (last pulse longer than its delay)──► caylock_ctrl
   caylock_ctrl (REF domain) ◄── FB, WIDE; ──► EN, RSTB, VCO_EN, CP_EN, FORCE, FSEL, BAND, ICP, S; host bus

The function of each cell is given in the table below.

.. list-table:: Cells
   :header-rows: 1
   :widths: 12 88

   * - Cell
     - Function
   * - bias
     - Beta multiplier with start-up (10 µA), and the pump reference (VDD/3) over a replica of R1
   * - pfd
     - Tristate detector with a delayed reset (160 to 280 ps), and ACT, the OR of UP and DN
   * - pwchk
     - Width check of ACT. Each pulse sets a latch whose delayed edge (0.92 ns at tt) samples ACT
       into a static flip-flop, so WIDE is 1 when the last pulse outlasted the delay
   * - cp
     - Current steering with a buffered dummy node, ICP = code × 10 µA at tt, codes 1 to 15
   * - lpf
     - R1 = 15 kΩ, C1 = 54 pF, C2 = 0.5 pF at tt
   * - vforce
     - Ratiometric taps at 0.5 to 1.3 V, buffered onto VCTRL and VC1 by an amplifier of six output units
   * - vco
     - Three-stage current-starved ring, 3-bit MIM band bank, control chain of a filtered fixed current
       and a degenerated V-to-I stage
   * - presc45
     - E-TSPC 4/5 counter, divides by 5 while MOD is high, drawn in Magic (section 10)
   * - pscnt
     - TSPC program (÷4) and swallow counters
   * - buf
     - Four tapered inverters into the 0.5 pF pad
   * - caylock_ctrl
     - Sequencer, band search, pump trim, frequency monitor, lock detector and register block (rtl/)

The ring's current is the sum of a fixed part and a tuning part at one summing node. The fixed part
is a 40 µA copy of the bias current, filtered on its own branch at 7.5 kHz and fed through eight
degenerated sinks. The tuning part is a wide lvt V-to-I device over 2.7 kΩ, so that its
transconductance sets Kvco. No filter sits at the starving gates, and the only delay in the VCTRL
path is the ring's own lag.

2. Ports
========

2.1 Analog top
--------------

The subcircuit caylock (circuits/caylock.spice) joins the analog blocks. Its ports are given in
the table below. Every digital input is driven by the control logic at the 1.8 V supply.

.. list-table:: Ports of the analog top
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground of every block
   * - EN
     - in
     - Bias enable, high to run
   * - VCO_EN
     - in
     - Oscillator enable. The bias filters of the ring are bypassed while it is low
   * - CP_EN
     - in
     - Pump enable
   * - REF
     - in
     - 50 MHz reference
   * - RSTB
     - in
     - Divider reset, active low
   * - FORCE
     - in
     - Force path onto VCTRL and VC1
   * - FSEL0 to FSEL2
     - in
     - Force tap, 0 to 4 for 0.5, 0.7, 0.9, 1.1 and 1.3 V
   * - BAND0 to BAND2
     - in
     - Oscillator band, 0 the fastest
   * - ICP0 to ICP3
     - in
     - Pump current code
   * - S0 to S2
     - in
     - Swallow count, N = 16 + S
   * - VCTRL, VC1
     - analog
     - Control voltage and the node of C1 below R1
   * - CK
     - out
     - Ring output, 800 to 1000 MHz in lock
   * - FB
     - out
     - Divider output to the detector and the frequency monitor
   * - PAD
     - out
     - Forwarded clock, rated for a 0.5 pF load

2.2 Control logic
-----------------

caylock_ctrl is the top of rtl/. It runs on REF alone, and its reset is released through two
flip-flops. Its ports are given in the table below.

.. list-table:: Ports of caylock_ctrl
   :header-rows: 1
   :widths: 14 10 8 68

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - 50 MHz reference, the logic's clock
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low
   * - fb
     - in
     - 1
     - Divider output, counted by a 10-bit Gray counter and read through a two-stage synchroniser
   * - wide
     - in
     - 1
     - Width check of the detector's pulses, 1 when the last UP or DN pulse outlasted its threshold. Read through a two-stage synchroniser whose flip-flops reset to 1
   * - addr
     - in
     - 4
     - Register address
   * - wdata
     - in
     - 8
     - Write data
   * - we
     - in
     - 1
     - Write strobe, one REF cycle
   * - re
     - in
     - 1
     - Read strobe, one REF cycle
   * - rdata
     - out
     - 8
     - Read data, one cycle after re
   * - en
     - out
     - 1
     - Bias enable
   * - rstb
     - out
     - 1
     - Divider reset, active low
   * - vco_en
     - out
     - 1
     - Oscillator enable
   * - cp_en
     - out
     - 1
     - Pump enable, 48 REF cycles (960 ns) before the force is released
   * - force_on
     - out
     - 1
     - Force path onto VCTRL and VC1
   * - fsel
     - out
     - 3
     - Force tap
   * - band
     - out
     - 3
     - Band
   * - icp
     - out
     - 4
     - Pump code
   * - s
     - out
     - 3
     - Swallow count

3. Register map and operation
=============================

3.1 Registers
-------------

The register map is given in the table below. Only LOSS and ERR are sticky until read.

.. list-table:: Registers
   :header-rows: 1
   :widths: 10 12 12 66

   * - Address
     - Name
     - Access
     - Bits
   * - 0x0
     - CTRL
     - write, read
     - 0 START (write 1 to start or restart, also to calibrate again after the temperature or supply has moved; reads 0), 1 AUTO (recalibrate after a loss), 2 ICP_OVR (use the ICP register's code). ICP_OVR is refused, and ERR set, while the ICP register holds 0
   * - 0x1
     - N
     - write, read
     - 4:0 N written, 16 to 20, 20 after reset. A value outside 16 to 20 is refused, sets ERR and keeps the old value
   * - 0x2
     - STATUS
     - read
     - 0 LOCKED, 1 LOSS (sticky, cleared by the read), 2 CAL_FAIL, 3 CLAMP, 4 ERR (sticky, cleared by the read), 5 BUSY, 6 OVERFLOW (the last window passed 1023). A flag raised in the cycle of the read stays raised
   * - 0x3
     - STATE
     - read
     - 3:0 state, 6:4 reason (codes below)
   * - 0x4
     - BAND
     - read
     - 2:0 band picked
   * - 0x5
     - ICP
     - write, read
     - 3:0 reads the code applied; a write sets the code used with ICP_OVR. A write of 0 is refused, sets ERR and keeps the old code
   * - 0x6
     - N_APPLIED
     - read
     - 4:0 N applied to the divider (16 + S), taken at each FB wait that START or an N write begins. A recalibration after a loss keeps it
   * - 0x7, 0x8
     - C07
     - read
     - Count at the 0.7 V tap, 10 bits, low byte then high bits
   * - 0x9, 0xA
     - C11
     - read
     - Count at the 1.1 V tap, 10 bits, low byte then high bits
   * - 0xB, 0xC
     - COUNT
     - read
     - Last window's count, 10 bits, low byte then high bits
   * - 0xD to 0xF
     - 
     - read
     - 0

The codes of STATE and of its reason field are given in the table below. BUSY is set from BIAS
to ACQUIRE and in FB_WAIT.

.. list-table:: State and reason codes
   :header-rows: 1
   :widths: 10 16 74

   * - Code
     - State
     - Reason
   * - 0
     - RESET
     - none
   * - 1
     - BIAS
     - no band reaches the target
   * - 2
     - VCO_ON
     - acquisition timeout
   * - 3
     - SEARCH
     - trim gain out of range
   * - 4
     - TRIM
     - FB absent
   * - 5
     - CLOSE
     - 
   * - 6
     - ACQUIRE
     - 
   * - 7
     - LOCKED
     - 
   * - 8
     - CAL_FAIL
     - 
   * - 9
     - FB_WAIT
     - 
   * - 10
     - LOST
     - 

The addresses are in the package caylock_addr (rtl/caylock_addr.sv), which the register block and
the testbenches import. The reason codes are in the package caylock_reasons, which the sequencer and
the trim import. Reading the low byte of a pair latches its high bits, so a pair read across a
window edge does not tear.

3.2 Start-up and calibration
----------------------------

START runs BIAS, VCO_ON, FB_WAIT, SEARCH (64-cycle windows, each band at 0.9 V), TRIM (256-cycle
windows at 0.7 and 1.1 V), CLOSE (FORCE at the 0.9 V tap, the pump enabled before the release),
ACQUIRE and LOCKED, or CAL_FAIL with a reason. Every force or band change is followed by a settling
wait before the next window. FB_WAIT counts FB in windows of 16 REF cycles and goes on to SEARCH at
the first window with 4 counts or more, so no search or trim ever runs on absent FB. The trim's code
is round(197 / (C11 − C07)) on signed counts, where the counts of FB already carry N, and the clamp
flag is set when the code falls outside 1 to 15. The waits and limits are given in the table below,
with the bench figure that each one must exceed.

.. list-table:: Waits and limits of the sequencer
   :header-rows: 1
   :widths: 30 12 12 46

   * - Wait or limit
     - REF cycles
     - Time
     - Bound
   * - BIAS
     - 150
     - 3.0 µs
     - Bias within 1 % in 2.14 µs at ss (bias bench)
   * - Settling after a force or band change
     - 64
     - 1.28 µs
     - Force steps within 1 mV in 43.1 cycles at ss, and in 61.9 at ss, −40 °C and 1.71 V (vforce bench)
   * - Pump enabled before the release
     - 48
     - 960 ns
     - Slowest pump wake 0.71 µs, code 15
   * - CLOSE
     - 112
     - 2.24 µs
     - Settling, then the pump lead
   * - FB check window
     - 16
     - 320 ns
     - 
   * - FB wait
     - 64 windows
     - 20.5 µs
     - 
   * - ACQUIRE
     - 24 windows of 64
     - 30.7 µs
     - First run of 3 windows, with 21 windows for the pull-in
   * - Retries of an automatic recalibration
     - 3
     - 
     - 

3.3 Lock, loss of lock and failures
-----------------------------------

Lock is judged on the running sum of (count − 64) over 64-cycle windows, which is the number of
cycles slipped, and on WIDE. A window is phase-good when the synchronised WIDE read 0 in every REF
cycle of the window, that is, when every UP and DN pulse was shorter than the width check's
threshold. The first lock needs three consecutive windows that are each within ±1 and phase-good.
The width check reads 1 for a phase error above its threshold, which lies between 0.4 and 1.4 ns, so
an open loop near the target (a dead pump, for example) can stay phase-good for 192 cycles only
within 0.073 % of it, and is never reported locked. After a loss, LOCKED returns after 16
consecutive windows within ±1, a drift of 0.2 % at most, of which the last three are phase-good.
Outside LOCKED a window outside ±1 restarts the sum, because the FB edges of a locked loop meet the
REF samples and a count can read one high or low. In LOCKED the sum restarts only when it leaves ±2,
which is a loss, and two consecutive windows that are not phase-good are a loss as well. The second
test flags an open loop 0.05 % off within four windows, where the sum alone would take about 100 µs.
A window whose count passes 1023 sets OVERFLOW, reads 1023 and is judged as outside ±2, so a count
that wraps is never taken for lock.

With these rules the cold start of the model, from START to STATUS.LOCKED at the worst N, is
33.17 µs at tt, ff and ff_hot and 35.81 µs at ss, within the 40 µs stretch row (model bench in the
CI run of section 2, with the width threshold that the bench measures at each corner). At tt the
first phase-good window is the third of ACQUIRE, and lock comes at the fifth.

The state after lock follows the events in the table below. STATUS.LOCKED is set in LOCKED alone,
so it falls in the cycle in which the sequence leaves LOCKED.

.. list-table:: State after lock
   :header-rows: 1
   :widths: 36 64

   * - Event
     - Sequence
   * - START in any state
     - BIAS, with the written N applied at the FB wait
   * - N written in FB_WAIT, SEARCH, TRIM, CLOSE, ACQUIRE or LOST
     - FB_WAIT at once, with the new N applied, so a search in progress starts again
   * - N written in RESET, BIAS or VCO_ON
     - The written value is kept and applied at the FB wait
   * - N written in LOCKED or CAL_FAIL
     - The written value waits for the next START
   * - Loss in LOCKED without AUTO (the sum outside ±2, or two windows in a row not phase-good)
     - LOST. The loop stays closed and is judged on every window, and LOCKED returns after 16 windows within ±1 of which the last three are phase-good
   * - Loss in LOCKED with AUTO
     - FB_WAIT, a recalibration at the applied N
   * - Loss within 64 windows of a recalibration's lock
     - CAL_FAIL, reason 2
   * - A recalibration that fails (any reason)
     - FB_WAIT again, at most 3 times, then CAL_FAIL with the last reason
   * - No window of the FB wait with 4 counts
     - CAL_FAIL, reason 4

4. Operating conditions
=======================

The conditions under which the product is specified are given in the table below.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.71 to 1.89 V
     - 1.8 V ±5 %, one supply for every block
   * - Junction temperature
     - −40 to 125 °C
     -
   * - Reference
     - 50 MHz
     - Square wave at the supply, through a source of 1 kΩ in the benches
   * - Division ratio N
     - 16 to 20
     - Output 800 to 1000 MHz
   * - Pad load
     - 0.5 pF
     -

The sign-off corners are given in the table below. ff_hot holds the lowest oscillator gain and the
highest leakage inside the ranges.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - VDD (V)
     - Temperature (°C)
   * - tt
     - tt
     - typical
     - 1.8
     - 27
   * - ss
     - ss
     - high
     - 1.71
     - 125
   * - ff
     - ff
     - low
     - 1.89
     - −40
   * - ff_hot
     - ff
     - low
     - 1.71
     - 125

5. Electrical characteristics
=============================

Every table of measured figures in sections 5 to 13 is written by tools/datasheet.py from a
finished sign-off run (`make datasheet` after `make test`). The prescaler presc45 is drawn, and
every bench that holds it simulates its extracted layout. The other blocks are simulated from their
schematics with junction areas and estimated wire loads. The model's figures are computed by the
loop model at parameters that its bench measures on those circuits at the same corner.

.. begin generated run

The figures of this datasheet come from `bash .ci/run` at commit e128300, finished 2026-12-25 08:57
UTC (signoff 1.6c, verdict SIGNOFF OPEN, 24.9 minutes of checks), unless a table names another run.
A value at a corner where its row is not held is read from the bench's own log at that corner, and
is information only.

.. end generated run

.. begin generated rows

Every sign-off row is given at each corner in the table below.

.. list-table:: Sign-off rows at each corner
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - ff_hot
     - Status
     - Run, source
   * - Oscillator, lowest frequency of the covered span that holds 900 MHz, VCTRL 0.5 to 1.3 V (osc_span_lo)
     - ≤ 800 MHz
     - 501.28
     - 416.88
     - 600.17
     - 709.48
     - met
     - vco bench, schematic with extracted presc45
   * - Oscillator, highest frequency of the covered span that holds 900 MHz, VCTRL 0.5 to 1.3 V (osc_span_hi)
     - ≥ 1000 MHz
     - 1359.13
     - 1073.31
     - 1679.04
     - 1355.02
     - met
     - vco bench, schematic with extracted presc45
   * - Oscillator, overlap of each pair of adjacent bands as a share of their step (osc_overlap)
     - ≥ 20 %
     - 152.2
     - 42.8
     - 300.4
     - 86.5
     - met
     - vco bench, schematic with extracted presc45
   * - Prescaler at 1.3 GHz with the modulus switching, periods not divided as commanded (presc_1g3)
     - ≤ 0
     - not run
     - 0
     - not run
     - not run
     - met
     - presc bench, schematic with extracted presc45 (row at ss)
   * - Prescaler at 1.3 GHz, output periods judged, both moduli (presc_periods)
     - ≥ 32
     - not run
     - 195
     - not run
     - not run
     - met
     - presc bench, schematic with extracted presc45 (row at ss)
   * - Model after trim, loop bandwidth (open-loop unity-gain frequency) at each N (model_bw)
     - 1.5 to 3 MHz
     - 1.9959 to 2.4492
     - 1.9968 to 2.4025
     - 2.1281 to 2.2994
     - 2.209 to 2.4539
     - met
     - model bench, model, parameters from the schematic with extracted presc45
   * - Model after trim, phase margin at each N (model_pm)
     - ≥ 55 °
     - 65.557
     - 64.051
     - 66.943
     - 65.796
     - met
     - model bench, model, parameters from the schematic with extracted presc45
   * - Model, cold start with band search and trim (cold_start)
     - ≤ 40 µs (stretch)
     - 33.17
     - 35.81
     - 33.17
     - 33.17
     - met (stretch)
     - model bench, model, parameters from the schematic with extracted presc45
   * - Transistor loop, REF cycles to 10 consecutive cycles within 250 ps, typical corner (loop_lock_tt)
     - ≤ 40
     - 16
     - 17
     - 17
     - 16
     - met
     - loop bench, schematic with extracted presc45 (row at tt)
   * - Transistor loop, REF cycles to 10 consecutive cycles within 250 ps (loop_lock)
     - ≤ 40
     - 16
     - 17
     - 17
     - 16
     - met
     - loop bench, schematic with extracted presc45
   * - Model against transistors, largest phase-error difference over 40 cycles, share of the 2 ns step (model_agreement)
     - ≤ 20 %
     - 3.13
     - 3.03
     - 5.7
     - 4.64
     - met
     - loop bench, model against the schematic with extracted presc45
   * - Power at 1.0 GHz in lock, buffer and 0.5 pF pad included (power)
     - ≤ 20 mW
     - 5.75
     - 5.153
     - 6.306
     - 6.08
     - met
     - loop bench, schematic with extracted presc45 (row at tt)
   * - Random jitter estimate from ISF and .noise, 10 kHz to 25 MHz, 1.0 GHz (rj)
     - ≤ 12 ps
     - 6.073
     - not run
     - not run
     - not run
     - met
     - noise bench, schematic with extracted presc45 (row at tt)
   * - Reference spur from the pump's ripple and the oscillator's gain (spur)
     - ≤ −30 dBc
     - −78.04
     - −82.49
     - −72.41
     - −85.18
     - met
     - spur bench, schematic with extracted presc45
   * - Reference spur, stretch (spur_stretch)
     - ≤ −35 dBc (stretch)
     - −78.04
     - −82.49
     - −72.41
     - −85.18
     - met (stretch)
     - spur bench, schematic with extracted presc45
   * - Static phase error with mismatch before trim, absolute, each control voltage (spe)
     - ≤ 150 ps
     - 70.57
     - 79.71
     - 62.6
     - not measured
     - met
     - pump bench, schematic with extracted presc45 (row at tt, ss, ff)
   * - Logic bench around the model, failed checks (logic_bench)
     - ≤ 0
     - 0
     - no corner
     - no corner
     - no corner
     - met
     - logic bench, rtl/ around the model (row at tt)
   * - Logic bench cases run, a calibration failure among them (logic_cases)
     - ≥ 8
     - 44
     - no corner
     - no corner
     - no corner
     - met
     - logic bench, rtl/ around the model (row at tt)
   * - Reset test in Icarus, outputs unknown after reset (logic_reset)
     - ≤ 0
     - 0
     - no corner
     - no corner
     - no corner
     - met
     - logic bench, rtl/ around the model (row at tt)
   * - Logic after the stock flow, worst setup slack (flow_setup)
     - ≥ 0 ns
     - 2.6781
     - no corner
     - no corner
     - no corner
     - met
     - flow bench, rtl/ around the model (row at tt)
   * - Logic after the stock flow, worst hold slack (flow_hold)
     - ≥ 0 ns
     - 0.1285
     - no corner
     - no corner
     - no corner
     - met
     - flow bench, rtl/ around the model (row at tt)
   * - Logic after the stock flow, router violations (flow_route)
     - ≤ 0
     - 0
     - no corner
     - no corner
     - no corner
     - met
     - flow bench, rtl/ around the model (row at tt)
   * - Logic after the stock flow, on-chip variation derate applied (flow_derate)
     - ≥ 5 %
     - 5
     - no corner
     - no corner
     - no corner
     - met
     - flow bench, rtl/ around the model (row at tt)
   * - Oscillator with its regulator, VCTRL held at the lock point, peak frequency deviation per volt of a 20 mV peak supply tone at 1 MHz (osc_pushing_1m)
     - ≤ 30 MHz/V
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - vco bench, schematic with extracted presc45
   * - Oscillator with its regulator, VCTRL held at the lock point, peak frequency deviation per volt of a 20 mV peak supply tone at 10 MHz (osc_pushing_10m)
     - ≤ 60 MHz/V
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - vco bench, schematic with extracted presc45
   * - Oscillator from EN, magnitude of the frequency error at the band search's first count window against the settled frequency (osc_wake)
     - ≤ 0.2 %
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - vco bench, schematic with extracted presc45
   * - Regulator loop with the ring as its load, phase margin at the ring's largest and smallest current (vreg_pm)
     - ≥ 45 °
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - vreg bench, not built
   * - Model after trim with the oscillator's measured supply transfer, largest CK phase error under a 20 mV peak supply tone, worst frequency from 0.2 to 20 MHz (ripple_pe)
     - ≤ 100 ps
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - model bench, model, parameters from the schematic with extracted presc45
   * - Model and logic in lock for 100 us under a 20 mV peak supply tone at the worst frequency, entries into LOST (ripple_losses)
     - ≤ 0
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - model bench, model, parameters from the schematic with extracted presc45
   * - Transistor loop from lock under a 20 mV peak supply tone at 2 MHz, largest phase error at the detector over two periods of the tone (ripple_loop)
     - ≤ 150 ps
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - ripple bench, not built (row at ss)
   * - Whole IP with every enable low and VCTRL at 1.3 V, supply current (standby)
     - ≤ 20 uA
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - standby bench, not built
   * - Quadrature line at its shortest delay, delay of the four stages at 1.0 GHz as a share of the period (dll_short)
     - ≤ 0.85
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - dll bench, not built
   * - Quadrature line at its longest delay, delay of the four stages at 800 MHz as a share of the period (dll_long)
     - ≥ 1.15
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - dll bench, not built
   * - Transistor DLL from QEN at its shortest delay to a quadrature error within 10 ps, worst of 800 and 1000 MHz (dll_lock)
     - ≤ 2 µs
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - dll bench, not built
   * - Transistor DLL in lock at 800, 900 and 1000 MHz, largest difference of a rising-edge spacing at the loads from a quarter period (qerr)
     - ≤ 5 ps
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - dll bench, not built
   * - Transistor DLL with mismatch at 1.0 GHz after it has settled, largest difference of a rising-edge spacing at the loads from a quarter period (qerr_mc)
     - ≤ 12 ps
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - qmc bench, not built (row at tt, ss, ff)
   * - Quadrature outputs at the loads in lock, duty cycle of each, 800 and 1000 MHz (qduty)
     - 45 to 55 %
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - dll bench, not built
   * - DLL, quadrature buffers into 50 fF each and their gates at 1.0 GHz in lock (qpower)
     - ≤ 3 mW
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - dll bench, not built (row at tt)
   * - Clock gates on PAD and the quadrature outputs, enable toggled at every phase of CK at 800 and 1000 MHz, output pulses high or low shorter than 45 % of the period (gate_runts)
     - ≤ 0
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - gate bench, not built
   * - Clock gates, enable changes judged, both directions, both frequencies (gate_toggles)
     - ≥ 128
     - not measured
     - not measured
     - not measured
     - not measured
     - pending
     - gate bench, not built
   * - Bias, NBIAS, PBIAS and NPUMP within 1 % of their operating point, from a 1 us supply ramp and from EN (bias_start)
     - ≤ 3 µs
     - 1.741
     - 2.142
     - 1.438
     - 1.678
     - met
     - bias bench, schematic
   * - Bias after start-up, NBIAS and PBIAS against their operating point, NPUMP against VDD/3 over four times R1 (bias_current)
     - ≤ 5 %
     - 0.947
     - 1.172
     - 1.115
     - 1.049
     - met
     - bias bench, schematic
   * - Bias with EN low, supply current of the cell (bias_off)
     - ≤ 500 nA
     - 0.35
     - 3.96
     - 0.26
     - 69.13
     - met
     - bias bench, schematic
   * - Force path from power-up, EN and FORCE together on a discharged filter, REF cycles to stay within 1 mV of the 0.9 V tap (vforce_start)
     - ≤ 295 cycles
     - 49.7
     - 64.7
     - 38.2
     - 37.6
     - met
     - vforce bench, schematic
   * - Force path, REF cycles to stay within 1 mV of the tap on VCTRL and VC1, the sequencer's steps and the longest step into each tap (vforce_settle)
     - ≤ 64 cycles
     - 35.8
     - 43.1
     - 28.3
     - 24.6
     - met
     - vforce bench, schematic
   * - Force path, largest error of VCTRL and VC1 from the tap while the sequencer counts, 32 REF cycles judged after each wait (vforce_error)
     - ≤ 1 mV
     - 0.005
     - 0.02
     - 0.003
     - 0.002
     - met
     - vforce bench, schematic
   * - Force path, step on VCTRL from before FORCE falls to 5 REF cycles after (vforce_release)
     - ≤ 1 mV
     - 0.363
     - 0.371
     - 0.388
     - 0.509
     - met
     - vforce bench, schematic
   * - Pad driver at 1.0 GHz from the ring, duty cycle at the 0.5 pF pad (buf_duty)
     - 45 to 55 %
     - 50.14
     - 49.12
     - 53.62
     - 52.54
     - met
     - buf bench, schematic with extracted presc45
   * - Pad driver at 1.0 GHz from the ring, slower of the 20 to 80 % rise and fall at the 0.5 pF pad (buf_edges)
     - ≤ 150 ps
     - 78.8
     - 91.8
     - 67.9
     - 75.7
     - met
     - buf bench, schematic with extracted presc45
   * - Ring control chain noise referred to VCTRL at 1 MHz, band nearest 1.0 GHz at 0.9 V, VCTRL for 1.0 GHz (chain_noise)
     - ≤ 49 nV/√Hz
     - 40.6
     - not run
     - not run
     - not run
     - met
     - chain bench, schematic with extracted presc45 (row at tt)
   * - Width check on the detector, smaller of the REF-to-FB offsets that give WIDE, REF leading and FB leading (pwchk_lead_min)
     - ≥ 0.4 ns
     - 0.725
     - 0.985
     - 0.555
     - 0.615
     - met
     - pwchk bench, schematic
   * - Width check on the detector, larger of the REF-to-FB offsets that give WIDE, REF leading and FB leading (pwchk_lead_max)
     - ≤ 1.4 ns
     - 0.745
     - 1.005
     - 0.565
     - 0.625
     - met
     - pwchk bench, schematic
   * - Width check, WIDE falls after a narrow pulse that follows a wide one and rises after a wide one that follows a narrow one (pwchk_toggle)
     - ≤ 0 checks
     - 0
     - 0
     - 0
     - 0
     - met
     - pwchk bench, schematic
   * - Transistor loop after the 2 ns step, REF cycles judged locked (within 250 ps) at which WIDE reads high at the next REF edge (loop_wide)
     - ≤ 0 cycles
     - 0
     - 0
     - 0
     - 0
     - met
     - loop bench, schematic with extracted presc45
   * - Static phase error without mismatch, absolute, each control voltage and trimmed code (spe_systematic)
     - ≤ 100 ps
     - 37.1
     - 38.84
     - 37.26
     - 27.45
     - met
     - pump bench, schematic with extracted presc45

.. end generated rows

5.1 Loop
--------

The loop bandwidth is the open-loop unity-gain frequency, and the phase margin includes the
sampling delay and the ring's control lag. The transistor loop starts at N = 20 from a preset band,
code and VCTRL, with REF advanced by 2 ns, and its lock count is the number of REF cycles to the
tenth consecutive cycle within 250 ps.

The bandwidth, phase margin and lock voltage below are those of a band search and trim at the same
temperature and supply. The band and code are kept while the loop stays locked, so a change of
temperature across the operating range after the calibration moves the bandwidth outside 1.5 to
3 MHz, can take the margin below 55° and can put the lock voltage outside 0.5 to 1.3 V. Writing
START after such a change calibrates again.

.. begin generated loop

The loop at each N, as the model sets it after band search and trim, is given in the table below.

.. list-table:: Loop after band search and trim at each N
   :header-rows: 1

   * - Corner
     - N
     - Band
     - Code
     - Clamped
     - Lock VCTRL (V)
     - Kvco at lock (MHz/V)
     - Icp (µA)
     - Bandwidth (MHz)
     - Phase margin (°)
     - −3 dB (MHz)
     - Peaking (dB)
   * - tt
     - 16
     - 4
     - 4
     - no
     - 0.9855
     - 337.12
     - 40.393
     - 1.9959
     - 68.194
     - 3.1252
     - 0.678
   * - tt
     - 17
     - 3
     - 4
     - no
     - 0.8745
     - 381.34
     - 40.34
     - 2.1183
     - 67.523
     - 3.3908
     - 0.649
   * - tt
     - 18
     - 2
     - 4
     - no
     - 0.7922
     - 410.8
     - 40.256
     - 2.1496
     - 67.346
     - 3.4606
     - 0.642
   * - tt
     - 19
     - 2
     - 5
     - no
     - 0.9153
     - 396.15
     - 50.431
     - 2.4492
     - 65.557
     - 4.1626
     - 0.584
   * - tt
     - 20
     - 2
     - 5
     - no
     - 1.0452
     - 373.92
     - 50.451
     - 2.2051
     - 67.027
     - 3.5861
     - 0.63
   * - ss
     - 16
     - 2
     - 8
     - no
     - 1.1038
     - 176.64
     - 65.427
     - 1.9968
     - 67.094
     - 3.2566
     - 0.531
   * - ss
     - 17
     - 1
     - 8
     - no
     - 0.8107
     - 227.76
     - 65.413
     - 2.4025
     - 64.051
     - 4.2244
     - 0.464
   * - ss
     - 18
     - 1
     - 8
     - no
     - 1.0429
     - 199.29
     - 65.459
     - 2.0032
     - 67.048
     - 3.2713
     - 0.53
   * - ss
     - 19
     - 0
     - 8
     - no
     - 0.7313
     - 248.14
     - 65.3
     - 2.341
     - 64.526
     - 4.0736
     - 0.473
   * - ss
     - 20
     - 0
     - 9
     - no
     - 0.9408
     - 228.2
     - 73.609
     - 2.3071
     - 64.785
     - 3.991
     - 0.478
   * - ff
     - 16
     - 7
     - 3
     - no
     - 0.9304
     - 494.87
     - 37.586
     - 2.2994
     - 66.943
     - 3.6843
     - 0.788
   * - ff
     - 17
     - 6
     - 3
     - no
     - 0.9337
     - 514.2
     - 37.589
     - 2.2503
     - 67.156
     - 3.5772
     - 0.8
   * - ff
     - 18
     - 5
     - 3
     - no
     - 0.9066
     - 551.34
     - 37.566
     - 2.2766
     - 67.043
     - 3.6344
     - 0.793
   * - ff
     - 19
     - 4
     - 3
     - no
     - 0.8829
     - 587.59
     - 37.538
     - 2.2963
     - 66.957
     - 3.6774
     - 0.788
   * - ff
     - 20
     - 4
     - 3
     - no
     - 0.9693
     - 570.71
     - 37.618
     - 2.1281
     - 67.659
     - 3.3185
     - 0.833
   * - ff_hot
     - 16
     - 6
     - 9
     - no
     - 0.7731
     - 192.55
     - 95.112
     - 2.4446
     - 65.844
     - 4.0803
     - 0.706
   * - ff_hot
     - 17
     - 5
     - 9
     - no
     - 0.7575
     - 202.39
     - 95.08
     - 2.4185
     - 65.981
     - 4.0186
     - 0.711
   * - ff_hot
     - 18
     - 4
     - 9
     - no
     - 0.7524
     - 215.25
     - 95.07
     - 2.4286
     - 65.928
     - 4.0424
     - 0.709
   * - ff_hot
     - 19
     - 4
     - 10
     - no
     - 1.0025
     - 185.14
     - 105.81
     - 2.209
     - 67.027
     - 3.541
     - 0.759
   * - ff_hot
     - 20
     - 3
     - 10
     - no
     - 0.8489
     - 217.33
     - 105.745
     - 2.4539
     - 65.796
     - 4.1023
     - 0.704

The model's cold start and phase steps are given in the table below.

.. list-table:: Cold start and phase steps of the model
   :header-rows: 1

   * - Corner
     - Cold start, worst N (µs)
     - Lock after 2 ns lead (cycles)
     - Lock after 2 ns lag (cycles)
     - Slowest pump wake (ns)
     - Ring control lag (ns)
   * - tt
     - 33.17
     - 16
     - 16
     - 418.923
     - 1.1732
   * - ss
     - 35.81
     - 16
     - 16
     - 505.026
     - 1.3342
   * - ff
     - 33.17
     - 16
     - 16
     - 365.557
     - 1.1044
   * - ff_hot
     - 33.17
     - 16
     - 15
     - 357.692
     - 1.317

The transistor loop at each corner is given in the table below.

.. list-table:: Transistor loop at N = 20 after a 2 ns step
   :header-rows: 1

   * - Corner
     - Band
     - Code
     - Preset VCTRL (V)
     - Trim gain (MHz/V)
     - Preset error (%)
     - Lock (cycles)
     - Model lock (cycles)
     - Model against transistors (%)
     - Power (mW)
   * - tt
     - 2
     - 5
     - 1.0415
     - 396.8
     - −0.0493
     - 16
     - 16
     - 3.13
     - 5.75
   * - ss
     - 0
     - 8
     - 0.9388
     - 231.3
     - −0.0584
     - 17
     - 17
     - 3.03
     - 5.153
   * - ff
     - 4
     - 3
     - 0.9689
     - 575.1
     - −0.0294
     - 17
     - 16
     - 5.7
     - 6.306
   * - ff_hot
     - 3
     - 9
     - 0.8484
     - 210.4
     - −0.0553
     - 16
     - 16
     - 4.64
     - 6.08

The lock point, ripple and reference spur of the pump's cells are given in the table below.

.. list-table:: Lock point, ripple and reference spur on the pump's cells
   :header-rows: 1

   * - Corner
     - N
     - Band
     - Code
     - Lock VCTRL (V)
     - Local Kvco (MHz/V)
     - Ripple at fref (µV)
     - Offset of no drift (ps)
     - Spur (dBc)
   * - tt
     - 16
     - 4
     - 4
     - 0.9844
     - 334.52
     - 37.47
     - −18.94
     - −78.04
   * - tt
     - 20
     - 2
     - 5
     - 1.054
     - 374.34
     - 25.506
     - −20.08
     - −80.4
   * - ss
     - 16
     - 2
     - 8
     - 1.1
     - 178.02
     - 11.931
     - −16.66
     - −93.46
   * - ss
     - 20
     - 0
     - 8
     - 0.9515
     - 228.88
     - 32.796
     - −8.35
     - −82.49
   * - ff
     - 16
     - 7
     - 3
     - 0.9302
     - 494.13
     - 45.977
     - −5.45
     - −72.87
   * - ff
     - 20
     - 4
     - 3
     - 0.9723
     - 569.81
     - 42.028
     - −13.6
     - −72.41
   * - ff_hot
     - 16
     - 7
     - 9
     - 1.0025
     - 161.38
     - 11.686
     - −10.86
     - −94.49
   * - ff_hot
     - 20
     - 3
     - 9
     - 0.8634
     - 218.96
     - 25.152
     - −1.36
     - −85.18

.. end generated loop

6. Tuning curves
================

The tuning curves of the eight bands at tt are shown below.

.. figure:: tuning_curves.png

   Tuning curves of the eight bands at tt, schematic with extracted presc45. Drawn by `make vco`
   on a fresh clone at commit 88b9a7f, whose circuits and ring start are those of the tables' run.

The search picks the band whose count at 0.9 V is nearest N·fref, and every band overlaps its
neighbours, so the control voltage in lock stays well inside 0.5 to 1.3 V.

.. begin generated tuning

The frequency and gain of each band, and the supply pushing, are given in the table below.

.. list-table:: Frequency at VCTRL 0.9 V (MHz) and trim gain from 0.7 to 1.1 V (MHz/V) of each band, and supply pushing
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
     - ff_hot
   * - 0
     - 1196.2, 447.6
     - 991.2, 231.3
     - 1409, 733.6
     - 1269, 245
   * - 1
     - 1064.7, 425.4
     - 870.4, 217.4
     - 1276.3, 697.8
     - 1174.8, 232.7
   * - 2
     - 944.4, 396.8
     - 761.3, 201.1
     - 1148.9, 654.1
     - 1080.2, 219.9
   * - 3
     - 860, 373.7
     - 686.3, 187.1
     - 1059.8, 620.7
     - 1011, 210.4
   * - 4
     - 768.7, 345.5
     - 607.7, 172.1
     - 958.3, 575.1
     - 928.9, 197.6
   * - 5
     - 712, 326.3
     - 558.3, 160.8
     - 895.6, 547
     - 877.3, 188.6
   * - 6
     - 657, 306.8
     - 511.7, 150.4
     - 832.5, 516.8
     - 823.8, 179.1
   * - 7
     - 614.6, 290.9
     - 476.1, 141.8
     - 784.8, 491.8
     - 782.7, 171.2
   * - Pushing (MHz/V)
     - 232.8
     - 431.1
     - 33.1
     - 404.1

.. end generated tuning

7. Lock transient
=================

The lock transient after a 2 ns phase step at tt is shown below, with the model's phase error
beside the transistor loop's.

.. figure:: lock_transient.png

   VCTRL and the phase error at tt, N = 20, after a 2 ns step, schematic with extracted presc45
   and the model at the parameters that the same bench measured. Drawn by `make loop` on a fresh
   clone at commit a532a89, whose circuits and loop bench figures are those of the tables' run.

The model is compared with the transistors on the phase error over cycles 1 to 40, and the
largest difference is given as a share of the step in section 5.1.

8. Phase noise and random jitter
================================

ngspice has no periodic noise analysis, and its devices are silent in transient. The random jitter
is therefore an estimate from ISF and .noise. The ISF of each ring node comes from charge kicks
in one transient, .noise at 24 points of the settled cycle gives the current of each device, and
the control chain and R1 are referred to VCTRL. Each source is shaped by the loop's transfer at
its corner and integrated from 10 kHz to 25 MHz, and the sources add in power.

.. figure:: phase_noise.png

   Phase noise estimate at tt by source, from ISF and .noise on the schematic with extracted
   presc45. Drawn by benches/noise.py --plot from the noise bench of the CI run at a532a89, whose
   noise figures equal those of the tables' run.

.. begin generated noise

The sources of the estimate at tt are given in the table below.

.. list-table:: Random jitter estimate from ISF and .noise at tt by source, 10 kHz to 25 MHz
   :header-rows: 1

   * - Source
     - Share of the jitter power (%)
     - Alone (ps rms)
   * - Ring devices, through their ISF
     - 43.9
     - 4.02
   * - Pump output noise, weighted by its on-time
     - 39
     - 3.79
   * - Control chain, referred to VCTRL
     - 14.6
     - 2.32
   * - R1, through the filter to VCTRL
     - 1.99
     - 0.856
   * - Divider edges
     - 0.41
     - 0.389
   * - Detector edges
     - 0.14
     - 0.226
   * - All sources in power
     - 100
     - 6.073

The operating point of that estimate is given in the table below.

.. list-table:: Operating point of the noise estimate
   :header-rows: 1

   * - Corner
     - Band
     - Code
     - Lock VCTRL (V)
     - Kvco (MHz/V)
     - Bandwidth (MHz)
     - L(1 MHz) (dBc/Hz)
     - L(10 MHz) (dBc/Hz)
     - ISF, 1 and 2 fC apart (% rms)
   * - tt
     - 2
     - 5
     - 1.0415
     - 373.85
     - 2.2049
     - −97.23
     - −111.7
     - 1.33

The estimate at each corner where it was run is given in the table below.

.. list-table:: Random jitter estimate from ISF and .noise, 10 kHz to 25 MHz, at 1.0 GHz
   :header-rows: 1

   * - Corner
     - Estimate (ps rms)
     - Ring (%)
     - Pump (%)
     - Chain (%)
     - Run, source
   * - tt
     - 6.073
     - 43.9
     - 39
     - 14.6
     - noise bench of this run, schematic with extracted presc45
   * - ss
     - 6.076
     - 48.5
     - 41.5
     - 7.85
     - `make noise-corners`, runs/noise-ss.txt as committed at 7ada596 (2026-12-23), schematic with extracted presc45
   * - ff_hot
     - 4.907
     - 60.2
     - 27.5
     - 7.13
     - `make noise-corners`, runs/noise-ff_hot.txt as committed at 7ada596 (2026-12-23), schematic with extracted presc45

.. end generated noise

9. Supply pushing
=================

The ring has no supply rejection of its own, and nothing in the design rejects supply noise above
the loop bandwidth. The vco bench holds VCTRL at the lock point of 1.0 GHz and steps VDD by 30 mV
and back. The pushing at each corner is the last row of the band table in section 6. At the
pushing of ss, 5 mV of ripple at 50 MHz gives a sideband near −33 dBc, so the supply of the ring
must be kept clean. A regulated ring supply is outside the specification and is not built.

10. Prescaler layout
====================

presc45 is drawn by layout/presc45.tcl, a Magic script that places the PDK's device generators at
the schematic's sizes and wires them by hand (`make layout` writes build/layout/presc45.gds). The
pfets stand in one row over a shared n-well and the nfets in a row below, with the routing channel
between them in metal2. CK runs on one 0.4 µm spine to every clocked device, and the state node QB
has its own 0.6 µm track. VDD and VSS are metal1 rails over full-width tap strips.

.. figure:: presc45_layout.png

   presc45 layout, pfets above, nfets below, metal2 channel between. Drawn by `make layout-plot`
   with KLayout.

The drawn block is signed off alone by signoff/presc45.toml (kind analog). Its bench runs the
extracted prescaler with CK at 1.3 GHz and at 2.0 GHz through a driver like the ring's output
stage. Antenna and density rules are not run on the block.

.. begin generated presc45

The checks of the drawn prescaler are given in the table below.

.. list-table:: Sign-off of the drawn prescaler alone (SIGNOFF PASS), on its extracted layout
   :header-rows: 1

   * - Check
     - Status
     - Result
   * - DRC
     - pass
     - no violation
   * - LVS
     - pass
     - 35 devices and 5 ports match
   * - Extraction
     - pass
     - 109.3 fF and 0 resistors of wiring in build/signoff/presc45/netlists/presc45.spice
   * - Area
     - figure
     - 710.2 µm²
   * - Extracted wiring
     - figure
     - 109.3 fF
   * - presc45_1g3
     - pass
     - 0 (at most 0) at ss
   * - presc45_periods
     - pass
     - 60 (at least 32) at ss
   * - corners
     - pass
     - tt, ss, ff

.. end generated presc45

11. Power
=========

Power is read in the transistor loop at tt, N = 20, in lock after the phase step, over the last ten
REF cycles, with the buffer and the pad load. Each block draws through its own 0 V source from the
supply in the bench's copy of the top netlist, and the sum of the blocks must agree with the supply
within 1 %. The control logic is not in that run, and its share is the flow's estimate.

.. begin generated power

The power of each block at 1.0 GHz in lock at tt, from the loop bench of this run at tt, on the
schematic with the extracted presc45, is given in the table below.

.. list-table:: Power by block
   :header-rows: 1

   * - Block
     - Power (mW)
     - Share of the supply (%)
   * - bias
     - 0.11033
     - 1.92
   * - pfd
     - 0.048282
     - 0.84
   * - pwchk
     - 0.021115
     - 0.367
   * - cp
     - 0.47391
     - 8.24
   * - vforce
     - 1.4767×10^−6
     - 2.57×10^−5
   * - vco
     - 2.4595
     - 42.8
   * - presc45
     - 0.18275
     - 3.18
   * - pscnt
     - 0.045252
     - 0.787
   * - buf
     - 2.4092
     - 41.9
   * - Sum of the blocks
     - 5.7503
     - 100
   * - Supply (power_mw)
     - 5.75
     - 100
   * - Control logic (flow estimate, not in the supply)
     - 2.44
     - 42.4

.. end generated power

12. Control logic implementation
================================

The control logic is taken through the PDK's stock OpenROAD flow for sky130hd by one short script,
and must route with no violation and show no negative slack at the flow's slow and fast corners
with a 5 % derate.

.. begin generated flow

The control logic's figures after the flow are given in the table below.

.. list-table:: Control logic after the stock OpenROAD flow (sky130hd)
   :header-rows: 1

   * - Figure
     - Unit
     - Value
   * - Worst setup slack
     - ns
     - 2.6781
   * - Worst hold slack
     - ns
     - 0.1285
   * - Router violations
     - count
     - 0
   * - On-chip variation derate applied
     - %
     - 5
   * - Cell area
     - µm²
     - 23146
   * - Power
     - mW
     - 2.44

.. end generated flow

13. Open items
==============

The rows that are not met, with their reasons, and the logic bench's listed misses are listed
below, as the run reports them.

.. begin generated open

The open items of the run are listed below.

- osc_pushing_1m: not measured: the regulated ring supply is not built yet, and the vco bench has no supply-tone run
- osc_pushing_10m: not measured: the regulated ring supply is not built yet, and the vco bench has no supply-tone run
- osc_wake: not measured: the vco bench has no wake run yet; it comes with the regulated ring supply
- vreg_pm: not measured: the regulator is not built yet
- ripple_pe: not measured: the model has no supply transfer of the oscillator yet; it comes with the regulated ring supply
- ripple_losses: not measured: the model has no supply transfer of the oscillator yet; it comes with the regulated ring supply
- ripple_loop: not measured: the ripple bench is not built yet; it comes with the regulated ring supply
- standby: not measured: the standby bench is not built yet; it comes with the regulated ring supply
- dll_short: the quadrature output is not built yet
- dll_long: the quadrature output is not built yet
- dll_lock: the quadrature output is not built yet
- qerr: the quadrature output is not built yet
- qerr_mc: the quadrature output is not built yet
- qduty: the quadrature output is not built yet
- qpower: the quadrature output is not built yet
- gate_runts: the quadrature output and its clock gates are not built yet
- gate_toggles: the quadrature output and its clock gates are not built yet

.. end generated open

The known differences below miss no binding row.

- The cold start of the model with rtl/ takes 33.17 µs at tt, ff and ff_hot and 35.81 µs at ss,
  within the 40 µs stretch row, since the first lock needs three windows that the width check
  finds phase-good (section 3.3). Before the width check it took 48.53 and 51.17 µs.
- The forwarded clock is not gated during calibration, so the far die sees every search step.
- The ring has no supply rejection of its own (section 9).
