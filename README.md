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
and fast. The figures below come from the clean-clone run of `.ci/run` of commit f08e089. There
`signoff run` ended `SIGNOFF PASS` on core.toml and `SIGNOFF FAIL` on sinzero.toml, whose only
failed row was calibration_error (1.0006 LSB at tt); that row now stands in `signoff/pending`
(see Status). The core is simulated from its extracted layout (Magic, capacitance only) and
every other block from its schematic; signoff's tables label these rows "on the schematic"
because the configuration is of kind models. The calibration rows come from the real-number
model with parameters from block runs at the same corner.

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wrong decisions at 10 MS/s (function) | 0 | 0 | 0 | 0 |
| Wrong decisions after 20 mV overloads (overload) | 0 | 0 | 0 | 0 |
| Residual input offset sigma, 30 samples (offset) | 0.4 mV | 0.069 mV | 0.040 mV | 0.113 mV |
| Worst stored pair error 40 ns into calibrate (settling) | 2 % | 0.29 % | 0.77 % | 0.27 % |
| Fine threshold at mid code, pixel reset -20, 0, +20 mV (threshold) | 1.5 to 2.5 mV | 1.95 to 2.08 | 2.05 to 2.17 | 1.92 to 2.05 |
| Input noise, estimate from .noise (noise) | 250 uV | 164 uV | 151 uV | 194 uV |
| Supply current at 10 MS/s (supply) | 170 uA | 135 uA | | |
| Calibration error, offsets -1.5 to +1.5 mV (calibration, model) | 1 LSB | 1.0006 (not met) | 0.50 | 0.98 |
| Calibration length from reset (calibration, model) | 400 | 400 | 400 | 400 |
| Model against extracted transistors at mid code (model) | 0.15 mV | 0.002 mV | 0.007 mV | 0.058 mV |
| Logic bench failures, unknown outputs after reset (logic) | 0 | 0, 0 | | |
| Setup and hold slack, slow and fast Liberty with 5 % derate, violations (flow) | 0 ns | 0.47, 0.14 ns, 0 | | |
| Wrong decisions at 20 MS/s, stretch (overload20) | 0 | 0 | 0 | 0 |

The noise at ff, 1.08 V, 85 C is 211 uV. The same run caught all four planted faults: DAC bits 0
and 3 swapped (dac_linearity), the DAC's fine-range diode with 210 units instead of 318
(model_fine_lsb, while model_agreement still holds), a calibration step that leaves out its
64th read (logic_bench), and one finger of A1's quad on the wrong gate in the layout script
(LVS). The core is 49,769 um2 (504 by 99 um). The run took 25.5 minutes on 8 cores (1530 s),
411 s of it in the planted faults.
A second clean-clone run, of commit cc17e04 (the same circuit with calibration_error in
`signoff/pending`), gave the same figures in the generated results table, ended `SIGNOFF OPEN` on sinzero.toml and `SIGNOFF
PASS` on core.toml, exited 0, and took 29.6 minutes (1773 s).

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
extracted core. Its tables are in `doc/crossings.md` (run of commit a02f4ea), and every row
that it ran is met there. The fine threshold at mid code reads 1.70 to 1.77 mV at ff 1.32 V
-20 C and 2.27 to 2.42 mV at ss 1.08 V 85 C over pixel reset levels of -20, 0 and +20 mV, and
the noise estimate 211 uV at ff 1.08 V 85 C, over the plan's aim of 200 uV and under the
limit of 250 uV.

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

Every row of the specification but one is met at the three CI corners: the transistor rows on
the extracted core, the calibration rows on the model, and the logic and flow rows on the
calibration logic. The crossing run of commit a02f4ea met every row it ran. `signoff/pending`
lists the one row not met:

- calibration_error: 1.0006 LSB at tt against 1 LSB. The noise of 150 to 195 uV is 1.2 to 1.6
  fine LSB, so one majority of 64 decisions can go the wrong way; the model misses 1 LSB in
  5 % (tt) to 17.5 % (fast) of fresh-seed repeats of the bench, and would need about 140 uV at
  fast. Three recorded attempts on the noise reached 187 uV at fast on the schematic
  (`doc/design_notes.rst`, "Calibration error and noise").

`signoff run signoff/sinzero.toml` therefore ends `SIGNOFF OPEN`, which is not a sign-off. The
noise aim of 200 uV is not met at ff, 1.08 V, 85 C (211 uV).
