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
and a wide equalizer across the pair that opens about 0.5 ns later and is off before amplify
starts. A PMOS across each gain stage's outputs shorts them for the first 1.5 to 2.5 ns of
calibrate, so an overload leaves no swing on A2 to A4 to settle. The flip-flop stores q AND
NOT qb, so an undecided latch reads as no hit. While pd is high every bias is off and the
clocks block's outputs are static.

The core (A1 to A4, C1 to C4, CA, CF and S2 to S5) is drawn by `layout/core.tcl` in Magic from
the kit's device generators, and every row is judged on its extraction. The other blocks are
simulated from their schematics.

![Core layout](doc/core_layout.png)

## Results

The datasheet, `doc/datasheet.rst`, holds every row with its limit and its figure at tt, slow
and fast. The figures below come from the clean-clone run of `.ci/run` of commit 528cd78, which
exited 0 in 27.4 minutes (1642 s) on 8 cores. There `signoff run` ended `SIGNOFF PASS` on
core.toml and on sinzero.toml (46 of 46 rows, 3 of 3 faults). The core is simulated from its
extracted layout (Magic, capacitance only) and every other block from its schematic; signoff's
tables label these rows "on the schematic" because the configuration is of kind models. The
calibration rows come from the real-number model with parameters from block runs at the same
corner.

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wrong decisions at 10 MS/s (function) | 0 | 0 | 0 | 0 |
| Wrong decisions after 20 mV overloads (overload) | 0 | 0 | 0 | 0 |
| The same with the same-sign pairs, at 10 and 20 MS/s (overload, overload20) | 0 | 0, 0 | 0, 0 | 0, 0 |
| Residual input offset sigma, 30 samples (offset) | 0.4 mV | 0.056 mV | 0.032 mV | 0.103 mV |
| Worst stored pair error 40 ns into calibrate after a 20 mV overload (settling) | 2 % | 0.48 % | 0.33 % | 1.79 % |
| Fine threshold at mid code, nominal matching, pixel reset -20, 0, +20 mV (threshold) | 1.5 to 2.5 mV | 1.98 to 2.05 | 2.11 to 2.17 | 1.92 to 1.95 |
| Input noise, estimate from .noise (noise) | 250 uV | 173 uV | 158 uV | 204 uV |
| Supply current at 10 MS/s (supply) | 170 uA | 139.9 uA | | |
| Supply current while pd is high (wake_pd) | 10 uA | 5.62 uA | 5.49 uA | 6.74 uA |
| Equalizer off before phi_amp rises, 20 MS/s (hit_timing) | 0.3 ns | 1.07 ns | 0.65 ns | 1.28 ns |
| Calibration error, offsets -1.5 to +1.5 mV (calibration, model) | 1 LSB | 0.80 | 0.48 | 0.56 |
| Calibration length from reset (calibration, model) | 400 | 400 | 400 | 400 |
| Model against extracted transistors at mid code (model) | 0.15 mV | 0.004 mV | 0.005 mV | 0.050 mV |
| Logic bench failures, unknown outputs after reset (logic) | 0 | 0, 0 | | |
| Setup and hold slack, slow and fast Liberty with 5 % derate, violations (flow) | 0 ns | 0.45, 0.13 ns, 0 | | |
| Wrong decisions at 20 MS/s, stretch (overload20) | 0 | 0 | 0 | 0 |
| Wrong decisions at 20 MS/s with the reset level alternating by +-20 mV, stretch (overload20) | 0 | 0 | 0 | 0 |

The noise at ff, 1.08 V, 85 C is 216 uV. A 20 mV overload moves the next decision by at most
0.005 mV at 10 MS/s and 0.27 mV at 20 MS/s, referred to the input. The same run caught all four
planted faults: DAC bits 0 and 3 swapped (dac_linearity_fine), the DAC's fine-range diode with
210 units instead of 318 (model_fine_lsb, while model_agreement still holds), a calibration step
that leaves out its 64th read (logic_bench), and one finger of A1's quad on the wrong gate in
the layout script (LVS). The core is 53,356 um2 (531 by 100 um). Of the 27.4 minutes,
sinzero.toml's rows took 1210 s and its three faults 359 s. A second clean-clone run, of commit
ec7175e (the same design with these documents, plots and the crossing rows of
`signoff/pending`), also ended `SIGNOFF PASS` on both configurations and exited 0, but took
30.05 minutes (1803 s: rows 1335 s, faults 391 s), 3 s over the 30-minute budget. The CI time
stands in `signoff/pending`.

The settling figure at fast is C2's, and it is high because the bench takes the start of the
step 1 ns into calibrate, when the gain stages' output reset has already removed most of it.
Its error at 40 ns is 2.8 uV at the input.

`make calibration-stats` on that run's parameter files repeated the calibration bench's 31
offsets on 200 fresh seed sets a corner (model). At each corner's own noise no seed set passed
1 LSB at tt and slow and 1.0 % did at fast (205.7 uV), and at the 250 uV noise limit 1.0 % did
at tt, 0.5 % at slow and 1.5 % at fast.

## Wake-up

The calibration logic waits 15 cycles after reset, after pd falls and after every range change
before it starts its search, so that five search steps and one rounding step of 64 decisions
each end on the 400th clock edge after reset. The wake rows hold the settling to those 15 cycles counted at 20 MS/s
(750 ns). The measure is the DAC's differential current at code 32 within 1 % of final and vbn,
vbp, vcm, vcmb and idac within 1 mV. The bias block keeps its reference diode on in power-down
and cuts each branch with a switch in its drain, and the DAC's gate line has smaller units and
six times the replica current, so nothing waits for a slow node at wake-up.

## Crossings

`make crossings` runs every bench that has a row at the six extremes of process, supply and
temperature that CI does not run (ss and ff, 1.08 and 1.32 V, -20 and 85 C, with wcs passives
at ss and bcs at ff), the offset bench with its 30 samples, and the blocks' shortest benches at
tt with wcs and with bcs passives, all on the extracted core. Slow and fast, the two other
extremes, are CI's own corners. Its tables in `doc/crossings.md` are from the run of commit
528cd78. Every binding row of the specification is met there but one: calibrate_settling reads
3.01 % at ff 1.32 V -20 C, on C2, whose error 40 ns into calibrate is 23 uV (1.7 uV at the
input) against a start that the gain stages' output reset has already cut when the bench reads
it. The fine threshold at mid code reads 1.67 to 2.42 mV over pixel reset levels of -20, 0 and
+20 mV, the residual offset sigma reaches 0.134 mV (ff 1.08 V 85 C), the noise estimate 216 uV
(ff 1.08 V 85 C), and the equalizer's margin is at least 0.57 ns (ss 1.08 V 85 C). A1's time
constant is 7.6 ns at most and the threshold's reset shift 0.125 mV at most, both at ss 1.32 V
85 C. The 20 MS/s stretch row with an alternating reset level misses at ss 85 C (2 wrong
decisions at each supply), and three of the model's project rows miss at some extremes (its
fine and coarse LSB at ss 85 C and ff -20 C, and its chain gain of 32.6 at ff 1.08 V 85 C).
Each miss stands in `signoff/pending` with its figure and corner.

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
| `make crossings` | every bench with a row at the extremes outside CI, and the blocks' shortest benches at tt with each passive corner, then `doc/crossings.md` |
| `make logic` | the calibration logic's self-checking bench, reset test and lint, outside signoff |
| `make flow` | the calibration logic through the stock OpenROAD flow, outside signoff |
| `make calibration PARAMS=FILE [NOISE_UV=X]` | the start-up calibration on the model for one parameter file |
| `make calibration-stats RUN=DIR [JOBS=4] [SETS=200]` | the calibration bench's 31 offsets on fresh seed sets with the parameter files of a signoff run folder, at each corner's noise and at 250 uV, outside CI |
| `make plots` | the datasheet's plots and results table from the last `make signoff` run |
| `make pending` | prints what `signoff/pending` lists as not met or not built |
| `make test` | the measurement-code tests, the layout, `signoff/pending`, then `signoff run` on every configuration in `signoff/` |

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

Every row of the specification is met at the three CI corners, the transistor rows on the
extracted core, the calibration rows on the model, and the logic and flow rows on the
calibration logic, and `signoff run` ends `SIGNOFF PASS` on both configurations. The design is
not finished. `signoff/pending` lists the core at a 28 um column pitch with interleaved
common-centroid capacitor pairs, ABBA loads and mirrored reset switches (E2, E3, E11 in
`doc/design_review.rst`), which is not built yet, and the rows missed at a crossing corner
(calibrate_settling at ff 1.32 V -20 C, the 20 MS/s reset-step stretch row at ss 85 C, and
three of the model's project rows). The last clean-clone CI run took 1803 s, 3 s over the
30-minute budget, which stands there as well.

The noise aim of 200 uV is not met at fast (203.6 uV) and at ff, 1.08 V, 85 C (216.2 uV),
against the limit of 250 uV.
