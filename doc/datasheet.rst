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
undecided latch reads as no hit. With range high the DAC current is four times larger (coarse).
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
     - 1 turns every bias off, holds the latch in reset and clears the flip-flop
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
     - pixel at its reset level, S2 to S5 closed, DAC split equal, latch in reset
   * - 45 to 48 ns
     - gap
     - small reset gates open at 45 ns, equalizers 1 to 2 ns later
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

The table below comes from the clean-clone CI run of commit 0e201e3 (``.ci/run``, which runs
``signoff run`` on both configurations). Both configurations ended ``SIGNOFF PASS``. Parts of
the plan that are not built yet, such as the core at a 28 um column pitch, are listed in
signoff/pending and in the README. Transistor rows run the
core from its extracted layout (Magic, capacitance only) and every other block from its
schematic. signoff labels them "on the schematic" because the configuration is of kind models.
The calibration rows come from the real-number model with parameters from block runs at the
same corner, and the logic and flow rows from the calibration logic. Noise figures are an
estimate from .noise, because ngspice has no periodic noise analysis. Corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

.. include:: results.rst

The drawn core (``signoff/core.toml``, same run) passes the kit's DRC with no error and LVS, and
its chain gain with the bias block and buffer as load is at least 50 at every corner. It covers
49,769 um2 (504 by 99 um).

.. image:: core_layout.png
   :alt: Layout of the core

Threshold and DAC
-----------------

The threshold is (code - 16) fine LSB, 0.121 to 0.129 mV, or four times that with range high.
Every code's trip point was read by the ``dac_codes`` bench through A1 in the amplify state. The
worst code error is 0.23 LSB, the coarse to fine ratio 3.91 to 4.01, and cal lowers the
threshold by 0.498 to 0.500 LSB.

.. image:: threshold_codes.png
   :alt: Threshold against DAC code

Offset and noise
----------------

The residual input offset after autozero, before the start-up calibration, has a sigma of 0.069,
0.040 and 0.114 mV at tt, slow and fast over 30 fixed-seed mismatch samples (``offset`` bench,
+15 mV pixel offset at reset, 20 uV resolution), so the stretch row of 0.2 mV is met too.

.. image:: offset_histogram.png
   :alt: Residual offset of the 30 samples at fast

The input noise estimate adds the amplify-phase noise from .noise to the noise that each
coupling pair holds from calibrate, referred through the floating plate's divider. The .noise
analysis runs at the amplify operating point, with each floating plate held at its level from
a transient by a noiseless inductor. It is 163.5, 150.8 and 191.7 uV at tt, slow and fast, and
210.8 uV at ff, 1.08 V, 85 C, against 250 uV. The noise held on C1 is the largest term.

.. image:: noise_terms.png
   :alt: Noise terms at each corner

Wake-up and range settling
--------------------------

After pd falls the DAC current is within 1 % of final and vbn, vbp, vcm, vcmb and idac within
1 mV after 6 to 8 cycles at 20 MS/s (``wake_pd``), and after a range change after 6 to 8 cycles
rising and 2 to 3 falling (``wake_range``). No hit is asserted while pd is high. In power-down
the reference pin still draws its 5 uA. The calibration logic waits 15 cycles after each of
these events, which is 750 ns at 20 MS/s and 1.5 us at 10 MS/s.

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
     - 0.60
     - 0.54
     - 0.53
   * - Noise per decision from .noise (uV)
     - 163.7
     - 150.8
     - 194.3
   * - Seed sets of 200 whose worst of 31 exceeds 1 LSB, own noise
     - 0 %
     - 0 %
     - 0 %
   * - The same at the 250 uV noise limit
     - 1.5 %
     - 0.5 %
     - 2.5 %

The first row is the ``calibration`` bench of the CI run of commit 0e201e3 (seeds 1000 to 1030).
The other rows are ``make calibration-stats`` on that run's parameter files, with seed sets
apart from the bench's. The calibration is recorded on the model only. The model's noise run
still holds the floating plates with bench resistors, so it reads 194.3 uV at fast against the
noise bench's 191.7 uV (design notes, "Noise bench operating point").

.. image:: calibration_error.png
   :alt: Calibration error against offset

The model and the extracted transistors agree on the trip point at mid code within 0.002 to
0.059 mV (``model`` bench). The logic passes its self-checking bench in Icarus and Verilator, the
reset test and Verilator's lint, and through the stock OpenROAD flow at the slow and fast
Liberty corners with a 5 % derate it has 0.45 ns of setup and 0.13 ns of hold slack at a 50 ns
clock, with no routing or antenna violation.

Crossings
---------

``make crossings`` runs each block's shortest bench at ss 1.08 V 85 C, ff 1.08 V 85 C,
ff 1.08 V -20 C and tt with wcs and bcs passives, the threshold and clock benches at the
cold fast corners, and the function and wake benches at ss 1.32 V -20 C. Its tables are in
``crossings.md`` (run of commit a02f4ea, before the last corner was added), and every row
that it ran holds there. At ss 1.32 V -20 C the function, wake_pd and wake_range benches
met their rows (``signoff sim`` at commit 06e5573: no wrong decision, wake-up in 8 cycles,
range changes in 6 and 2 cycles). The fine threshold at mid code reads 1.70 to 1.77 mV at ff 1.32 V
-20 C, 1.73 to 1.80 mV at ff 1.08 V -20 C and 2.27 to 2.42 mV at ss 1.08 V 85 C over pixel reset
levels of -20, 0 and +20 mV. The noise estimate reaches 211 uV at ff 1.08 V 85 C. The wake-up
stays within 9 cycles at 20 MS/s after pd and 8 after a range change at every crossing.

Running
-------

``make test`` builds the layout and runs the unit tests and ``signoff run`` on both
configurations, which is what ``.ci/run`` calls. ``make sim BENCH=name CORNER=tt`` runs one bench
through ``signoff sim``, and ``make logic``, ``make flow`` and ``make calibration PARAMS=file``
run the logic bench, the flow and the model's calibration directly. ``make plots`` remakes the
plots and the results table from the last ``make signoff`` run, with gnuplot.
