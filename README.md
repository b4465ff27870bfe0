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
and a wide equalizer across the pair that opens about 1.5 ns later.

## Results

Every figure below comes from one run of `signoff run signoff/sinzero.toml` on a clean clone
(2026-12-22, the run that `.ci/run` makes, commit a033f55). All are from the schematic with
estimated wire loads. No layout and no model exist yet. Corners: tt (1.2 V, 27 C), slow (ss,
1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Wrong decisions at 10 MS/s, codes 16, 32, 63 fine and 32 coarse (function) | 0 | 0 | 0 | 0 |
| Wrong decisions after 20 mV overloads (overload) | 0 | 0 | 0 | 0 |
| Residual input offset sigma, 30 samples, +15 mV pixel offset (offset) | 0.4 mV | 0.062 mV | 0.035 mV | 0.116 mV |
| Worst stored pair error 40 ns into calibrate (settling) | 2 % | 0.10 % | 0.55 % | 0.03 % |
| Fine threshold at mid code, pixel offsets -20, 0, +20 mV (threshold) | 1.5 to 2.5 mV | 1.957, 1.957, 1.988 | 2.082, 2.066, 2.113 | 1.863, 1.863, 1.879 |
| Input noise, estimate from .noise with sampled noise (noise) | 250 uV | 187 uV | 160 uV | 228 uV |
| Supply current at 10 MS/s, reference included (supply) | 170 uA | 100.7 uA | | |
| DAC worst code error, both ranges (dac_codes) | 0.5 LSB | 0.14 | 0.22 | 0.09 |
| Coarse over fine LSB (dac_codes) | 3.8 to 4.2 | 3.97 | 4.03 | 3.90 |
| Threshold shift with cal high (dac_codes) | -0.6 to -0.4 LSB | -0.500 | -0.500 | -0.498 |
| Wrong decisions at 20 MS/s after overloads, stretch (overload20) | 0 | 0 | 3 | 0 |

The same run caught the planted fault (DAC bits 0 and 3 swapped). The 20 MS/s stretch row
misses at the slow corner and gates nothing. The calibration, model, logic and flow rows have
no bench yet and stand in `signoff/pending`, so the run ends `SIGNOFF OPEN`.

## Tools

The project needs:

- `signoff`, the sign-off command installed on this machine. It runs every bench at the
  corners and mismatch samples that the configuration names and holds each figure to the
  specification's locked rows. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice (45 here) with the IHP SG13G2 PDK under `$PDK_ROOT`, and `tclsh` for the tests.

## Running

| Command | What it does |
|---|---|
| `make sim BENCH=function CORNER=tt` | one bench at one corner through `signoff sim` |
| `make unit` | the measurement-code tests (`tests/run.tcl`) |
| `make test` | the measurement-code tests, then `signoff run` on every configuration in `signoff/` |

`make test` is the test command, and `.ci/run` calls it.

## Layout

| Path | Contents |
|---|---|
| `spice/` | one block per file: bias, dac, input_stage, gain_stage, reset_switch, core, buffer, latch, clocks, and the top level sinzero |
| `benches/` | plain ngspice decks, the shared bench fixture, and the `.control` measurement code that the decks include |
| `signoff/` | `sinzero.toml` (kind models), the locked `sinzero.limits.toml`, and `pending`, the list of what is not met or not built |
| `tests/` | `run.tcl`, the test cases for the measurement code on a behavioural stand-in, and the planted faults |
| `doc/` | design notes and the design review table |

## Status

The whole chain is built as schematics and works at the three CI corners. The drawn core,
the real-number model, the calibration logic with its flow, and the datasheet are not built
yet. `signoff/pending` lists each of them, and every row that is not met with its best
figure.
