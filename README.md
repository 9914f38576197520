# caylock

caylock is an 800 to 1000 MHz integer-N charge-pump PLL in SKY130 at 1.8 V. It makes the forwarded
clock of a die-to-die link from a 50 MHz reference with N = 16 + S (S = 0 to 4), and reports lock and
band health to the host through a frequency monitor. The prescaler is an E-TSPC synchronous 4/5
counter clocked directly by a three-stage current-starved ring.

## 1. Block diagram

```
 REF ──► pfd ──UP/DN──► cp ──┬──► VCTRL ──► vco ──CK──┬──► buf ──► PAD (0.5 pF)
          ▲              ▲   │ lpf (VCTRL, VC1)  ▲ BAND │
          │ FB           │ICP│    ▲              │      ▼
          └──── pscnt ◄──┴───┼──PO── presc45 (E-TSPC 4/5) ◄── CK
                 (÷4, S)  MOD┘   vforce (buffered tap onto VCTRL and VC1)
 bias ──► NBIAS, PBIAS to vco, vforce and cp ──► NPUMP (k·VDD over a replica of R1) to cp
 pfd ──ACT (UP or DN)──► pwchk ──WIDE (last pulse longer than its delay)──► caylock_ctrl
 caylock_ctrl (REF domain) ◄── FB, WIDE; ──► EN, RSTB, VCO_EN, CP_EN, FORCE, FSEL, BAND, ICP, S; host bus
```

Each block is one hand-written SPICE subcircuit in circuits/, and circuits/caylock.spice joins them.

| Cell | Ports | Function |
|---|---|---|
| bias | VDD VSS EN NBIAS PBIAS NPUMP | Beta multiplier with start-up (10 µA), pump reference (VDD/3)/Rrep with Rrep a replica of R1 |
| pfd | VDD VSS REF FB UP UPB DN DNB ACT | Tristate detector, reset pulse 160 to 280 ps, ACT = UP or DN from a minimum NAND of the drivers' inputs, buffered |
| pwchk | VDD VSS EN ACT WIDE | Width check. Each ACT pulse sets a latch whose delayed edge (0.92 ns at tt) samples ACT into a static flip-flop, so WIDE is 1 when the last pulse outlasted the delay. EN low sets WIDE |
| cp | VDD VSS EN UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 NBIAS PBIAS NPUMP VCTRL | Current steering with a buffered dummy node, ICP = code × 10 µA at tt (codes 1 to 15) |
| lpf | VCTRL VC1 VSS | R1 = 15 kΩ, C1 = 54 pF, C2 = 0.5 pF at tt |
| vforce | VDD VSS FORCE FSEL0 FSEL1 FSEL2 NBIAS VCTRL VC1 | Ratiometric taps at 0.5 to 1.3 V, buffered onto VCTRL and VC1 by an amplifier of six output units |
| vco | VDD VSS EN VCTRL BAND0 BAND1 BAND2 NBIAS PBIAS CK | Three-stage current-starved ring, 3-bit MIM band bank (unit 1.54 µm square), control current of a filtered fixed part and a degenerated V-to-I stage (section 2.1), bias filters bypassed while EN is low |
| presc45 | VDD VSS CK MOD PO | E-TSPC 4/5 counter, divides by 5 while MOD is high; drawn in Magic (section 3) |
| pscnt | VDD VSS PO RSTB S0 S1 S2 MOD FB | TSPC program (÷4) and swallow counters |
| buf | VDD VSS IN OUT | Four tapered inverters into the 0.5 pF pad |

The top level, caylock, has the ports given in the table below, in the order of its subcircuit.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V supply and ground |
| EN | in | Bias enable. While it is low, the width check holds WIDE high |
| VCO_EN | in | Oscillator enable |
| CP_EN | in | Pump enable |
| REF | in | 50 MHz reference |
| RSTB | in | Divider reset, active low |
| FORCE, FSEL0 to FSEL2 | in | Force path on, and its tap |
| BAND0 to BAND2 | in | Band, 0 the fastest |
| ICP0 to ICP3 | in | Pump code |
| S0 to S2 | in | Swallow count, N = 16 + S |
| VCTRL, VC1 | analog | Control voltage and the node of C1 |
| CK | out | Ring output |
| FB | out | Divider output, to the control logic |
| PAD | out | Forwarded clock at the 0.5 pF pad |
| WIDE | out | Width check of the detector's pulse, to the control logic. High when the last UP or DN pulse outlasted the check's delay (0.92 ns at tt), held until the next pulse |

The control logic (rtl/, in the REF domain) starts the blocks in order, searches the band, trims the
pump current, closes the loop and watches lock. Its model (model/) is a real-valued SystemVerilog
loop whose parameters all come from block simulations at one corner.

## 2. Results

The corners are tt (tt devices, 1.8 V, 27 °C), ss (ss devices, high R and C, 1.71 V, 125 °C), ff
(ff devices, low R and C, 1.89 V, −40 °C) and ff_hot (ff devices, low R and C, 1.71 V, 125 °C), where
the oscillator's gain is lowest and its slowest band is fastest. The prescaler presc45 is drawn
(section 3), and every bench that holds it simulates its extracted layout. The other blocks are
simulated from their schematics, with junction areas and estimated wire loads, and the model takes
its parameters from those simulations. "Schematic" in the tables below therefore means the
schematics with the extracted prescaler.

The tables below are the short form. The datasheet (doc/datasheet.rst) gives every row at each
corner with the figures that a PLL designer reads beside it, the register map, the operating
conditions and the power by block. Its electrical tables are written by `make datasheet` from the
run folder that `make test` leaves, and each names its run and source.

Every figure in the tables comes from one run, `bash .ci/run` on a clean clone with an empty HOME at
commit ad25327, which runs `signoff run` on signoff/caylock.toml and signoff/presc45.toml. The random
jitter at ss and ff_hot comes from `make noise-corners` (section 2.1 names its run). The run took
25.3 minutes on eight cores, 20.4 for the benches (the logic's flow among them) and 4.5 for the
faults. The verdict was SIGNOFF PASS for signoff/caylock.toml (36 of 36 rows met, every fault
caught) and for signoff/presc45.toml, and the cold start's stretch row is met. Two runs before it
missed the 30-minute aim (doc/failures.rst 7.14): at 4e5a09f the spur bench at tt and ss ran past
its 8-minute limit with 14 to 16 ngspice runs on the eight cores, so that run failed after 34.6
minutes, and at a10a5c0, with the runs held to one a core, it passed in 31.4 minutes. The run at
ad25327 moved the model bench's figures by its split tuning sweep (the bandwidth at tt from 1.89
to 2.00 MHz at its low end, since N = 18 now picks band 2); every other figure equals the run at
a10a5c0, and every row of the transistor benches in the table below equals the run at a532a89.
`signoff run --release` was run on each configuration outside CI, on the clone of the CI run at
ad25327, the two side by side with nothing else on the machine, and says SIGNOFF PASS for both
(signoff/caylock.toml in 26.3 minutes: 36 of 36 rows, 4 of 4 faults). The release runs on the
clone of the run at a532a89 had also said SIGNOFF PASS for both, after a first attempt there,
made while the crossings and a loop run shared the machine, stopped the loop and spur benches at
their minutes limits and said SIGNOFF FAIL.

The locked limits have since gained 17 rows, 8 for a regulated ring supply and 9 for the quadrature
output. Neither part is built, so each of those rows stands in signoff/pending and a release can't
be cut. `bash .ci/run` on a clean clone with an empty HOME at commit e128300 exited 0 in 29.2
minutes on eight cores (20.5 for the benches, 4.4 for the faults). It says SIGNOFF OPEN for
signoff/caylock.toml, with the 36 built rows met, every fault caught and the 17 new rows not
measured, and SIGNOFF PASS for signoff/presc45.toml. Every figure that the datasheet's tables took
from the run at ad25327 came out unchanged. The bandwidth and margin rows are for a trim at the
corner's own temperature and supply (datasheet section 5.1).

| Row | Limit | tt | ss | ff | ff_hot | Run, source |
|---|---|---|---|---|---|---|
| Covered span holding 900 MHz, low end (MHz) | ≤ 800 | 501.3 | 416.9 | 600.2 | 709.5 | vco bench, schematic |
| Covered span holding 900 MHz, high end (MHz) | ≥ 1000 | 1359.1 | 1073.3 | 1679.0 | 1355.0 | vco bench, schematic |
| Adjacent band overlap, worst pair (% of step) | ≥ 20 | 152.2 | 42.8 | 300.4 | 86.5 | vco bench, schematic |
| Prescaler miscounts at 1.3 GHz, S = 0 to 4 | 0 | | 0 | | | presc bench, extracted presc45 with schematic pscnt (row at ss) |
| Prescaler periods judged | ≥ 32 | | 195 | | | presc bench, extracted presc45 with schematic pscnt (row at ss) |
| Bandwidth after trim, N = 16 to 20 (MHz) | 1.5 to 3 | 2.00 to 2.45 | 2.00 to 2.40 | 2.13 to 2.30 | 2.21 to 2.45 | model bench, model |
| Phase margin after trim, N = 16 to 20 (°) | ≥ 55 | 65.6 | 64.1 | 66.9 | 65.8 | model bench, model (lowest) |
| −3 dB frequency (MHz), peaking (dB) | | 3.13 to 4.16, ≤ 0.68 | 3.26 to 4.22, ≤ 0.53 | 3.32 to 3.68, ≤ 0.83 | 3.54 to 4.10, ≤ 0.76 | model bench, model |
| Cold start to lock, worst N (µs) | ≤ 40 (stretch) | 33.17 | 35.81 | 33.17 | 33.17 | model bench, model with rtl/ (stretch row, met) |
| Pump code after trim, N = 16 and 20; clamped | | 4, 5; none | 8, 9; none | 3, 3; none | 9, 10; none | model bench, model with parameters from the schematic |
| Lock after a 2 ns step, N = 20 (REF cycles) | ≤ 40 | 16 | 17 | 17 | 16 | loop bench, schematic |
| Model against transistors, cycles 1 to 40 (%) | ≤ 20 | 3.13 | 3.03 | 5.70 | 4.64 | loop bench, model and schematic |
| Power at 1.0 GHz in lock, pad included (mW) | ≤ 20 | 5.750 | 5.153 | 6.306 | 6.080 | loop bench, schematic (row at tt) |
| Preset frequency error (%) | | −0.049 | −0.058 | −0.029 | −0.055 | loop bench, schematic |
| Band, pump code, clamp at the step (N = 20) | | 2, 5, 0 | 0, 8, 0 | 4, 3, 0 | 3, 9, 0 | loop bench, schematic |
| Static phase error with mismatch, worst of 10 samples (ps) | ≤ 150 | 70.6 | 79.7 | 62.6 | | pump bench, schematic (row at tt, ss, ff) |
| Static phase error without mismatch, worst (ps) | ≤ 100 | 37.1 | 38.8 | 37.3 | 27.5 | pump bench, schematic |
| Pump code for N = 16 and 20 on the bench's own trim | | 4, 5 | 8, 8 | 3, 3 | 9, 9 | pump bench, schematic |
| Reference spur, worse of N = 16 and 20 (dBc) | ≤ −30 (stretch ≤ −35) | −78.04 | −82.49 | −72.41 | −85.18 | spur bench, schematic |
| VCTRL ripple at fref, N = 16 and 20 (µV) | | 37.5, 25.5 | 11.9, 32.8 | 46.0, 42.0 | 11.7, 25.2 | spur bench, schematic |
| Local Kvco at lock, N = 16 and 20 (MHz/V) | | 335, 374 | 178, 229 | 494, 570 | 161, 219 | spur bench, schematic |
| Bias start-up within 1 % (µs) | ≤ 3 | 1.74 | 2.14 | 1.44 | 1.68 | bias bench, schematic |
| Bias currents against intended (%) | ≤ 5 | 0.95 | 1.17 | 1.12 | 1.05 | bias bench, schematic |
| Bias supply current with EN low (nA) | ≤ 500 | 0.35 | 3.96 | 0.26 | 69.1 | bias bench, schematic |
| Force from power-up, within 1 mV (REF cycles) | ≤ 295 | 49.7 | 64.7 | 38.2 | 37.6 | vforce bench, schematic |
| Force steps, within 1 mV (REF cycles) | ≤ 64 | 35.8 | 43.1 | 28.3 | 24.6 | vforce bench, schematic |
| Force error while counting (mV) | ≤ 1 | 0.005 | 0.020 | 0.003 | 0.002 | vforce bench, schematic |
| Step on VCTRL at release (mV) | ≤ 1 | 0.36 | 0.37 | 0.39 | 0.51 | vforce bench, schematic |
| Duty cycle at the pad, 1.0 GHz (%) | 45 to 55 | 50.1 | 49.1 | 53.6 | 52.5 | buf bench, schematic (ring's own CK: 51.4, 50.7, 54.2, 53.4) |
| Slower pad edge, 20 to 80 % (ps) | ≤ 150 | 78.8 | 91.8 | 67.9 | 75.7 | buf bench, schematic |
| Logic bench: unlisted failures, cases, unknown outputs | 0, ≥ 8, 0 | 0, 44, 0 | | | | logic bench, rtl/ around the model |
| Logic after the flow: setup, hold slack (ns), route violations, derate (%) | ≥ 0, ≥ 0, 0, ≥ 5 | 2.678, 0.129, 0, 5 | | | | flow bench, worse of the flow's slow and fast corners, routed with the flow's extraction (row at tt) |
| Random jitter, estimate from ISF and .noise, 10 kHz to 25 MHz (ps rms) | ≤ 12 | 6.07 | 6.08 | | 4.91 | noise bench, schematic (row at tt; ss and ff_hot by `make noise-corners` at 88b9a7f, before the width check) |
| Width check, REF-to-FB offset that sets WIDE, REF and FB leading (ns) | 0.4 to 1.4 | 0.725, 0.745 | 0.985, 1.005 | 0.555, 0.565 | 0.615, 0.625 | pwchk bench, schematic |
| WIDE high in the locked cycles after the 2 ns step; widest ACT pulse there (ps) | 0 | 0; 422.8 | 0; 440.2 | 0; 309.7 | 0; 467.8 | loop bench, schematic |
| Control chain noise referred to VCTRL at 1 MHz (nV/√Hz) | ≤ 49 | 40.6 | | | | chain bench, schematic (row at tt) |
| Supply pushing at 1.0 GHz, VCTRL held (MHz/V) | | 232.8 | 431.1 | 33.1 | 404.1 | vco bench, schematic |

![Lock transient at tt, N = 20, after a 2 ns step: VCTRL, and the phase error of the transistor loop
with the model's beside it](doc/lock_transient.png)

The plot is drawn by `make loop` from the loop bench at tt on the schematic with the extracted
prescaler (a fresh clone at commit a532a89, whose circuits and loop bench figures are those of the
CI run above), with the model run at
the parameters that the same bench measured. A first attempt at it ran beside the crossings and a
release run and stopped at the bench's 20-minute limit, and it was made again alone.

![Tuning curves of the eight bands at tt](doc/tuning_curves.png)

The tuning curves are drawn by `make vco` from the vco bench's sweep at tt on the schematic with the
extracted prescaler (a fresh clone at 88b9a7f, whose ring, buffer and prescaler are those of the
CI run above).

The loop bench's pump code is the trim rule applied to its own sweep, and the model bench's is the
code that rtl/'s trim reaches from simulated counts, so the two can differ by one. The lock counts of
the model bench at N = 20, the step in both signs, are 15 to 17 cycles.

Figures that moved since the CI run at 7b3c030 with the width check (section 6.1): the cold start
fell from 48.53 to 33.17 µs at tt and from 51.17 to 35.81 µs at ss, within its 40 µs stretch row
(doc/failures.rst 6.8, 6.9 and 6.12 hold the three attempts). The ACT gate on pfd's inner nodes and
the new devices moved the spur bench's ripple by a few µV (the reference spur from −84.16 to
−82.49 dBc at ss and from −87.17 to −85.18 dBc at ff_hot), power at tt by 0.03 mW (pwchk itself draws 21 µW), and the model's agreement with the
transistor loop by up to 0.2 %. The pump bench now takes the static phase error on the segment of
the charge curve that holds the crossing (doc/failures.rst 4.23), which reads the systematic error
up to 9.5 ps higher than the straight line did.

The crossing runs outside the sign-off corners (slow and cold at both supply limits, fast and hot at
the high supply, and passives against transistors) are in doc/crossings.rst, made by `make
crossings` (the vco, presc, model and pwchk benches at five crossings) on a fresh clone at a532a89,
whose model bench swept the eight bands in one run and read the width threshold on the detector's
pulses; they were not run again at ad25327 or since. Every row was met at every crossing in those
runs. Under the present limits a vco or model run at a crossing reads failed, because the vco bench
prints neither the supply-tone rows nor the wake row, and the model bench prints no supply-tone
rows. The slowest band's low end is highest at fast devices, 1.89 V
and 125 °C, where it reads 752.0 MHz against the 800 MHz row. The cold start is longest at −40 °C,
37.09 µs against its 40 µs stretch row (slow devices at both supplies, and fast devices with high
passives), and the width check's thresholds run from
0.545 ns (fast devices, 1.89 V, 125 °C) to 1.045 ns (slow devices, 1.71 V, −40 °C) against 0.4 to
1.4 ns. The vforce bench alone was run at ss, −40 °C and 1.71 V with six units, and meets its
rows there (61.9 cycles, 0.73 mV, doc/failures.rst 3.8).

No logic case is a listed miss. The case `slip` (doc/failures.rst 6.3) is flagged through the width
check since the change of section 6.1 (6.11). The datasheet, doc/datasheet.rst, gives every row at
each corner from the same run and the power by block (written by `make datasheet`).

### 2.1 Ring control chain, random jitter and supply pushing

The ring's current is set by a control chain of two parts that meet at one summing node. A fixed
part, a 40 µA copy of the bias current, is filtered on its own branch (2.1 MΩ and two stacked 5 pF
MIM plates, 7.5 kHz) and reaches the summing node only through eight sinks degenerated to near
their resistors' 4kT/R. The tuning part is a wide lvt V-to-I device over 2.7 kΩ, so that its
transconductance and not its overdrive sets Kvco. Their sum, about 420 µA at 1.0 GHz, runs through
wide pfet and nfet diodes at l = 1 and 2 µm, and each starving device carries 0.7 of it. No filter
sits at the starving gates, so the only delay in the VCTRL path is the ring's own lag, 1.1 to
1.3 ns. The chain's noise referred to VCTRL was 1.80, 0.49 and 0.30 µV/√Hz at 0.1, 1 and 10 MHz
before, about 27 ps rms through the tt loop, and is now 0.113, 0.041 and 0.034 µV/√Hz in band 2 at
1.04 V. The three attempts that led there are in doc/failures.rst (1.9 to 1.16).

The estimate of random jitter from ISF and .noise at tt, on the schematic, is 6.08 ps rms from 10 kHz
to 25 MHz against 12 ps. The sources and their shares of the jitter power are given in the table
below.

| Source | Transfer to the output | Share (%) | Alone (ps rms) |
|---|---|---|---|
| Ring devices, through their ISF | high-pass, 1 − H | 43.8 | 4.02 |
| Pump output noise, on for 1.0 % of each cycle | low-pass, N·H | 39.0 | 3.79 |
| Control chain, referred to VCTRL | Kvco/f and 1 − H | 14.6 | 2.32 |
| R1 | band-pass, through the filter to VCTRL | 2.0 | 0.86 |
| Divider edges | low-pass, N·H | 0.4 | 0.39 |
| Detector edges | low-pass, N·H | 0.1 | 0.22 |

L(f) is −97.2 dBc/Hz at 1 MHz and −111.7 dBc/Hz at 10 MHz. The ISFs from kicks of 1 and 2 fC agree
within 1.3 % rms. These figures come from the CI run at ad25327, and equal those of the run at
a532a89 (noise bench at tt, band 2, Kvco
374 MHz/V at lock, 6.07 ps in all). The same bench gave 6.08 ps at ss (band 0, where the ring devices take 48.5 % and the chain 7.9 %; it
equals tt's figure only by chance) and 4.91 ps at ff_hot (`make
noise-corners` on a fresh clone at 88b9a7f, before the width check, runs/noise-ss.txt and
runs/noise-ff_hot.txt).
The ISF is sampled at ten kick phases a node. The noise bench at tt with twenty (a copy of the
project at c6d88f5 with that count changed, not committed) read the ring devices 3.7 % higher
(4.49 against 4.33 ps) and the whole estimate 1.5 % higher (6.83 against 6.73 ps), so the grid of
ten reads the estimate about 1.5 % low.

![Phase noise estimate at tt by source, from ISF and .noise on the schematic](doc/phase_noise.png)


The ring has no supply rejection of its own, and nothing in the design rejects supply noise above
the loop's bandwidth. The vco bench holds VCTRL at the lock point of 1.0 GHz and steps VDD by 30 mV
and back. The supply pushing at each corner is given in the table below (information, not a row).

| Corner | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| Supply pushing at 1.0 GHz (MHz/V) | 232.8 | 431.1 | 33.1 | 404.1 |

These come from the CI run at ad25327, and equal those of the run at a532a89. 5 mV of supply ripple at 431 MHz/V (ss) moves the ring by
2.2 MHz, a sideband near −33 dBc at
50 MHz, so the supply of the ring must be kept clean. A regulated ring supply is outside the
specification and is not built.

## 3. Prescaler layout

presc45 is drawn by layout/presc45.tcl, a Magic script that places the kit's device generators at
the schematic's sizes and wires them by hand-placed paths (`make layout` writes
build/layout/presc45.gds). The pfets stand in one row over a shared n-well and the nfets in a row
below, with the routing channel between them in metal2. CK runs on one 0.4 µm spine to every
clocked device, and the state node QB has its own 0.6 µm track. VDD and VSS are metal1 rails over
full-width tap strips, and every port is labelled on metal in the top cell.

![presc45 layout, pfets above, nfets below, metal2 channel between](doc/presc45_layout.png)

The plot is drawn by `make layout-plot` with KLayout. signoff/presc45.toml signs the drawn block
off alone (kind analog). Its bench runs the extracted prescaler with CK at 1.3 GHz and at 2.0 GHz
through a driver like the ring's output stage, MOD from a copy of pscnt's output inverter moved
when pscnt would move it, and PO loaded by the gates that PO drives in pscnt.

The drawn block passes DRC in the kit's KLayout deck and in Magic's full rules with no error, and
LVS (Magic and Netgen) matches its 35 devices and 5 ports. Its area is 710.2 µm², and Magic's
extraction gives 109.3 fF of wiring. The bench rows, all on the extracted layout, are these.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Miscounts at 1.3 GHz, S = 0 to 4 (row at ss) | 0 | 0 | 0 | 0 |
| Periods judged at 1.3 GHz, both moduli (row at ss) | ≥ 32 | 60 | 60 | 60 |
| Miscounts at 2.0 GHz (stretch) | 0 | 0 | 0 | 0 |

signoff/presc45.toml ends in SIGNOFF PASS, its layout fault caught.

The extracted wiring is larger than the schematic's old estimates (CK 16.3 fF against 6 fF, QB 6.9 fF
against 2.5 fF, doc/failures.rst 8.4). Antenna and density rules are not run on the block.

## 4. Getting started

On a fresh machine with the tools below on PATH, these commands serve a new user:

| Command | What it does |
|---|---|
| `make loop` | Runs the transistor loop at tt (preset, 2 ns phase step, lock count, power and the model beside it), draws doc/lock_transient.png and says which rows are met, missed or not measured |
| `make test` | The test command that CI calls: unit tests, then `signoff run` on each configuration in signoff/ |
| `make vco` | Sweeps the oscillator at tt and draws doc/tuning_curves.png |
| `make layout` | Draws presc45 in Magic into build/layout/presc45.gds (`make test` runs it first) |
| `make layout-plot` | Draws doc/presc45_layout.png from the layout with KLayout ($PYTHON_EXE) |
| `make noise` | Runs the noise bench at tt into runs/noise-tt.txt and draws doc/phase_noise.png |
| `make noise-corners` | Runs the noise bench at ss and ff_hot into runs/ |
| `make -j8 corners` | Runs the model and loop benches at the four corners into runs/, eight runs side by side |
| `make crossings` | Runs the crossing runs and writes doc/crossings.rst (not part of CI) |
| `bash .ci/run` | Checks the tools the machine carries, installs the Python packages (requirements.txt), then runs `make test` |

The project needs ngspice 45, Icarus Verilog (iverilog and vvp), Magic 8.3, Python 3.11 with the packages of
requirements.txt, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on the
machine, which the project needs and does not carry. Its last line gives the verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in
signoff/pending, which CI prints.

## 5. Benches

The benches are command benches of signoff/caylock.toml. They measure through the corner header and
cells netlist that signoff hands them, share no results and cache nothing.

| Bench | Cells | Figures | Run time |
|---|---|---|---|
| vco | bias, vco, presc45, buf | span_lo_mhz, span_hi_mhz, overlap_pct (BAND 0 to 7 at VCTRL 0.5 to 1.3 V), pushing_mhz_per_v | 107 to 144 s |
| chain | bias, vco, presc45, buf | chain_nv_1mhz, with 100 kHz and 10 MHz beside it (control chain referred to VCTRL) | 116 s |
| presc | presc45, pscnt | miscounts, periods (1.3 GHz through a driver, S = 0 to 4) | 185 s |
| model | all ten | bw_mhz, pm_deg, f3db_mhz, peaking_db, icp_code and icp_clamped for each N, cold_start_us, lock_cycles_lead and lock_cycles_lag, width_threshold_ns | 189 to 275 s |
| loop | all ten | lock_cycles, power_mw, preset_error_pct, icp_clamped, model_error_pct, wide_locked_cycles, act_locked_ps | 550 to 853 s |
| logic | rtl/, model/ | failures, cases, x_outputs | 206 s |
| pump | bias, pfd, cp, lpf, vco, presc45, buf | spe_ps (ten mismatch samples), spe_systematic_ps (nominal run), band and code for N = 16 and 20 | 35 to 80 s a run |
| spur | the pump's cells and vforce | spur_dbc, with the ripple, lock voltage and local Kvco for N = 16 and 20 | 201 to 333 s |
| bias | bias, vforce, lpf, cp, vco | settle_us, current_error_pct, off_current_na | 14 to 27 s |
| vforce | bias, vforce, lpf, cp, vco | start_cycles, settle_cycles, error_mv, release_mv | 62 to 75 s |
| pwchk | bias, pfd, cp, pwchk | ref_lead_ns, fb_lead_ns, lead_min_ns, lead_max_ns (smallest REF-to-FB offset that gives WIDE), act_threshold_ns, reset_delay_ps, toggle_errors | 75 to 103 s |
| buf | bias, vco, presc45, buf | duty_pct, edge_ps, with the ring's own duty cycle | 88 to 121 s |
| noise | all | rj_ps, share_*_pct and rj_*_ps of each source, pn_1mhz_dbc, pn_10mhz_dbc, isf_mismatch_pct | 463 s |
| flow | rtl/ | setup_slack_ns, hold_slack_ns (the worse of the slow and fast corners), route_violations, derate_pct, with area_um2, power_mw, cells and each corner's slack beside them | 362 s |
| presc45 (signoff/presc45.toml) | presc45 | miscounts, periods, miscounts_2g0 | about 20 s |

The run times are the wall-clock times of each bench at each corner in the CI run at ad25327, with
eight benches sharing the machine's eight cores (each ngspice run single-threaded, no more ngspice
runs at once than cores over every bench, the model and spur benches with up to four runs side by
side and the loop and noise benches with up to three, and the flow on a thread a core). The
presc45 time is that of the run at 88b9a7f.

model: the bench measures every block at its corner (the vco sweep of each band, the pump current
of each code at the lock voltage with its up/down mismatch and its wake after enable, the filter
values with every block loaded on its nodes, the force path's settling and current limit, the bias
filter's settling after release, the detector's reset delay, the ACT width at which the width check
sets WIDE, from two short runs of pwchk alone with ACT from a source, and the ring's control lag), writes them to one parameter file, and runs rtl/ around the model: the band search and the trim on
simulated counts, then the loop gain at each N from 16 to 20 and the cold start. Bandwidth is the
open-loop unity-gain frequency; the phase margin includes the sampling delay and the ring's lag.
The tuning sweep runs as two sweeps side by side (bands 0 to 3 and 4 to 7, each from its own ring
start), the block runs that do not need it run beside them, and the loaded filter and the lag
follow side by side, with at most four ngspice processes in the bench; the five cold starts run
side by side in Icarus. Over every bench at once, no more ngspice runs start than the machine has
cores: each run holds one of that many lock files while it lasts (pllbench/spice.py), because
sixteen runs on eight cores each took half as much CPU time again as eight did (doc/failures.rst
7.14). Every ring deck (the
sweeps, the lag, the loop, the pad and the noise runs) starts the ring from an operating point with
VCO_EN high and its three nodes held low, because a node held high leaves the floating plates of its
off band capacitors to pump up for microseconds once the ring runs (doc/failures.rst 1.17).

loop: the same script goes on to the transistor deck. It presets VCTRL and VC1 where its own sweep
gives N·fref, finds the first FB edge and the preset's frequency error in an open-loop run, and then
starts REF in phase with FB for four cycles and advances it by 2 ns. lock_cycles counts REF cycles
from the step to the tenth consecutive cycle within 250 ps, and power_mw is the supply power over the
last ten REF cycles with the buffer and the pad load. model_error_pct compares the model at that
corner's parameters, on the same preset and step, with the transistor phase error over cycles 1 to 40,
and the closed run ends at cycle 40. The model's parameters are measured beside the transistor runs.
The phase step keeps FORCE low and enables the pump and ring from the start, so the loop bench's
parameter file leaves out the force path, the pump wake and the bias filter, and the model stops
with a message if a bench asserts what the file lacks.

The closed run also records WIDE and ACT (UP or DN, inside the top level). The cycles judged
locked are those within 250 ps from the first of the ten that end the lock count. The width check's
verdict on each of their pulses is read at the next REF edge, where the control logic samples it.
wide_locked_cycles counts the verdicts that read high (0 expected), act_locked_ps is the widest ACT
pulse among those cycles, and wide_judged_cycles gives their number. wide_at_step is WIDE after the
step's first cycle, whose 2 ns pulse must read 1. The bench fails when WIDE or ACT can't be read or
no cycle is judged locked.

The width figures of the loop bench at each corner are given in the table below, on the schematic
with the extracted presc45, from the loop and pwchk benches of the CI run at ad25327. The loop
bench's own figures equal those of `signoff sim signoff/caylock.toml loop` at c83eb0a and 097c468,
which measured the threshold on the detector's pulses. The model's threshold (width_threshold_ns of
the model and loop benches) is the ACT width that sets WIDE with ACT from a source into pwchk alone;
the pwchk bench's act_threshold_ns is the ACT width there on the detector's own pulses, and the two
differ by 1 to 9 ps.

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| wide_locked_cycles | 0 | 0 | 0 | 0 |
| wide_judged_cycles | 33 | 32 | 32 | 33 |
| act_locked_ps | 422.8 | 440.2 | 309.7 | 467.8 |
| ACT threshold, from a source (width_threshold_ns) | 0.9145 | 1.2447 | 0.6944 | 0.8145 |
| ACT threshold, on the detector's pulses (pwchk act_threshold_ns) | 0.918 | 1.246 | 0.703 | 0.815 |
| wide_at_step | 1 | 1 | 1 | 1 |

logic: Icarus runs benches/logic/tb_logic.sv, which closes the loops of rtl/ around the model with
the parameters of tests/cases/model_tt.params (written by `make plant` from the model bench at tt,
whose first line names the run and commit, 802b7a5, where the bench still measured the width
threshold on the detector's pulses: 0.9176 ns against 0.9145 ns from the source runs of the bench at
ad25327, and its tuning table from one sweep of all eight bands),
the ring stepped twice a cycle. Its 44 cases are lock at
each N, the first lock within 6 windows of ACQUIRE, every CAL_FAIL reason including FB absent,
offsets of 1 % and 3 % after lock, the 1 % offset again with WIDE held low by the bench so that the
running sum alone must flag it, counts above 255 and above 1023, N written in every state that the
state table of section 6.1 names, a restart from LOCKED with STATUS read in every state, FB stopped
for 10 and 60 µs under AUTO, open loops at 0.1, 0.3 and 0.6 % from the target with the pump held
off, an open loop 0.05 % off after lock (a loss within 4 windows) and 0.15 % off in LOST (never
LOCKED again), WIDE held high through ACQUIRE, a pull-in from a first window at −2, LOST and its
relock, ICP_OVR with code 0, a three-cycle slip with the loop closed and with the pump held off,
each with its relock, an N out of range, a window edge during a two-byte read, and a reset test
that fails on any unknown output. Checks at the end of every case hold STATUS.LOCKED clear outside
LOCKED and every force release to the pump lead. No case is a listed miss.

pump: the bench searches the band and trims the code for N = 16 and N = 20 on the ring as the
logic would (band nearest N·fref at 0.9 V, secant gain between 0.7 and 1.1 V), then holds VCTRL and
VC1 at 0.5, 0.9 and 1.3 V through 100 Ω and runs pfd, cp and lpf with REF and FB through 1 kΩ at
FB offsets of −100, 0 and +100 ps. spe_ps is the offset where the straight line of net charge per
cycle crosses zero. The ten mismatch samples at tt, ss and ff give spe_ps, and the nominal run at
every corner gives spe_systematic_ps.

spur: the same search and trim, the lock voltage and local gain from two ring points 50 mV apart,
the offset of zero net charge with every block on VCTRL (vforce off included, so its leakage
counts), and then two free runs 10 ps apart, side by side, that give the offset of no drift and
VCTRL's ripple at fref there. N = 16 and N = 20 run side by side from the held run on. spur_dbc is 20·log10(Kvco·V(fref)/(2·fref)), the sideband of narrowband FM.

bias, vforce and buf: bias starts from a 1 µs supply ramp and from EN at a settled supply, with the
blocks it feeds as its load, and reads NBIAS, PBIAS and NPUMP through mirror devices against their
intended values (NPUMP is VDD/3 over four times the R1 of a copy of lpf). vforce forces the
sequencer's taps in its order (0.9, 0.7, 1.1 and 0.9 V) and then the longest step into each tap,
onto lpf, the disabled pump and the ring's input, and judges VCTRL and VC1 after 64 REF cycles and
at the release. buf runs from the ring's own CK at 1.0 GHz (band and VCTRL picked at that
corner), with presc45 on the same node and the 0.5 pF pad.

pwchk: the bench runs pfd, loaded by the pump's switches and 3 fF wires, with pwchk on
ACT, and REF and FB through 1 kΩ with 50 ps edges in cycles of 10 ns (the check settles within 4 ns
of a pulse at ss). A first run holds narrow pulses (REF and FB in step) and 2 ns pulses of both
signs in turn, then REF-to-FB offsets of 0.1 to 2.0 ns in steps of 100 ps with REF leading and with
FB leading. A second run steps 10 ps across each sign's change, and the threshold is the midpoint of
that step. act_threshold_ns is the ACT width there, and reset_delay_ps is the width of UP and DN for
edges in step. WIDE must also read 1 while EN is low (enable_errors). A third run drives pwchk
alone from a source, where each 100 ps pulse after a 2 ns one must clear WIDE (narrow_errors).

The bench's figures at each corner and at two crossings are given in the table below. They come
from `signoff sim signoff/caylock.toml pwchk` on the schematic at commit d5bc432, two runs side by
side, with `--at temp=-40 --at vdd=1.71` at ss and `--at temp=125 --at vdd=1.89` at ff.

| Figure | tt | ss | ff | ff_hot | ss, −40 °C, 1.71 V | ff, 125 °C, 1.89 V |
|---|---|---|---|---|---|---|
| Threshold, REF leading (ns) | 0.725 | 0.985 | 0.555 | 0.615 | 1.025 | 0.545 |
| Threshold, FB leading (ns) | 0.745 | 1.005 | 0.565 | 0.625 | 1.045 | 0.565 |
| ACT width at the change (ns) | 0.918 | 1.246 | 0.703 | 0.815 | 1.250 | 0.727 |
| Reset delay (ps) | 210.9 | 274.0 | 167.2 | 211.0 | 265.8 | 188.2 |
| Toggle, enable and narrow-pulse errors | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |

noise: the bench finds the band, code and lock voltage at 1.0 GHz by the pump bench's search and
trim, and measures the loop there (Icp, local Kvco, R1 and the loaded C1 and C2, the ring's lag and
half a REF cycle of sampling delay). The ISF of each ring node comes from one transient of 10
phases a node, each kicked with 1 fC and 2 fC of both signs, and one least-squares fit of the CK
edge trains gives every kick's phase step. Each pair of signs is averaged, which cancels the
ring's even-order answer. The bench fails when the two sizes' ISFs differ by more
than 15 % rms. The ring nodes are then held through 10 Ω at 24 points of the settled cycle, and
.noise gives the current that each ring device injects into each node, with its flicker part
apart. The control chain (bias cell, bias filters, fixed sinks, V-to-I device and diodes) is one source
referred to VCTRL by `noise/chain.py`. Ring devices are those with a terminal on a ring net, so a
starving device's channel counts through the ISF and the noise on its gate through the chain. The
pump's output noise with both sides on is weighted by its on-time, and R1 is taken at its own
.noise density. Each source is shaped by the loop's transfer at that corner and integrated from
10 kHz to 25 MHz, and the sources add in power. The detector's and the divider's edges come from
.noise with every net of their path frozen at its crossing, each referred to the detector's input.
`make noise` draws doc/phase_noise.png from the run's source table.


The project's own rows of these benches are in signoff/caylock.toml beside the locked ones, each
with its reason: bias_start (4 µs), bias_current (5 %), bias_off (500 nA), vforce_start (328
cycles), vforce_settle (64 cycles), vforce_error and vforce_release (1 mV), buf_duty (45 to 55 %),
buf_edges (150 ps, 20 to 80 %), spe_systematic (100 ps), pwchk_lead_min (0.4 ns),
pwchk_lead_max (1.4 ns), pwchk_toggle (none failed) and loop_wide (0 cycles).

Five planted faults are [[fault]] entries, each a patch in tests/faults/ that signoff applies to a
copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| fault_logic | lock judged on each window's count instead of the running sum | logic bench, logic_bench |
| fault_circuit_model | an R1 segment length in lpf.spice not copied to its replica in bias.spice | model bench, model_bw |
| fault_circuit | the swallow counter's stages load the thermometer code one place off, so MOD is high for S + 1 periods | presc bench, presc_1g3 |
| fault_chain | the V-to-I device and its degeneration left at their sizes from before the control current was doubled, so the stage gives half its transconductance against the same diode noise | chain bench, chain_noise |
| fault_layout (signoff/presc45.toml) | the state inverter's nfet gate drawn onto QB_N instead of QB in the layout script | LVS of the drawn prescaler |

benches/loop_behavioural.sp is the development loop on behavioural blocks that set the filter and the
trim constant.

## 6. Control logic

caylock_ctrl is the top of rtl/. It runs on REF alone, and its reset is released through two
flip-flops. Its ports are given in the table below.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 50 MHz reference, the logic's clock |
| rst_n | in | 1 | Asynchronous reset, active low |
| fb | in | 1 | Divider output, counted by a 10-bit Gray counter and read through a two-stage synchroniser |
| wide | in | 1 | Width check of the detector's pulses, 1 when the last UP or DN pulse outlasted its threshold. Read through a two-stage synchroniser whose flip-flops reset to 1 |
| addr | in | 4 | Register address |
| wdata | in | 8 | Write data |
| we | in | 1 | Write strobe, one REF cycle |
| re | in | 1 | Read strobe, one REF cycle |
| rdata | out | 8 | Read data, one cycle after re |
| en | out | 1 | Bias enable |
| rstb | out | 1 | Divider reset, active low |
| vco_en | out | 1 | Oscillator enable |
| cp_en | out | 1 | Pump enable, 48 REF cycles (960 ns) before the force is released |
| force_on | out | 1 | Force path onto VCTRL and VC1 |
| fsel | out | 3 | Force tap: 0 to 4 for 0.5, 0.7, 0.9, 1.1 and 1.3 V |
| band | out | 3 | Band, 0 the fastest |
| icp | out | 4 | Pump code, ICP = code × 10 µA at tt |
| s | out | 3 | Swallow count, N = 16 + S |

### 6.1 Sequence

START runs BIAS, VCO_ON, FB_WAIT, SEARCH (64-cycle windows, each band at 0.9 V), TRIM (256-cycle
windows at 0.7 and 1.1 V), CLOSE (FORCE at the 0.9 V tap, the pump enabled before the release),
ACQUIRE and LOCKED, or CAL_FAIL with a reason. Every force or band change is followed by a settling
wait before the next window. FB_WAIT counts FB in windows of 16 REF cycles and goes on to SEARCH at
the first window with 4 counts or more, so no search or trim ever runs on absent FB. The trim's code
is round(197 / (C11 − C07)) on signed counts, where the counts of FB already carry N, and the clamp
flag is set when the code falls outside 1 to 15. The waits and limits are given in the table below,
with the bench figure that each one must exceed.

| Wait or limit | REF cycles | Time | Bound |
|---|---|---|---|
| BIAS | 150 | 3.0 µs | Bias within 1 % in 2.14 µs at ss (bias bench) |
| Settling after a force or band change | 64 | 1.28 µs | Force steps within 1 mV in 43.1 cycles at ss, and in 61.9 at ss, −40 °C and 1.71 V (vforce bench) |
| Pump enabled before the release | 48 | 960 ns | Slowest pump wake 0.71 µs, code 15 |
| CLOSE | 112 | 2.24 µs | Settling, then the pump lead |
| FB check window | 16 | 320 ns | |
| FB wait | 64 windows | 20.5 µs | |
| ACQUIRE | 24 windows of 64 | 30.7 µs | First run of 3 windows, with 21 windows for the pull-in |
| Retries of an automatic recalibration | 3 | | |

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

| Event | Sequence |
|---|---|
| START in any state | BIAS, with the written N applied at the FB wait |
| N written in FB_WAIT, SEARCH, TRIM, CLOSE, ACQUIRE or LOST | FB_WAIT at once, with the new N applied, so a search in progress starts again |
| N written in RESET, BIAS or VCO_ON | The written value is kept and applied at the FB wait |
| N written in LOCKED or CAL_FAIL | The written value waits for the next START |
| Loss in LOCKED without AUTO (the sum outside ±2, or two windows in a row not phase-good) | LOST. The loop stays closed and is judged on every window, and LOCKED returns after 16 windows within ±1 of which the last three are phase-good |
| Loss in LOCKED with AUTO | FB_WAIT, a recalibration at the applied N |
| Loss within 64 windows of a recalibration's lock | CAL_FAIL, reason 2 |
| A recalibration that fails (any reason) | FB_WAIT again, at most 3 times, then CAL_FAIL with the last reason |
| No window of the FB wait with 4 counts | CAL_FAIL, reason 4 |

### 6.2 Registers

The register map is given in the table below. Only LOSS and ERR are sticky until read.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x0 | CTRL | write, read | 0 START (write 1 to start or restart; reads 0), 1 AUTO (recalibrate after a loss), 2 ICP_OVR (use the ICP register's code). ICP_OVR is refused, and ERR set, while the ICP register holds 0 |
| 0x1 | N | write, read | 4:0 N written, 16 to 20, 20 after reset. A value outside 16 to 20 is refused, sets ERR and keeps the old value |
| 0x2 | STATUS | read | 0 LOCKED, 1 LOSS (sticky, cleared by the read), 2 CAL_FAIL, 3 CLAMP, 4 ERR (sticky, cleared by the read), 5 BUSY, 6 OVERFLOW (the last window passed 1023). A flag raised in the cycle of the read stays raised |
| 0x3 | STATE | read | 3:0 state, 6:4 reason (codes below) |
| 0x4 | BAND | read | 2:0 band picked |
| 0x5 | ICP | write, read | 3:0 reads the code applied; a write sets the code used with ICP_OVR. A write of 0 is refused, sets ERR and keeps the old code |
| 0x6 | N_APPLIED | read | 4:0 N applied to the divider (16 + S), taken at each FB wait that START or an N write begins. A recalibration after a loss keeps it |
| 0x7, 0x8 | C07 | read | Count at the 0.7 V tap, 10 bits, low byte then high bits |
| 0x9, 0xA | C11 | read | Count at the 1.1 V tap, 10 bits, low byte then high bits |
| 0xB, 0xC | COUNT | read | Last window's count, 10 bits, low byte then high bits |
| 0xD to 0xF | | read | 0 |

The codes of STATE and of its reason field are given in the table below. BUSY is set from BIAS
to ACQUIRE and in FB_WAIT.

| Code | State | Reason |
|---|---|---|
| 0 | RESET | none |
| 1 | BIAS | no band reaches the target |
| 2 | VCO_ON | acquisition timeout |
| 3 | SEARCH | trim gain out of range |
| 4 | TRIM | FB absent |
| 5 | CLOSE | |
| 6 | ACQUIRE | |
| 7 | LOCKED | |
| 8 | CAL_FAIL | |
| 9 | FB_WAIT | |
| 10 | LOST | |

The addresses are in the package caylock_addr (rtl/caylock_addr.sv), which the register block and
the testbenches import. The reason codes are in the package caylock_reasons, which the sequencer and
the trim import. Reading the low byte of a pair latches its high bits, so a pair read across a
window edge does not tear.

### 6.3 Flow

caylock_ctrl is taken through the stock OpenROAD flow scripts on sky130hd by flow/run.sh, which
runs synthesis (Yosys with read_slang), floorplan, placement, clock tree, routing and the final
report into the work folder that it is given, with OpenROAD on one thread a core. flow/config.mk loads
two corners from the PDK's Liberty into every step, slow (ss, 100 °C, 1.60 V) and fast (ff,
−40 °C, 1.95 V), so that each repair and the final report see both. The core is sized from the
cell area at 30 % utilisation, hold is repaired to a margin of 0.1 ns, and the limits are counts
(50 repair iterations and 64 router iterations, with router seed 17). The stock timing repair after
the clock tree is replaced by flow/post_cts.tcl, which reads the SDC again once the tree is built,
so that the port delays count from the mean clock arrival at the registers, and then repairs and
legalises. flow/corners.tcl writes each corner's worst setup and hold slack beside the final report.
No file of the flow names a register or a state.

The constraints of flow/caylock_ctrl.sdc and their reasons are given in the table below.

| Constraint | Value | Reason |
|---|---|---|
| REF (ref_clk) | 20 ns | 50 MHz reference |
| FB (fb) | 8 ns (125 MHz) | The vco bench's span reaches 1667.6 MHz at ff, about 1680 MHz from the ring's held-low start, so FB runs up to 105 MHz at N = 16 during the band search. 8 ns leaves 19 % |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | Reference jitter and tree estimate |
| Derate | 5 %, early and late, on cell and net delays | On-chip variation |
| Inputs (addr, wdata, we, re, rst_n, wide) | 6.0 ns late, 0.5 ns early, from REF at the registers' mean arrival | A host on REF uses 30 % of the period for its clock-to-output and the wire, and 0.5 ns is its shortest clock-to-output |
| WIDE (wide) | No hold check | WIDE is asynchronous to REF and enters a two-stage synchroniser. The input delay above only keeps its wire to the first stage short |
| Outputs | 6.0 ns late, 0 ns early, from REF alike | The host's setup time and wire, and its hold time. The analog controls are held to the same budget |
| Port electrical | buf_2 drive on every input, 20 fF on every output, 1.0 ns maximum transition | A host's output stage and a few gates of load |
| FB to REF | 8 ns maximum delay without clock latency, no hold check | The Gray count must reach the two-stage synchroniser within one FB period, so that its first stage sees at most one bit change |
| REF to FB | 8 ns maximum delay without clock latency, no hold check | The reset release reaches the FB counter within one FB period |

The figures of the flow bench are given in the table below. They come from the CI run at ad25327
(the logic with its WIDE input, OpenROAD on eight threads), on the routed layout with the flow's
own extraction, and equal those of the run at a532a89 (three threads). The binding paths below
were read from the final report of the run at a532a89.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack (ns) | 2.678 | 6.268 |
| Worst hold slack (ns) | 0.441 | 0.129 |
| Power at the flow's default activity (mW) | 1.68 | 2.44 |

The router leaves 0 violations, and the detailed router reports no net over the antenna rules
after it has placed one diode, while the check that follows it still counts one violation, as it
did in the CI run at 7b3c030. The derate in the final SDC is 5 %. The logic holds 2084 cells in
23146 µm² (2041 cells and 22884 µm² in the CI run at 7b3c030). Setup binds at slow in the FB
counter's increment (2.68 ns left of its 8 ns), and hold binds at fast at the removal check of the
released reset on the monitor's window base. The power is OpenSTA's estimate at its default
switching activity, not a simulation. signoff does not time the logic itself, because the
configuration is of kind models, so these figures are the flow's own.

## 7. Loop model

model/ holds one module a block: caylock_detector (tristate detector with its reset delay),
caylock_pump (the measured current of each code with its up/down mismatch, its wake after enable,
and its compliance near the rails), caylock_filter (the exact R1-C1-C2 state update over each pump
pulse, and the force path with its time constant and current limit), caylock_oscillator (phase
integrating Kvco(VCTRL) from the band's tuning table, with the ring's control lag), caylock_divider
(whole cycles of N = 16 + S), caylock_loop_gain (the open-loop gain, bandwidth, −3 dB frequency,
peaking and phase margin in closed form), caylock_params (the parameter file reader) and
caylock_model, which joins them. tb_cold_start runs caylock_ctrl around the model, tb_phase_step
the 2 ns step, and tb_sequence a short sequence check. The ring's phase is integrated in eight
steps a cycle, or in as few as two when given +steps_per_cycle, which the model bench's cold
starts use because their counts and lock voltages come out the same.

## 8. Repository

| Path | Contents |
|---|---|
| circuits/ | one subcircuit per block and the top level |
| layout/ | Magic script of the drawn prescaler |
| rtl/ | control logic, one module a file |
| model/ | loop model and its testbenches |
| benches/ | bench scripts, the logic testbench and the behavioural development deck |
| pllbench/ | measurements (edges, phase error, lock count, power, tuning figures, divider counts, block parameters, model runs) |
| tests/ | unit tests of the measurements, cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configurations of the PLL and of the drawn prescaler, the locked limits and the pending list |
| crossings/ | the passive crossing corners, kept out of CI |
| doc/ | design review findings, design failures, the crossing table and plots |
| tools/ | plot scripts and the crossing runner |
