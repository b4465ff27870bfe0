Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding
below was shown by a concrete failing case. A second review of the plan added C1 to C3. The
test or run named in the last column is the one that covers the finding now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DAC off in calibrate and on in amplify, so A1's loads lose current only in amplify.
       A +-20 mV stored pixel offset moves the 2 mV threshold to 0.4 or 3.7 mV.
     - high
     - The DAC's total current flows in both phases. Calibrate forces code 16, an exactly
       equal split, and only the split changes at phi_amp.
     - ``threshold`` bench (row fine_threshold), pixel offsets of -20, 0 and +20 mV after
       calibrating at 0. ``offset`` bench (row residual_offset).
   * - R2
     - LSB from a flat reference follows kT/q, so ss at 85 C gives 2.52 to 2.60 mV and ff at
       -20 C 1.53 mV at mid code.
     - high
     - The DAC unit comes from a gm replica of an A1 input device, driven by a small rppd
       divider voltage, so the LSB follows gm1.
     - ``threshold`` bench at the three CI corners (row fine_threshold). The run at ss 85 C
       and ff -20 C is listed under corner_crossings in signoff/pending.
   * - R3
     - A single reset TG sized to conduct at ss, 1.08 V, -20 C injects 0.15 to 0.29 mV of
       mismatched charge at the input.
     - medium
     - Each reset is two small TGs to the reset level and a wide equalizer that opens 1 to
       2 ns later, with half-size dummies. C1 is 200 fF.
     - ``offset`` bench, 30 samples at three corners (row residual_offset).
   * - R4
     - Stage poles fall to 1.3 to 1.9 ns in amplify and A1's stored noise was left out, so
       noise reached 275 to 305 uV at 85 C.
     - high
     - A1 near 20 uA, C1 200 fF, a deliberate amplify pole after A1, and the noise bench adds
       the noise sampled on every pair.
     - ``noise`` bench at every corner (row input_noise).
   * - R5
     - Calibrate settling in percent of final divides by nearly zero at nominal matching.
     - medium
     - The figure is abs(V(40 ns) - V(400 ns)) / abs(V(0) - V(400 ns)) of each pair after a
       20 mV overload, with each pair's error referred to the input beside it.
     - ``settling`` bench (row calibrate_settling).
   * - R6
     - A plain binary search lands on the code below the crossing, and with noise fails the
       one-LSB row in 72 to 96 % of seed sets.
     - high
     - A DAC cell steered while cal is high makes the search land on the nearest code. C3
       below corrects its size and sign.
     - ``dac_codes`` bench on transistors (row dac_cal_shift). The calibration rows wait for
       the model and logic (signoff/pending).
   * - R7
     - Noise-free transistor and noisy model searches land on adjacent codes about half the
       time, which uses up the 0.15 mV agreement.
     - high
     - The model bench compares trip points at the same DAC code, the transistor search's
       code plus 16.
     - Row model_agreement, pending until the model exists.
   * - R8
     - The function bench ran coarse only at code 16, which is 0 mV in both ranges, so a
       stuck range bit passed.
     - medium
     - The function bench runs fine codes 16, 32 and 63 and coarse code 32 with inputs of
       4 and 12 mV.
     - ``function`` bench (rows function_typical, function). ``dac_codes`` bench (row
       dac_range_ratio).
   * - C1
     - alterparam takes effect only after a reload, and a reload that draws the mismatch
       again makes every bisection step test another circuit, which biases the offset sigma
       low.
     - high
     - The offset bench runs its bisection as successive cycles of one transient and steps
       the signal by altering its source, so the circuit is never read again. A run here
       showed that the kit's mismatch is drawn again on reset after setseed, and kept after
       .option seed, which signoff sets.
     - ``offset`` bench reads the drawn threshold shifts of A1's and the latch's input pairs
       before the first cycle and after the last (row offset_same_circuit).
   * - C2
     - Codes 16, 32 and 63 miss a DAC whose bits 0 and 3 are swapped, negative thresholds and
       the x4 ratio.
     - high
     - A DC bench of the whole discriminator in the amplify state finds A1's trip point at
       all 64 codes in both ranges.
     - ``dac_codes`` bench (rows dac_linearity, dac_range_ratio). The planted fault
       swapped_dac_bits must fail dac_linearity.
   * - C3
     - A half-LSB cell steered by cal moves the threshold by a whole LSB and upwards, so the
       search ends up to 1.9 LSB off.
     - high
     - A quarter-LSB cell sits on the raising side in calibrate and moves to the lowering
       side in amplify while cal is high, which lowers the threshold by half an LSB. The
       model and the calibration logic must use the same half-LSB step downwards.
     - ``dac_codes`` bench (row dac_cal_shift). The model and logic parts are pending.
