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
     - ``threshold`` bench at the three CI corners (row fine_threshold), and at ss 85 C,
       ff 1.32 V -20 C and ff 1.08 V -20 C by ``make crossings`` (doc/crossings.md). The cold
       fast crossings miss after a 40 mV step of the pixel reset level and are listed in
       signoff/pending.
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
     - ``dac_codes`` bench on transistors (row dac_cal_shift). ``calibration`` bench, the
       logic around the model with block-run parameters and noise at each corner, 31 offsets
       from -1.5 to +1.5 mV (rows calibration_error, calibration_cycles), and one run of it at
       250 uV of noise recorded in the datasheet.
   * - R7
     - Noise-free transistor and noisy model searches land on adjacent codes about half the
       time, which uses up the 0.15 mV agreement.
     - high
     - The model bench compares trip points at the same DAC code, the transistor search's
       code plus 16.
     - ``model`` bench (row model_agreement): the transistor search's code plus 16, then the
       extracted transistors' and the noise-free model's trip points at that code.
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
     - ``offset`` bench reads the drawn threshold shifts of the latch's and the buffer's input
       devices before the first cycle and after the last (row offset_same_circuit). A1's
       devices are renumbered in the extracted core and cannot be read by name.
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
     - ``dac_codes`` bench (row dac_cal_shift). The model takes the shift measured at code 16
       by its own block runs (cal_shift_lsb, -0.50 at every CI corner), and the logic holds cal
       high through its wait and search (``logic`` bench, row logic_bench).

The first circuit was reviewed by rerunning CI on a clean clone, by running its benches at the
crossing corners and on a second draw of mismatch samples, and by reading its netlists. D1 to
D7 below are the faults found there. D8 to D11 come from a review of the changed plan for the
drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ffclk rose 5.4 ns after phi_latch at slow and 6.2 ns at ss 1.08 V 85 C, so at
       20 MS/s hit still held the previous decision when read (three errors at slow), and at
       ss 85 C the edge came after the 20 MS/s strobe had fallen.
     - high
     - A shorter flip-flop clock delay, after the latch has decided and before the 20 MS/s
       strobe falls.
     - ``hit_timing`` bench (rows hit_decide_margin and hit_reset_margin, 0.5 ns at every
       CI corner), run at the crossings by ``make crossings``. ``overload20`` bench (row
       decisions_20msps, stretch).
   * - D2
     - After power-down the buffer waits for vbn, latp and latn sit level, q and qb both stay
       high and the flip-flop stores a hit: three wrong decisions at tt and at slow.
     - high
     - The flip-flop's D is q AND NOT qb in one sg13g2 cell, so an undecided latch reads as
       no hit.
     - ``wake_pd`` bench (rows wake_pd_hits and wake_decisions).
   * - D3
     - A range change moved idac by 55 mV with a 400 ns time constant, and the first coarse
       cycle read 3.4 mV against 8.3 mV settled.
     - medium
     - Not changed in the circuit, because the time constant is idac's capacitance over the
       DAC diode's transconductance. The settling is measured, and the calibration logic
       waits 64 cycles at 20 MS/s after every range change.
     - ``wake_range`` bench (rows wake_after_coarse, wake_after_fine and range_decisions, in
       cycles at 20 MS/s).
   * - D4
     - The latch tail had 0.10 to 0.14 V across it against a vdsat of 0.148 V at slow, and
       carried 10.7 uA instead of 16 at ss 85 C, which slowed the decision.
     - low
     - More headroom for the tail.
     - ``hit_timing`` bench margins at every CI corner and at the crossings.
   * - D5
     - The noise bench divided the voltage across each pair by the stage gain, while the
       held charge reaches the input through the gain to the floating plate, so the C2 term
       read about 18 % low and fast rose from 228 to about 234 uV.
     - medium
     - The bench refers the floating plate's noise less the divider times the output's,
       through the gain to the plate. A 46 fF capacitor across A1's outputs narrows A1's
       calibrate bandwidth.
     - ``noise`` bench (row input_noise at every CI corner, project row input_noise_low_supply
       at ff 1.08 V 85 C). The stand-in case noise_known checks the divider.
   * - D6
     - One offset run cost about 85 CPU-s against 40 planned, 120 of CI's 157 CPU-minutes.
     - medium
     - The offset bench interpolates the trip point from two cycles at +-0.5 mV and confirms
       it 10 uV either side, four cycles in all, with bisection to 20 uV on a miss. The
       threshold and supply benches are shorter, and the wake bench runs as two decks side by
       side. CI still took 32.6 minutes with the drawn core.
     - CI run time in the README. Stand-in cases offset_known and offset_confirmed.
   * - D7
     - A 20 mV overload moves the next decision by about 0.37 mV at slow at 20 MS/s, because
       C2 is 8 to 10 mV from final after a 22 ns calibrate.
     - low
     - Recorded in the design notes. Mended only if the stretch row fails for it.
     - ``overload20`` bench (row decisions_20msps, stretch).
   * - D8
     - After power-down idac floats up and the DAC current stays near zero for microseconds,
       so a search started after a short wait ends 4 to 14 LSB off without raising
       cal_saturated.
     - high
     - A keeper holds idac near its level during pd. The wake bench reads the DAC's
       differential current until it is within 1 % of final, and the calibration logic waits
       64 cycles at 20 MS/s.
     - ``wake_pd`` bench (row wake_after_pd, in cycles at 20 MS/s).
   * - D9
     - Narrowing A1's calibrate bandwidth for noise would use the settling margin, and no
       bench moved C1 by the 130 mV that two pixels 40 mV apart give.
     - high
     - A1's calibrate time constant stays at 8 ns or less at slow. The settling bench steps
       the pixel reset level from -20 to +20 mV, and the threshold bench alternates it every
       cycle.
     - ``settling`` bench (rows calibrate_settling and a1_time_constant), ``threshold`` bench
       (row fine_threshold).
   * - D10
     - The stated hit window ended 4 ns after the next rise, while the clock at fast changes
       hit about 2.2 ns after it.
     - medium
     - hit is valid from 5 ns after a rise of phi_latch to 1.5 ns after the next, and the
       function bench reads it at both ends.
     - ``function`` bench (rows function_typical and function), also at ff 1.32 V -20 C by
       ``make crossings``.
   * - D11
     - The CI budget assumed that extraction costs nothing.
     - medium
     - The extracted core's cost per simulated cycle is measured and every bench is budgeted
       from it.
     - CI run time and cost per cycle in the README.

Later runs found two more faults, P1 and P2. They are listed here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The fine threshold at mid code read 1.20 mV at ff 1.32 V -20 C with the pixel reset
       level at -20 mV and 2.30 mV at +20 mV (crossing run of commit 7bb6d45). vbp ran through
       the drawn core beside the s drive, 28.7 fF, and its kick reached vbn through the
       sources' gate line, so every stage drew more current in amplify than in calibrate and
       3 % of the reset offset passed the offset storage.
     - high
     - vbp leaves the core, whose devices never used it, and the drives run below vdda in the
       global channel. Without the ripple the chain gain at fast fell from 52.7 to 46.5, so the
       gain stages' loads grew from 95 to 105 um.
     - ``threshold`` bench (project row threshold_reset_shift, 0.15 mV, at every CI corner;
       the CI run of commit 2229a81 read shifts of 0.19, 0.16 and 0.22 mV at tt, slow and fast
       on the old layout, which the row would have failed at all three), and at ff 1.32 V
       -20 C by ``make crossings``. ``core_gain``
       bench (row chain_gain in core.toml).
   * - P2
     - The datasheet gave the fine LSB and the settling figures without their conditions:
       nominal matching, and a 20 mV overload before calibrate.
     - low
     - Both conditions are stated beside the figures.
     - Documents only, no bench.

The review of the drawn core, the model and the logic, and of the plan for sign-off and the
column pitch, found E1 to E14. The rows below are the ones that are now mended. E2, E3 and E11
(the core at a 28 um column pitch with interleaved capacitor pairs) are not built yet and
stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - One majority of 64 decisions set the search's final LSB. The CI run of commit f08e089
       read calibration_error 1.0006 LSB at tt, and the worst of 31 offsets passed 1 LSB in
       5 % (tt) and 17.5 % (fast) of 200 fresh seed sets on the model.
     - high
     - Five steps over codes 0 to 31, the two bracket codes' hit counts kept, a sixth step at
       the bracket's midpoint with cal high, and rounding on the pooled 192 decisions.
     - ``calibration`` bench (rows calibration_error and calibration_cycles at every CI
       corner), ``logic`` bench (row logic_bench, with rounding both ways, the tie of 96 and
       both saturated ends), and ``make calibration-stats`` on 200 seed sets a corner, recorded
       in the design notes and the datasheet.
   * - E6
     - The noise bench's operating point came from ngspice's transient fallback, with the
       floating plates 57 to 137 mV above their amplify levels at fast.
     - low
     - Each plate is held at its amplify level from a transient by a 1 MH inductor, and the
       bench fails when a plate, vcm or vcmb lies more than 1 mV from the transient's level.
     - ``noise`` bench (rows input_noise and input_noise_low_supply), and test cases
       noise_hold_known, noise_hold_kicked_vcm and noise_hold_short_transient.
   * - E8
     - The results table printed calibration_error's 1.0006 as "1" against "at most 1".
     - low
     - Digits are added until the rounding is under a tenth of the distance to each limit,
       and every figure not met is marked.
     - Test cases results_marks and results_garbled.
   * - E10
     - At ss, 1.32 V, -20 C the function, wake_pd and wake_range decks stopped with 'timestep
       too small', and the function bench still printed 0 errors with five of its eight cases
       never simulated.
     - high
     - Every bench checks after each transient that it reached its stop time and fails
       otherwise. The stops came from the bench's 1 ns clock source ramps, across which the
       solver stepped over the latch driver's switching; the sources now have 100 ps edges.
     - Test cases function_solver_stop, function_solver_no_point, offset_solver_stop and
       function_solver_late, and the three benches at the crossing ss_high_cold by ``make
       crossings``.
   * - E13
     - With the search over codes 0 to 31 the rule "found code or sum outside 0 to 63" could
       never raise cal_saturated.
     - medium
     - cal_saturated is set when every step kept its bit or every step dropped it, and such a
       search skips the rounding step.
     - ``logic`` bench (row logic_bench), whose runs end at both saturated ends.
   * - E4, E12
     - At 20 MS/s the equalizer's PMOS half was still on 2.4 to 2.7 ns after phi_amp rose at slow
       and ss 1.08 V 85 C, so part of the pixel step was stored and cancelled, a threshold scale
       error of 7 to 18 %. Its delay of 1 to 2 ns after the small gates could not fit the 2 ns
       gap at 20 MS/s.
     - medium
     - The equalizer opens about 0.5 ns after the small gates through one long and one short
       delay cell, and e and eb are each driven by an inv_8 from a NAND2, so eb rises through
       one wide PMOS.
     - ``hit_timing`` bench (rows hit_equalizer_margin at 0.3 ns, hit_equalizer_order and
       hit_equalizer_delay at 1 ns), at every CI corner and by ``make crossings`` at every
       extreme. ``offset`` bench (row residual_offset) for the injection.
   * - E5
     - The overload pairs ran only where the stored memory helps the decision. With the
       same-sign pairs the memory against the decision read 0.78 mV at ss 1.08 V 85 C and
       20 MS/s.
     - medium
     - The same-sign pairs (3.5 mV after +20 mV, 0.5 mV after -20 mV) run in both overload
       benches, and each pair's memory is printed referred to the input. At ss 1.32 V 85 C and
       20 MS/s the adverse pair failed with 1.35 mV of memory, so a PMOS across each gain
       stage's outputs now shorts them for the first 1.5 to 2.5 ns of calibrate.
     - ``overload`` bench (rows overload_same_sign and overload_memory), ``overload20`` bench
       (row overload_same_sign_20msps), and both at every extreme by ``make crossings``.
   * - E7
     - With pd high the clocks block kept switching and the column drew 35.6 uA from vddd at
       20 MS/s.
     - medium
     - pd holds every output of the clocks block static in the calibrate state.
     - ``wake_pd`` bench (row power_down_current at 10 uA, and the wake-up rows).
   * - E9
     - At ss 1.32 V -20 C A1's gain and calibrate time constant rose with the supply, and
       a1_time_constant read 8.19 ns and threshold_reset_shift 0.219 mV against 8 ns and
       0.15 mV.
     - medium
     - The bleed reference's sink is a copy of A1's tail with its drain held at the tail's
       level, so the bleeds take a fixed share of the pair current at every supply.
     - ``settling`` and ``threshold`` benches (rows a1_time_constant, threshold_reset_shift)
       at every CI corner, and every bench with a row at every extreme of process, supply and
       temperature by ``make crossings`` (doc/crossings.md).
   * - E14
     - At 20 MS/s A1's calibrate leaves part of a 40 mV pixel-to-pixel reset step on C1, about
       2 mV at the input, and no bench changed the reset level from cycle to cycle at 20 MS/s.
     - medium (stretch)
     - A stretch row runs 20 MS/s decisions 1.5 mV either side of the threshold with the reset
       level alternating by +-20 mV, and the datasheet states what it shows.
     - ``overload20`` bench (stretch row reset_step_20msps).

