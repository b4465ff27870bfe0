Sinzero column discriminator
============================

Sinzero is a fully differential, autozeroed column discriminator for a monolithic pixel sensor
on IHP SG13G2. Ten million times a second it decides whether a pixel's double-sampled signal
exceeds a programmed threshold and clocks that bit into an sg13g2 flip-flop. Offsets are removed
by cascaded output offset storage, the threshold is a current that a 6-bit DAC steers into the
first stage's loads during amplify, and a start-up calibration in SystemVerilog finds the DAC
code that cancels the residual offset before it adds the user's code. The analog blocks are
hand-written SPICE on sg13_lv devices, rppd resistors and cap_cmim capacitors, and the core is
drawn in Magic from the kit's device generators.

Block diagram
-------------

.. code-block:: text

                ibias          code[5:0] range cal pd
                  |                  |
               [bias] ----idac----[dac]   constant total, split by code at phi_amp
                  | vbn vbp vcm vcmb  |
                  v                   v
   inp/inn --[A1]--C1--+--[A2]--C2--+--[A3]--C3--+--[A4]--C4--+--[buffer]--[latch]--[dfrbp]-- hit
    2 kohm   diode    S2  rppd      S3  rppd     S4  rppd     S5  source    dynamic   sg13g2
             loads   (to vcm)      (to vcm)     (to vcm)    (to vcmb) followers
    phi_cal phi_amp phi_latch --> [clocks] --> switch drives, DAC steering, strobe, ffclk

              +--------------------+
    hit ----->|  sinzero_cal       |----> code[5:0], cal, cal_done, cal_saturated
    thr[4:0]->|  (phi_cal domain)  |
              +--------------------+

Operation
---------

During calibrate (phi_cal) the pixel sits at its reset level, and the reset switches S2 to S5
hold each stage's input at its reset level, so each coupling pair stores the amplified offset
of everything before it, the pixel's own reset offset included. In amplify the chain passes
only the change from the reset level. The DAC's total current flows into A1's diode loads in
both phases, split equally during calibrate, and at phi_amp only the split changes, by the code
minus 16 LSB. The latch decides at the strobe, and the flip-flop stores q AND NOT qb, so an
undecided latch reads as no hit. Each reset switch is two small transmission gates to the
reset level and a wide equalizer across the pair, which opens about 0.5 ns after them and is
off before amplify starts. For the first 1.5 to 2.5 ns of calibrate a PMOS across each gain
stage's outputs shorts them, so the swing that an overload leaves on A2 to A4 is gone before
their loads settle the stored offset. With range high the DAC current is four times larger (coarse).
While cal is high a quarter-LSB cell lowers the threshold by half an LSB, so that the start-up
search can read the midpoint between two codes in its rounding step.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 22 50

   * - Port
     - Direction
     - Level
     - Function
   * - vdda, vddd, vss
     - supply
     - 1.08 to 1.32 V
     - analog and digital supplies, both at the same voltage
   * - inp, inn
     - input
     - common mode 0.65 to 0.75 V
     - pixel signal, DC-coupled to A1, differential reset offset up to +-20 mV
   * - ibias
     - input
     - about vdda - 0.5 V
     - 5 uA reference current drawn out of the pin (a diode-connected PMOS inside)
   * - phi_cal, phi_amp, phi_latch
     - input
     - CMOS
     - phase clocks
   * - code[5:0]
     - input
     - CMOS
     - DAC code, zero threshold at 16
   * - range
     - input
     - CMOS
     - 1 scales the DAC current by four (coarse)
   * - cal
     - input
     - CMOS
     - 1 lowers the threshold by half an LSB, in the start-up search's rounding step
   * - pd
     - input
     - CMOS
     - 1 turns every bias off, holds the clocks block's outputs static in the calibrate
       state, holds the latch in reset and clears the flip-flop
   * - hit
     - output
     - CMOS
     - decision of the cycle, valid from 5 ns after phi_latch rises until 1.5 ns after the next
       rise; an undecided latch reads as no hit

The calibration logic, ``rtl/sinzero_cal.sv``, sits in the column's digital block.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - phi_cal, rising edge
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - hit
     - input
     - 1
     - the discriminator's hit, read at each rising edge for the cycle before it
   * - thr
     - input
     - 5
     - user's threshold code, added to the found code
   * - range, pd
     - input
     - 1
     - the discriminator's pins; a change of either restarts the calibration
   * - code
     - output
     - 6
     - DAC code for the cycle that starts
   * - cal
     - output
     - 1
     - high during the rounding step
   * - cal_done
     - output
     - 1
     - high once the final code is set
   * - cal_saturated
     - output
     - 1
     - set with cal_done when every search step kept its bit (found code 31) or every step
       dropped it (found code 0); such a search skips the rounding step

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Time in cycle (10 MS/s)
     - Phase
     - Action
   * - 0 to 45 ns
     - phi_cal
     - pixel at its reset level, S2 to S5 closed, gain-stage outputs shorted for the first
       1.5 to 2.5 ns, DAC split equal, latch in reset
   * - 45 to 48 ns
     - gap
     - small reset gates open at 45 ns, equalizers about 0.5 ns later, both halves off
       before phi_amp starts to rise
   * - 48 to 88 ns
     - phi_amp
     - pixel signal applied, DAC split by code
   * - 88 to 98 ns
     - phi_latch
     - strobe, flip-flop clocked after the latch has decided
   * - 98 to 100 ns
     - gap
     - latch reset, DAC split back to equal

At 20 MS/s the same sequence runs in 50 ns with 22 ns of calibrate. The calibration logic acts
on the rising edge of phi_cal, so code and cal settle during calibrate, before phi_amp splits
the DAC.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - Supply (vdda = vddd)
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Pixel source impedance and edges
     - 2 kohm, 1 ns
   * - Input common mode
     - 0.65 to 0.75 V
   * - Pixel reset offset, from pixel to pixel
     - up to +-20 mV
   * - Reference current
     - 5 uA
   * - Sample rate
     - 10 MS/s (20 MS/s stretch)

Results
-------

The table below comes from the clean-clone CI run of commit 528cd78 (``.ci/run``, which runs
``signoff run`` on both configurations). Both configurations ended ``SIGNOFF PASS``. Parts of
the plan that are not built yet, such as the core at a 28 um column pitch, are listed in
signoff/pending and in the README. Transistor rows run the
core from its extracted layout (Magic, capacitance only) and every other block from its
schematic. signoff labels them "on the schematic" because the configuration is of kind models.
The calibration rows come from the real-number model with parameters from block runs at the
same corner, and the logic and flow rows from the calibration logic. Noise figures are an
estimate from .noise, because ngspice has no periodic noise analysis. Corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).
The settling figures are read after a 20 mV overload (finding R5), so they do not describe a
reset step with no overload before it.

.. include:: results.rst

The drawn core (``signoff/core.toml``, same run) passes the kit's DRC with no error and LVS, and
its chain gain with the bias block and buffer as load is at least 50 at every corner. It covers
53,356 um2 (531 by 100 um).

.. image:: core_layout.png
   :alt: Layout of the core

Threshold and DAC
-----------------

At nominal matching the threshold is (code - 16) fine LSB, 0.121 to 0.130 mV, or four times
that with range high. Mismatch in the DAC changes the LSB from column to column, so a column's
threshold at mid code can lie outside 1.5 to 2.5 mV. The start-up calibration removes offset
and does not correct this. Every code's trip point was read through A1 in the amplify state,
the fine codes by the ``dac_fine`` bench and the coarse codes by ``dac_coarse``. At nominal
matching the worst code error is 0.03 LSB in fine range and 0.22 LSB in coarse range, the
coarse to fine ratio 3.92 to 4.01, and cal lowers the threshold by 0.498 to 0.500 LSB. A
``signoff sim`` run of ``dac_fine`` at tt with 8 fixed-seed mismatch samples (schematic, commit
74b859e) read 1.26 to 2.54 mV from code 16 to code 32, and a worst fine code error of 0.13 to
1.03 LSB.

.. image:: threshold_codes.png
   :alt: Threshold against DAC code

Offset and noise
----------------

The residual input offset after autozero, before the start-up calibration, has a sigma of 0.056,
0.032 and 0.103 mV at tt, slow and fast over 30 fixed-seed mismatch samples (``offset`` bench,
+15 mV pixel offset at reset, 20 uV resolution), so the stretch row of 0.2 mV is met too.

.. image:: offset_histogram.png
   :alt: Residual offset of the 30 samples at fast

The input noise estimate adds the amplify-phase noise from .noise to the noise that each
coupling pair holds from calibrate, referred through the floating plate's divider. The .noise
analysis runs at the amplify operating point, with each floating plate held at its level from
a transient by a noiseless inductor. It is 172.7, 158.0 and 203.6 uV at tt, slow and fast, and
216.2 uV at ff, 1.08 V, 85 C, against 250 uV. The noise held on C1 is the largest term. A1's
bleeds now take a fixed half of the pair current at every supply, which lowered A1's gain to
2.7 to 3.1 and raised the noise at fast by about 12 uV.

.. image:: noise_terms.png
   :alt: Noise terms at each corner

Wake-up and range settling
--------------------------

After pd falls the DAC current is within 1 % of final and vbn, vbp, vcm, vcmb and idac within
1 mV after 6 to 8 cycles at 20 MS/s (``wake_pd``), and after a range change after 6 to 8 cycles
rising and 2 to 3 falling (``wake_range``). No hit is asserted while pd is high. In power-down
the clocks block holds its outputs static in the calibrate state while the phase clocks run on,
and the column draws 5.62, 5.49 and 6.74 uA at tt, slow and fast (``wake_pd``, mean of vdda and
vddd while pd is high at 20 MS/s, against 10 uA), nearly all of it the reference pin's 5 uA. The calibration logic waits 15 cycles after each of
these events, which is 750 ns at 20 MS/s and 1.5 us at 10 MS/s.

Overloads and 20 MS/s
---------------------

After a 20 mV overload each coupling pair must give back the charge that the overload moved
during calibrate. The overload benches decide 1.5 mV either side of the 2 mV threshold after
overloads of both signs, so the memory helps in one pair and works against the decision in the
other, and they print the memory referred to the input. At 10 MS/s it is at most 0.005 mV. At
20 MS/s, with 22 ns of calibrate, it is 0.26, 0.17 and 0.27 mV at tt, slow and fast, and every
decision is right. The gain stages' output reset keeps it that low: without it the memory
reached 1.35 mV at ss 1.32 V 85 C, where the adverse pair was decided wrong.

At 20 MS/s the equalizers are off (e under 10 %, eb over 90 % of the rail) 1.07, 0.65 and
1.28 ns before phi_amp starts to rise at tt, slow and fast (``hit_timing``), and they open
0.38 to 0.74 ns after the small gates.

A 20 MS/s column holds only for steady pixel reset levels. A1's calibrate time constant is
6.1 to 6.5 ns at the CI corners, so a 40 mV step of the reset level from one pixel to the next
leaves part of itself on C1 after 22 ns of calibrate. With the reset level alternating by
+-20 mV from cycle to cycle the stretch row reads no wrong decision at tt, slow and fast, with
the threshold moved by up to 0.82 mV against the decision.
At ss 85 C the same row reads 2 wrong decisions of 8 at 1.08 and at 1.32 V, with shifts of 1.30
and 1.68 mV (``make crossings``), so at 20 MS/s the reset levels of consecutive pixels must not
differ by 40 mV at those corners. The same-sign overload pairs are decided right at every
extreme, with at most 0.52 mV of memory at ss 1.32 V 85 C.

Start-up calibration
--------------------

After reset release, after pd falls and after every range change the logic waits 15 cycles with
code 16 and cal low. It then searches five bits from bit 4 down over codes 0 to 31, a window of
-2 to +1.875 mV that covers offsets of +-1.5 mV. Each step holds code = found | bit for 64
cycles and keeps the bit if at least 32 of its 64 decisions were hits. The found code F was read
by the last step that kept its bit and F+1 by the last step that dropped it, and the logic keeps
both hit counts. A rounding step then holds code F+1 with cal high, half an LSB lower, for 64
cycles, and the result is F+1 when the three reads hold 96 or more hits of 192, else F. The last
edge sets code to the result plus thr, takes cal low and raises cal_done, 400 edges after reset
release. When every step kept its bit (31) or every step dropped it (0), one end of the bracket
was never read, so the logic skips the rounding step, raises cal_done with cal_saturated at edge
336, and sets code to F plus thr. The final code is at most 62.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Calibration on the model
     - tt
     - slow
     - fast
   * - Worst error over 31 offsets from -1.5 to +1.5 mV, bench seeds (LSB)
     - 0.80
     - 0.48
     - 0.56
   * - Noise per decision from .noise (uV)
     - 176.1
     - 158.1
     - 205.7
   * - Seed sets of 200 whose worst of 31 exceeds 1 LSB, own noise
     - 0 %
     - 0 %
     - 1.0 %
   * - The same at the 250 uV noise limit
     - 1.0 %
     - 0.5 %
     - 1.5 %

The first two rows are the ``calibration`` and ``model`` benches of the CI run of commit 528cd78 (seeds 1000 to 1030).
The other rows are ``make calibration-stats`` on that run's parameter files, with seed sets
apart from the bench's. The calibration is recorded on the model only. The model's noise run
still holds the floating plates with bench resistors and reaches its operating point through
ngspice's transient fallback at tt and fast, so it reads 205.7 uV at fast against the noise
bench's 203.6 uV (design notes, "Noise bench operating point").

.. image:: calibration_error.png
   :alt: Calibration error against offset

The model and the extracted transistors agree on the trip point at mid code within 0.004 to
0.050 mV (``model`` bench). The logic passes its self-checking bench in Icarus and Verilator, the
reset test and Verilator's lint, and through the stock OpenROAD flow at the slow and fast
Liberty corners with a 5 % derate it has 0.45 ns of setup and 0.13 ns of hold slack at a 50 ns
clock, with no routing or antenna violation.

Crossings
---------

``make crossings`` runs every bench that has a row at the six extremes of process, supply and
temperature that CI does not run (ss and ff, 1.08 and 1.32 V, -20 and 85 C, with wcs passives
at ss and bcs at ff), the offset bench with its 30 samples, and the blocks' shortest benches at
tt with wcs and with bcs passives, all on the extracted core. Slow and fast, the two other
extremes, are CI's own corners. Its tables in ``doc/crossings.md`` are from the run of commit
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
Each miss stands in ``signoff/pending`` with its figure and corner.

Running
-------

``make test`` builds the layout and runs the unit tests and ``signoff run`` on both
configurations, which is what ``.ci/run`` calls. ``make sim BENCH=name CORNER=tt`` runs one bench
through ``signoff sim``, and ``make logic``, ``make flow`` and ``make calibration PARAMS=file``
run the logic bench, the flow and the model's calibration directly. ``make plots`` remakes the
plots and the results table from the last ``make signoff`` run, with gnuplot.
