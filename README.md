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

The datasheet, `doc/datasheet.rst`, holds every row with its limit and its figure at tt, slow
and fast. The figures below come from the clean-clone run of `.ci/run` of commit 0e201e3, which
exited 0 in 28.2 minutes (1691 s) on 8 cores. There `signoff run` ended `SIGNOFF PASS` on
core.toml and on sinzero.toml. The core is simulated from its extracted layout (Magic,
capacitance only) and every other block from its schematic; signoff's tables label these rows
"on the schematic" because the configuration is of kind models. The calibration rows come from
the real-number model with parameters from block runs at the same corner.

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wrong decisions at 10 MS/s (function) | 0 | 0 | 0 | 0 |
| Wrong decisions after 20 mV overloads (overload) | 0 | 0 | 0 | 0 |
| Residual input offset sigma, 30 samples (offset) | 0.4 mV | 0.069 mV | 0.040 mV | 0.114 mV |
| Worst stored pair error 40 ns into calibrate (settling) | 2 % | 0.37 % | 0.69 % | 0.32 % |
| Fine threshold at mid code, pixel reset -20, 0, +20 mV (threshold) | 1.5 to 2.5 mV | 1.95 to 2.11 | 2.05 to 2.17 | 1.92 to 2.05 |
| Input noise, estimate from .noise (noise) | 250 uV | 163.5 uV | 150.8 uV | 191.7 uV |
| Supply current at 10 MS/s (supply) | 170 uA | 135.3 uA | | |
| Calibration error, offsets -1.5 to +1.5 mV (calibration, model) | 1 LSB | 0.60 | 0.54 | 0.53 |
| Calibration length from reset (calibration, model) | 400 | 400 | 400 | 400 |
| Model against extracted transistors at mid code (model) | 0.15 mV | 0.002 mV | 0.009 mV | 0.059 mV |
| Logic bench failures, unknown outputs after reset (logic) | 0 | 0, 0 | | |
| Setup and hold slack, slow and fast Liberty with 5 % derate, violations (flow) | 0 ns | 0.45, 0.13 ns, 0 | | |
| Wrong decisions at 20 MS/s, stretch (overload20) | 0 | 0 | 0 | 0 |

The noise at ff, 1.08 V, 85 C is 210.8 uV. The same run caught all four planted faults: DAC bits
0 and 3 swapped (dac_linearity), the DAC's fine-range diode with 210 units instead of 318
(model_fine_lsb, while model_agreement still holds), a calibration step that leaves out its
64th read (logic_bench), and one finger of A1's quad on the wrong gate in the layout script
(LVS). The core is 49,769 um2 (504 by 99 um). Of the 28.2 minutes, sinzero.toml's rows took
1179 s and its three faults 438 s. A second clean-clone run, of commit ecf08a7 (the same design with
these documents and plots), also ended `SIGNOFF PASS` on both configurations, exited 0 and took
28.4 minutes (1706 s).

`make calibration-stats` on that run's parameter files repeated the calibration bench's 31
offsets on 200 fresh seed sets a corner. No seed set passed 1 LSB at the corners' own noise,
and at the 250 uV noise limit 1.5 % did at tt, 0.5 % at slow and 2.5 % at fast (model).

## Wake-up

The calibration logic waits 15 cycles after reset, after pd falls and after every range change
before it starts its search, so that five search steps and one rounding step of 64 decisions
each end on the 400th clock edge after reset. The wake rows hold the settling to those 15 cycles counted at 20 MS/s
(750 ns). The measure is the DAC's differential current at code 32 within 1 % of final and vbn,
vbp, vcm, vcmb and idac within 1 mV. The bias block keeps its reference diode on in power-down
and cuts each branch with a switch in its drain, and the DAC's gate line has smaller units and
six times the replica current, so nothing waits for a slow node at wake-up.

## Crossings

`make crossings` runs each block's shortest bench once at ss 1.08 V 85 C, ff 1.08 V 85 C,
ff 1.08 V -20 C and tt with wcs and with bcs passives, the threshold bench at ss 85 C and at
ff -20 C (both supplies), the function and hit timing benches at ff 1.32 V -20 C, and the
function and wake benches at ss 1.32 V -20 C, on the extracted core. Its tables in
`doc/crossings.md` are from the run of commit a02f4ea, before the ss 1.32 V -20 C corner was
added, and every row that it ran is met there. The fine threshold at mid code reads 1.70 to
1.77 mV at ff 1.32 V -20 C and 2.27 to 2.42 mV at ss 1.08 V 85 C over pixel reset levels of
-20, 0 and +20 mV, and the noise estimate 211 uV at ff 1.08 V 85 C, over the plan's aim of
200 uV and under the limit of 250 uV.

At ss 1.32 V -20 C the function, wake_pd and wake_range benches ran to the end with their rows
met (`signoff sim` of signoff/crossings/crossings.toml at commit 06e5573: 0 wrong decisions,
wake-up in 8 cycles, range changes in 6 and 2 cycles), and so did they at the six other
crossing corners. Before the bench clock sources got 100 ps edges, all three stopped there on
the solver (`doc/design_notes.rst`, "Transients that stopped early").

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
not finished. `signoff/pending` lists the parts that are not built yet, each from the review in
`doc/design_review.rst`:

- the core at a 28 um column pitch with interleaved common-centroid capacitor pairs, ABBA loads
  and mirrored reset switches (E2, E3, E11);
- the equalizer's release before amplify with a margin row, the same-sign overload pairs, the
  power-down current of the clocks block, A1's gain and time constant over the supply at ss
  cold with crossings at every extreme, and 20 MS/s decisions with a changing reset level
  (E4, E5, E7, E9, E12, E14).

The noise aim of 200 uV is not met at ff, 1.08 V, 85 C (210.8 uV against the limit of 250 uV).
