# Sinzero

Sinzero is a column discriminator IP for a monolithic pixel sensor on IHP SG13G2. It is a
fully differential comparator with cascaded output offset storage that decides, ten million
times a second, whether a pixel's double-sampled signal exceeds a programmed threshold. The
threshold is a current that a 6-bit signed DAC steers into the first stage's diode loads
during amplify only (fine LSB 0.125 mV, x4 in coarse range). Every analog block is a
hand-written transistor-level SPICE subcircuit on sg13_lv devices, rppd and cap_cmim, run on
one 1.08 to 1.32 V supply from -20 to 85 C.

```
             ibias          code[5:0] range cal pd
               |                  |
            [bias] ----idac----[dac]  constant total, split by code at phi_amp
               | vbn vbp vcm vcmb  |
               v                   v
inp/inn --[A1]--C1--+--[A2]--C2--+--[A3]--C3--+--[A4]--C4--+--[buffer]--[latch]--[dfrbp]-- hit
 2 kohm   diode    S2  rppd      S3  rppd     S4  rppd     S5  source    dynamic   sg13g2
          loads   (to vcm)      (to vcm)     (to vcm)    (to vcmb) followers
 phi_cal phi_amp phi_latch --> [clocks] --> switch drives, equalizer delay, DAC steering,
                                            strobe, flip-flop clock
```

During calibrate (phi_cal) the pixel sits at its reset level and S2 to S5 hold each stage's
input at its reset level, so each coupling pair stores the amplified offset of everything
before it. In amplify the chain passes only the change from the reset level, and the latch
decides at the strobe. Each reset switch is two small transmission gates to the reset level
and a wide equalizer across the pair that opens about 1.5 ns later. The flip-flop stores q AND
NOT qb, so an undecided latch reads as no hit.

The core (A1 to A4, C1 to C4, CA, CF and S2 to S5) is drawn by `layout/core.tcl` in Magic from
the kit's device generators, and every row is judged on its extraction. The other blocks are
simulated from their schematics.

![Core layout](doc/core_layout.png)

## Results

Every figure below comes from one clean-clone run of `.ci/run` (2026-12-23, commit 57ac7a2,
`signoff run` on both configurations). The core is simulated from its extracted layout (Magic,
capacitance only) and every other block from its schematic. signoff's tables label these rows
"on the schematic" because the configuration is of kind models, while the decks' netlists
name the core as extracted by Magic. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs
passives) and fast (ff, 1.32 V, 85 C, bcs passives).

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wrong decisions at 10 MS/s, codes 16, 32, 63 fine and 32 coarse, hit read at both ends of its window (function) | 0 | 0 | 0 | 0 |
| Wrong decisions after 20 mV overloads (overload) | 0 | 0 | 0 | 0 |
| Residual input offset sigma, 30 samples, +15 mV pixel offset (offset) | 0.4 mV | 0.128 mV | 0.096 mV | 0.199 mV |
| Worst stored pair error 40 ns into calibrate, pixel reset stepping 40 mV (settling) | 2 % | 0.21 % | 0.62 % | 0.15 % |
| A1's calibrate time constant (settling) | 8 ns | 6.09 ns | 6.10 ns | 6.14 ns |
| Fine threshold at mid code, pixel reset -20, 0, +20 mV alternating (threshold) | 1.5 to 2.5 mV | 1.80, 1.95, 2.17 | 1.86, 2.05, 2.30 | 1.70, 1.89, 2.08 |
| Input noise, estimate from .noise with held noise (noise) | 250 uV | 170 uV | 154 uV | 202 uV |
| Input noise at ff, 1.08 V, 85 C (noise) | 250 uV | | | 223 uV |
| Supply current at 10 MS/s, reference included (supply) | 170 uA | 110.0 uA | | |
| DAC worst code error, both ranges (dac_codes) | 0.5 LSB | 0.14 | 0.22 | 0.09 |
| Coarse over fine LSB (dac_codes) | 3.8 to 4.2 | 3.97 | 4.03 | 3.90 |
| Threshold shift with cal high (dac_codes) | -0.6 to -0.4 LSB | -0.499 | -0.500 | -0.498 |
| Latch decided to flip-flop clock, 20 MS/s (hit_timing) | 0.5 ns | 1.12 ns | 1.74 ns | 0.68 ns |
| Flip-flop clock to the end of the 20 MS/s strobe (hit_timing) | 0.5 ns | 2.81 ns | 2.16 ns | 3.09 ns |
| Hits while pd is high (wake_pd) | 0 | 0 | 0 | 0 |
| Cycles at 20 MS/s until settled after pd falls (wake_pd) | 64 | 30 | 37 | 23 |
| Cycles at 20 MS/s until settled after range rises (wake_range) | 64 | 44 | 38 | 50 |
| Cycles at 20 MS/s until settled after range falls (wake_range) | 64 | 19 | 16 | 23 |
| Wrong decisions once settled, after pd and after range changes (wake_pd, wake_range) | 0 | 0 | 0 | 0 |
| Residual offset sigma, stretch (offset) | 0.2 mV | 0.128 mV | 0.096 mV | 0.199 mV |
| Wrong decisions at 20 MS/s after overloads, stretch (overload20) | 0 | 0 | 0 | 0 |
| Core chain gain, core alone with the bias block and buffer (core_gain, core.toml) | 50 or more | 83 | 129 | 51 |

The input noise on the core's schematic, without wire loads, is 190 uV at tt, 169 uV at slow,
227 uV at fast and 243 uV at ff, 1.08 V, 85 C (`signoff sim signoff/sinzero.toml noise --corner C
--schematic`, same commit). The extracted core reads lower because its parasitics narrow the
amplify band. The noise is an estimate from .noise, because ngspice has no periodic noise
analysis. At ff, 1.08 V, 85 C the amplify-state operating point converged only through
ngspice's transient fallback, and signoff notes that. Its dividers match the fast corner's to
0.3 %.

The same run caught both planted faults: DAC bits 0 and 3 swapped (dac_linearity fails) and one
finger of A1's quad taking the wrong gate in the layout script (LVS fails). `signoff run
signoff/core.toml` ended `SIGNOFF PASS` with zero DRC errors in the kit's deck and an LVS
match, on a core of 50,324 um2 (504 by 100 um). `signoff run signoff/sinzero.toml` ended
`SIGNOFF OPEN`, because the calibration, model, logic and flow rows have no bench yet and stand
in `signoff/pending`.

The whole run took 32.6 minutes on 8 cores and 181 CPU-minutes, over the 30 minutes aimed at.
The 90 offset runs take about 90 CPU-minutes, about 60 CPU-s each on the extracted core, and
the extracted core cost 1.4 to 1.5 times the schematic's time per simulated cycle when it was
first drawn. The supply current rose from 100.7 uA on the first cut's schematic to 110.0 uA
here, and the cause was not looked into.

## Wake-up

The calibration logic waits 15 cycles after reset, after pd falls and after every range change
before it starts its search, so that the search of 6 steps of 64 decisions ends on the 400th
clock edge after reset. The wake rows hold the settling to those 15 cycles counted at 20 MS/s
(750 ns). The measure is the DAC's differential current at code 32 within 1 % of final and vbn,
vbp, vcm, vcmb and idac within 1 mV. The bias block keeps its reference diode on in power-down
and cuts each branch with a switch in its drain, and the DAC's gate line has smaller units and
six times the replica current, so nothing waits for a slow node at wake-up.

## Crossings

`make crossings` runs each block's shortest bench once at ss 1.08 V 85 C, ff 1.08 V 85 C,
ff 1.08 V -20 C and tt with wcs and with bcs passives, the threshold bench at ss 85 C and at
ff -20 C (both supplies), and the function and hit timing benches at ff 1.32 V -20 C, on the
extracted core. Its tables are in `doc/crossings.md`. Every row holds there but the fine
threshold at the cold fast corners, which reads 1.33 mV at ff 1.32 V -20 C and 1.42 mV at
ff 1.08 V -20 C after a cycle at the opposite pixel reset level. That miss is listed in
`signoff/pending`.

## Tools

The project needs:

- `signoff`, the sign-off command installed on this machine. It runs every bench at the
  corners and mismatch samples that the configuration names and holds each figure to the
  specification's locked rows, and for the drawn core it runs the kit's DRC, LVS and
  extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice (45 here) with the IHP SG13G2 PDK under `$PDK_ROOT`, Magic and KLayout for the
  layout (KLayout adds the rppd EXTBlock layer that Magic leaves out, and draws the picture),
  netgen for signoff's LVS, and `tclsh` for the tests.
- Icarus Verilog (13 here) and Verilator (5.046 here) for the model, the calibration logic
  and their benches, and yosys with OpenROAD and the stock OpenROAD flow scripts under
  `$FLOW_HOME` for the logic's flow. `.ci/run` installs from Debian what is missing, and stops
  with an error where OpenROAD or the flow's ihp-sg13g2 platform is not on the machine.
- gnuplot, outside CI only, for the datasheet plots (`make plots`).

## Running

| Command | What it does |
|---|---|
| `make sim BENCH=function CORNER=tt` | one bench at one corner through `signoff sim` |
| `make unit` | the measurement-code tests (`tests/run.tcl`) |
| `make layout` | the core's GDS in `build/layout/core.gds`, from `layout/core.tcl` |
| `make layout-png` | `doc/core_layout.png` from the built GDS |
| `make crossings` | the crossing corners, outside CI, and `doc/crossings.md` |
| `make logic` | the calibration logic's self-checking bench, reset test and lint, outside signoff |
| `make flow` | the calibration logic through the stock OpenROAD flow, outside signoff |
| `make calibration PARAMS=FILE [NOISE_UV=X]` | the start-up calibration on the model for one parameter file |
| `make plots` | the datasheet's plots and results table from the last `make signoff` run |
| `make test` | the measurement-code tests, the layout, then `signoff run` on every configuration in `signoff/` |

`make test` is the test command, and `.ci/run` calls it.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block per file: bias, dac, input_stage, gain_stage, reset_switch, core, buffer, latch, clocks, and the top level sinzero |
| `layout/` | `core.tcl` (Magic), and the KLayout steps for EXTBlock and the picture |
| `benches/` | plain ngspice decks, the shared bench fixture, and the `.control` measurement code that the decks include |
| `signoff/` | `sinzero.toml` (kind models), the locked `sinzero.limits.toml`, `core.toml` (kind analog, the drawn core), `crossings/` (the crossing corners) and `pending`, the list of what is not met or not built |
| `model/` | the real-number model `sinzero.sv`, its calibration top and script, and the top that bisects its trip point |
| `rtl/` | `sinzero_cal.sv`, the start-up calibration logic |
| `flow/` | the flow script, its configuration, SDC and report parser for the stock OpenROAD flow |
| `scripts/` | `crossings.tcl` (`doc/crossings.md`), `plots.tcl` and `results.tcl` (the datasheet's plots and results table) |
| `tests/` | `run.tcl`, the test cases for the measurement code on a behavioural stand-in, and the planted faults |
| `doc/` | the datasheet with its generated results table and plots, design notes, the design review table, the crossing tables and the layout picture |

## Status

The whole chain works at the three CI corners with the core drawn and extracted, and every
binding transistor row is met there. The real-number model, the calibration logic with its
flow, and the datasheet are not built yet. `signoff/pending` lists each of them, the cold fast
threshold miss, and every row that is not met with its best figure. The noise aim of 200 uV
is not reached at fast (202 uV extracted, 227 uV on the schematic), and
`doc/design_notes.rst` says what was tried.
