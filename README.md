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
```

Each block is one hand-written SPICE subcircuit in circuits/, and circuits/caylock.spice joins them.

| Cell | Ports | Function |
|---|---|---|
| bias | VDD VSS EN NBIAS PBIAS NPUMP | Beta multiplier with start-up (10 µA), pump reference (VDD/3)/Rrep with Rrep a replica of R1 |
| pfd | VDD VSS REF FB UP UPB DN DNB | Tristate detector, reset pulse 160 to 280 ps |
| cp | VDD VSS EN UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 NBIAS PBIAS NPUMP VCTRL | Current steering with a buffered dummy node, ICP = code × 5 µA at tt |
| lpf | VCTRL VC1 VSS | R1 = 15 kΩ, C1 = 36 pF, C2 = 1 pF at tt |
| vforce | VDD VSS FORCE FSEL0 FSEL1 FSEL2 NBIAS VCTRL VC1 | Ratiometric taps at 0.5 to 1.3 V, buffered onto VCTRL and VC1 |
| vco | VDD VSS EN VCTRL BAND0 BAND1 BAND2 NBIAS PBIAS CK | Three-stage current-starved ring, 3-bit MIM band bank, bias filter bypassed while EN is low |
| presc45 | VDD VSS CK MOD PO | E-TSPC 4/5 counter, divides by 5 while MOD is high |
| pscnt | VDD VSS PO RSTB S0 S1 S2 MOD FB | TSPC program (÷4) and swallow counters |
| buf | VDD VSS IN OUT | Four tapered inverters into the 0.5 pF pad |

## 2. Results

The figures below come from one `signoff run signoff/caylock.toml` (the vco, presc and loop benches)
on the schematics, with junction areas and estimated wire loads. No block is drawn yet, so no figure
comes from an extracted layout, and none comes from the model, which is not built yet. The corners are
tt (1.8 V, 27 °C), ss (1.71 V, 125 °C) and ff (1.89 V, −40 °C).

| Row | Limit | tt | ss | ff | Run, source |
|---|---|---|---|---|---|
| Covered span holding 900 MHz, low end (MHz) | ≤ 800 | 574 | 482 | 683 | vco bench, schematic |
| Covered span holding 900 MHz, high end (MHz) | ≥ 1000 | 1405 | 1128 | 1694 | vco bench, schematic |
| Adjacent band overlap, worst pair (% of step) | ≥ 20 | 176 | 51 | 323 | vco bench, schematic |
| Prescaler miscounts at 1.3 GHz, S = 0 to 4 | 0 | | 0 | | presc bench, schematic |
| Prescaler periods judged | ≥ 32 | | 195 | | presc bench, schematic |
| Lock after a 2 ns step, N = 20 (REF cycles) | ≤ 40 | 15 | 16 | 16 | loop bench, schematic |
| Power at 1.0 GHz in lock, pad included (mW) | ≤ 20 | 3.71 | 3.34 | 4.12 | loop bench, schematic (row at tt) |
| Preset frequency error (%) | | −0.076 | −0.118 | −0.113 | loop bench, schematic |
| Band picked, pump code, trim gain (MHz/V) | | 2, 10, 399 | 0, 15, 233 | 4, 7, 550 | loop bench, schematic |

At ss the trim rule asks for a code above 15, so the code is clamped at 15 and the loop runs about
9 % below its nominal crossover. It still locks in 16 cycles.

These rows are not met yet, because their benches are not built: model bandwidth and phase margin,
model agreement, random jitter, reference spur, static phase error with mismatch, the logic bench and
the logic's flow. They stand in signoff/pending with the other open parts (the control logic, the
model, the noise script, the presc45 layout and the four planted faults), so the verdict is SIGNOFF
OPEN.

## 3. Getting started

On a fresh machine with the tools below on PATH, two commands serve a new user:

| Command | What it does |
|---|---|
| `make loop` | Runs the transistor loop at tt (preset, 2 ns phase step, lock count and power) and draws doc/lock_transient.png |
| `bash .ci/run` | Installs the Python packages (requirements.txt), runs the unit tests, then `signoff run` on each configuration in signoff/ |

`make test` is the test command that CI calls. `make vco` draws the tuning curves, and `make corners`
runs the loop at every corner into runs/.

The project needs ngspice 45, Python 3.11 with the packages of requirements.txt, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off tool installed on the machine. Only a `signoff run` whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is listed in
signoff/pending, which CI prints.

## 4. Benches

The benches are command benches of signoff/caylock.toml. They measure through the corner header and
cells netlist that signoff hands them, and share no results.

| Bench | Cells | Figures |
|---|---|---|
| vco | bias, vco, presc45, buf | span_lo_mhz, span_hi_mhz, overlap_pct (BAND 0 to 7 at VCTRL 0.5 to 1.3 V) |
| presc | presc45, pscnt | miscounts, periods (1.3 GHz through a driver, S = 0 to 4) |
| loop | all nine | lock_cycles, power_mw, preset_error_pct |

The loop bench repeats the vco sweep at its corner and picks the band as the band search does (the
frequency at 0.9 V nearest N·fref). It sets the pump code by the trim rule ICP = round(K0·N/16/Kvco)
with Kvco taken between 0.7 and 1.1 V, and presets VCTRL and VC1 where its sweep gives N·fref. An
open-loop run finds the first FB edge and the preset's frequency error. The closed run starts REF in
phase with FB for four cycles and then advances it by 2 ns. lock_cycles counts REF cycles from the
step to the tenth consecutive cycle within 250 ps, and power_mw is the supply power over the last ten
REF cycles with the buffer and the pad load.

benches/loop_behavioural.sp is the development loop on behavioural blocks that set the filter and the
trim constant.

## 5. Repository

| Path | Contents |
|---|---|
| circuits/ | one subcircuit per block and the top level |
| benches/ | bench scripts and the behavioural development deck |
| pllbench/ | measurements (edges, phase error, lock count, power, tuning figures, divider counts) |
| tests/ | unit tests of the measurements, cases in tests/cases/ |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review findings, design failures and plots |
| tools/ | plot scripts |
