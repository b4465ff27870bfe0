Design notes
============

Failures met while building the design, each with its cause and fix, in the order they were
met. Figures name the run that made them. Up to "Drawn core" they come from the schematic, and
from there on the core is simulated from its extracted layout unless a note says otherwise.

Equalizer dummies added offset
------------------------------

The first reset switch had half-size dummies on the equalizer as well as on the small TGs.
With ten MOS mismatch seeds the core's residual offset sigma was 89 uV at tt and 169 uV at
fast, and the chain gain fell to 40 at fast (core-only decks of the chain design, A1 as
designed, ideal reset levels).

- Cause: the p-side and n-side dummies are separate devices, so their charge mismatch is
  never equalized. They also load the coupled nodes.
- Fix: the equalizer has no dummies. Its own charge splits equally between two matched
  nodes, which is the reason it exists. The same decks then gave 14 uV at tt and 91 uV at
  fast, and a chain gain of 63 at fast.

Loop in the bias block
----------------------

In the first CI run three of the 90 offset samples failed, two of them at their first operating
point at the slow corner (samples 23 and 24).

- Cause: the cascode that holds the vbn reference unit's drain took its gate from vcm, and
  vcm's follower is biased from vbn. A lower vcm starves the unit's drain, which raises vbn
  and lowers vcm further, so the bias had a second state with vcm near ground and vbn near
  the rail. The plan allows no self-biased block.
- Fix: the cascode's gate comes from the gain-stage replica level (stagelevel), which sits at
  the same voltage and depends on vbp alone.

Solver aids
-----------

Some samples still stopped on numerics after that fix:

- Slow sample 23 failed its first operating point with every solver setting tried but two:
  default gmin stepping, or ``rshunt=1e12``. The configuration now sets ``rshunt=1e12``, which
  puts 1 pA/V on every node, against nanoamps in the smallest DAC cell. Gmin stepping would
  have cost 2 s more on every operating point.
- A tt sample stopped with "timestep too small" at node ibias at the end of a strobe. The
  bench reference was an ideal current source on a pin with almost no capacitance. The
  fixture now puts 1 pF on that pin (pad and wiring), and the bias block holds vbp and vbn
  with 1 pF each, because the latch's 16 um tail on vbp kicks it at every strobe edge.
- Another stopped at the flip-flop's reset net. The static digital nets of the top level now
  carry estimated wire loads like the others.
- In the second CI run one sample of 90 (tt, sample 24) stopped with "timestep too small" at
  the falling edge of phi_latch, in the flip-flop clock's delay chain. Earlier stops fell on
  the same edge. ``abstol=1e-11`` (10 pA, against the default 1 pA) let it finish in the same
  44 s, while trtol=1, reltol=1e-4 and chgtol=1e-16 also did but took 69 to 100 s. The
  third CI run then lost tt sample 13 on the same edge. trtol=1 (truncation error control
  seven times tighter than the default) let samples 13 and 24 finish, as did reltol=1e-4 at
  a higher cost, so the configuration sets both abstol=1e-11 and trtol=1. With trtol=1 the
  two samples took 63 and 64 CPU-seconds, run four at a time, over the 40 s that was
  planned for an offset run.

Operating point of the whole discriminator
------------------------------------------

Every bench starts from an operating point. On the whole discriminator ngspice's direct
Newton, dynamic gmin stepping and true gmin stepping all failed, and source stepping then
converged, which took 1844 iterations and 2.7 s at tt.

- Cause: the latch and the flip-flop are bistable, and in the amplify state the coupled
  nodes are held only by off switches.
- Fix: ``gminsteps=0`` in the configuration's SPICE options, so ngspice goes straight to
  source stepping (389 iterations, 0.5 s).

Operating points after a transient
----------------------------------

At the slow corner every operating point that followed a transient failed (source stepping,
then ngspice's transient operating point), while the first one of each run converged. The
offset, threshold and settling benches lost their figures there.

- Cause: ngspice starts each new operating point from the state that the last analysis left,
  with a decided latch and flip-flop, and at -20 C the bias's sub-threshold nodes do not
  recover from it.
- Fix: the offset and threshold benches run every step as one more cycle of a single
  transient, paused after each decision with ``stop when`` and continued with ``resume``,
  so only the first cycle starts from an operating point. This is also how the circuit runs.
  The settling and noise benches read the circuit again (``reset``) before each change of
  state. No mismatch is drawn in those two.

The DAC bench first ran one operating point per code after another. At slow every one after
the first failed, and three other forms of the bench failed as well:

- A quasi-static transient, paused every 30 ns for the next code, was not settled at slow
  (cal shift read 3.3 LSB), because the DAC's reference node recovers slowly from the kick
  of a code change.
- A DC sweep of one index that drives the pins through bench B-sources settles exactly, but
  at ngspice's default reltol A1's outputs are solved only to about 0.7 mV, and the bench
  reads 0.1 mV steps. Tighter tolerances made the first point fail.
- A bench servo that drives the input until A1's outputs balance lost its continuation on
  the way.

The bench now reads the circuit again (alterparam and reset) before each of its 130
operating points, so each starts from a fresh parse, which converges at every corner. It takes
about 3 minutes a corner.

In the amplify state the coupled nodes are held only by off switches, and that operating
point failed at every corner. The benches that need it (settling, noise, dac_codes) include
``benches/amplify_hold.inc``, eight bench resistors from the coupled nodes to their reset
levels. They are not part of the design. 1 Gohm still failed at slow in the first CI run, so
they are 100 Mohm. The slow-corner noise estimate was 160.0 uV with them, against 159.9 uV
with 1 Gohm in an earlier run of the circuit before the bias fix.

Offset run time
---------------

One offset run (one sample, one corner) is twelve cycles of one transient: a warm-up cycle,
two bracket cycles at +-2 mV and nine bisection cycles to 7.8 uV. Before the solver option
trtol=1 (see Solver aids) it took 35 CPU-seconds at the slow corner
(``signoff sim signoff/sinzero.toml offset --corner slow --samples 0``). With
reltol=1e-4 an earlier single-transient version took 59 s at tt against 33 s at ngspice's
default, and both gave the same residual (-0.0742 mV at nominal matching), so the default
stands.

Measurement code in ngspice
---------------------------

Three traps of ngspice's control language were met while testing the benches against a
behavioural stand-in (tests/cases):

- ``compose x values 1.5m -1.5m`` makes one element, their difference. Inputs with a sign
  are set element by element.
- A vector made after an analysis lives in that analysis's plot and is gone after the next
  analysis. Every vector that outlives an analysis is made before the first one.
- In a .control block that reaches ngspice through ``.include``, a ``$&`` substitution in an
  alter line is dropped silently. signoff writes the project's includes into the deck, so
  the test runner does the same.

Departures from the plan
------------------------

- A1 draws about 27 uA, not 20, with a 6/0.5 um pair (gm1 about 220 uS). At 100 uS its noise
  was 28 nV/rtHz and the noise estimate would have passed 250 uV. The wider pair is held near
  gm/Id of 17, because deeper weak inversion bent the coarse range (INL 0.6 LSB at tt).
- A1's bleed sources are degenerated by rppd and take their gate from a local degenerated
  diode, so A1 does not use vbp, and the core has no vbp port.
- C2 is 50 fF with a 46 fF capacitor across A2's outputs for the amplify pole. A pole placed
  there also slows calibrate, and the smaller C2 keeps the stored nodes settling. A single
  5 ns pole gives a noise bandwidth near 50 MHz, not 25 MHz.
- The cal cell is a quarter-LSB cell that lowers the threshold by half an LSB (review case
  C3), not a half-LSB cell.
- The reset levels vcm and vcmb are driven by PMOS followers at 2 uA each, because a kick
  from the reset switches otherwise lasted several cycles.
- The chain gain at fast is about 60 to 70 (offset bench, fast corner), under the plan's
  "about 100". The residual offset still has room at fast.
- The clocks block with the flip-flop and the decision gate draws 23.4 uA from vddd at tt
  (supply bench, digital_ua, in the clean-clone CI run of commit 528cd78; 18.4 uA in that of
  commit 0e201e3, before the inv_8 equalizer drivers and the output reset's pulse chain)
  against its 8 uA line. The share of the delay chains was not measured on this circuit.
- Each gain stage has an output reset (a PMOS across its outputs, driven by rb from the
  clocks block for the first 1.5 to 2.5 ns of calibrate), which the plan's reset switch did
  not have. It was added for the 20 MS/s overload memory (see "Overload memory at 20 MS/s").
- The bleed reference's sink in A1 is a copy of A1's tail, and the bleeds take about half of
  the pair current, so A1 gains 2.7 to 3.1 rather than about 3.2 (see "A1's gain and time
  constant over the supply").

Noise estimate referred the held charge wrongly
-----------------------------------------------

The noise bench divided the noise across each coupling pair by the gain to the stage output.
In amplify the held charge sits on the floating plate, which the stage output reaches only
through the divider from output to plate (0.86, 0.61, 0.76 and 0.81 at fast), while the switch
noise frozen on the plate reaches the next stage whole.

- Cause: the switch part of the held noise was scaled by the divider, so the C2 term read about
  18 % low (52.2 against 61.5 uV at fast).
- Fix: the bench measures the dividers in amplify, probes the plate's noise less the divider
  times the output's, and refers it through the gain to the plate. The stand-in case
  noise_known sets dividers of 0.9 to 0.6 and checks the C2 term against its known value.

Noise margin
------------

With the corrected bench the first cut's estimate at fast was 234 uV. Every figure here is from
the schematic, ``signoff sim signoff/sinzero.toml noise --corner fast`` (and ``--at
vdd=1.08`` for the crossing), before the drawn core and before the changes to the clocks,
latch and bias blocks of the same work.

- A 46 fF capacitor across A1's outputs (CA) narrows A1's calibrate bandwidth. The estimate
  fell to 211.5 uV at fast (amplify 122, C1 159, C2 62 uV) and 226.8 uV at ff 1.08 V 85 C. A1's
  time constant at slow, from the settling bench's C1 error after a 20 mV overload, rose from
  5.2 to 7.3 ns.
- 60 fF gave 200.5 uV at fast (with the old referral) but 8.1 ns at slow, over the 8 ns that
  extraction must still leave room for, so 46 fF stands.
- Holding idac at vdda in a copy of the deck, which turns the DAC off, lowered the C1 term from
  163 to 142 uV, so the DAC gives about 80 uV of it. A 1 uF capacitor on idac changed nothing,
  because the gate line's noise is common mode at the equal calibrate split. The noise comes
  from the cells and their steering.
- Degenerating the cells would need about 0.3 Mohm on the largest group and 22 Mohm on the
  quarter cell for a 0.15 V drop, which rppd cannot give in a sensible area. DAC cells of
  L = 10 um instead of 5 um raised the C1 term to 174 uV.

The aim of 200 uV is not reached. The best estimate is 211.5 uV at fast and 226.8 uV at
ff 1.08 V 85 C, inside the specification's 250 uV.

Pixel reset step in calibrate
-----------------------------

The settling bench now steps the pixel's reset level from -20 to +20 mV between its two
cycles, so C1 moves by about 130 mV in the calibrate that is measured. At slow the worst pair
became C2, at 1.17 % against 0.47 % without the step (schematic with CA). A1's output settles
with its narrowed time constant, and the tail of that settling reaches A2 through C1 and the
reset switches. The row holds 2 %, so the step stays in the bench.

Offset run time
---------------

The offset bench was twelve cycles of bisection. It now interpolates the trip point from the
latch's input levels in two cycles at -0.5 and +0.5 mV, where the chain is still nearly
linear, and confirms it with one cycle 10 uV below and one 10 uV above, four cycles in all.
The first cycle needs no warm-up, because the operating point is the calibrate state. A miss
falls back to bisection of what the decisions leave, down to 20 uV. A bracket of +-2 mV would
put the fourth stage in saturation, where interpolation says nothing.

- At tt with nominal matching the estimate was confirmed at once, 27 CPU-s for five cycles
  against 64 before (``signoff sim signoff/sinzero.toml offset --corner tt --samples 0``,
  schematic, before the warm-up cycle was dropped).
- With mismatch the estimate misses, because it finds where the latch's inputs balance and
  not where the latch, with its own offset, decides. Four samples at fast missed by up to
  0.17 mV and took nine cycles, 49 CPU-s each, and gave the same residuals within their
  resolution as the twelve-cycle version (``--corner fast --samples 4``, sigma 0.128 mV).

The threshold bench is shorter too: seven bisection steps (31 uV) instead of nine, and the
three pixel offsets share 21 cycles, 28 cycles in all against 33. It took 146 CPU-s at slow.
The supply bench averages ten cycles from 0.5 us and stops at 1.5 us, and read 100.65 uA at
tt against 100.7 uA from the 3 us run.

We tried to shorten the DAC bench by measuring each bit and both ends of each range (18
operating points instead of 130) and summing bit weights for the other codes. At tt the
summed code 63 differed from the measured one by 0.38 LSB, because A1's trip is read through
one linear gain at inputs up to 23.5 mV in coarse range, so the sum did not stand for the
codes. The bench still measures every code.

Flip-flop clock and latch headroom
----------------------------------

The flip-flop was clocked 5.4 ns after phi_latch at slow and 6.2 ns at ss 1.08 V 85 C, so at
20 MS/s hit still held the previous decision when read. Six delay cells and one short one now
clock it 1.6 ns after phi_latch at ff 1.32 V -20 C and 3.3 ns at ss 1.08 V 85 C. Every figure
below is from the schematic, ``signoff sim signoff/sinzero.toml hit_timing --corner C`` (with
``--at temp=85`` on slow and ``--at temp=-20`` on fast for the crossings).

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision (ns)
     - ffclk (ns)
     - Decided to clock (ns)
     - Clock to strobe fall at 20 MS/s (ns)
   * - tt
     - 0.98 to 1.01
     - 2.20
     - 1.19
     - 2.81
   * - slow
     - 1.01
     - 2.88
     - 1.87
     - 2.16
   * - fast
     - 1.06 to 1.13
     - 1.89
     - 0.76
     - 3.09
   * - ss 1.08 V 85 C
     - 1.23 to 1.29
     - 3.32
     - 2.03
     - 1.72
   * - ff 1.32 V -20 C
     - 0.80 to 0.91
     - 1.56
     - 0.65
     - 3.43

The stretch row decisions_20msps then read 0 errors at every CI corner, against 3 at slow
before.

The latch tail had 0.10 V across it against a vdsat of 0.148 V at slow.

- Lowering vcmb with the buffer replica's resistor alone gained only 35 mV at slow, because the
  tail drew more current as it left triode.
- A wider latch pair (8 um) gained headroom but slowed the decision to 1.23 ns at slow and
  1.56 ns at ss 85 C, so it was taken out.
- The buffer replica's follower was widened from 0.75 to 2 um and its resistor cut to 26 kohm.
  vcmb is now 0.66 V at slow (0.9 V in the first plan), the latch inputs sit at 0.39 V at the
  strobe, and the tail has 0.188 V against 0.148 V at slow. At ss 85 C it still has 0.180 V
  against 0.190 V.
- The buffer's current sinks pay for it. At ff 1.32 V -20 C they reach vdsat at the strobe
  edge with 1.5 mV overdrive (-3 mV at the kick, +7 mV just before). Under 20 mV overloads
  they were in triode before the change as well. A 3 um follower gave the full 0.1 V but put
  the sinks at vdsat there, so 2 um was kept.

The chain's common mode rises during amplify (corep from 0.76 to 0.89 V at slow and 20 MS/s),
which lifts the latch inputs by about 0.11 V before the strobe and uses some of the tail's
headroom.

After the fix a 20 mV overload moves the next decision at 20 MS/s by 0.40 mV (after -20 mV)
and -0.41 mV (after +20 mV) at slow, input-referred with a chain gain of 166, which we took then
for C2's memory after a 22 ns calibrate (the same-sign overload work below found C1 carrying
as much of it). It is inside the 1.5 mV overdrive and helps the decision in
the overload pattern, so nothing was changed for it.

Drawn core
----------

The core is drawn by layout/core.tcl from the kit's device generators and routed by explicit
paths. Every figure in this section is from the extracted core (Magic, capacitance only)
unless it says schematic.

- Magic reused generated cells left in its working folder from an earlier run. It now runs in
  an emptied build folder.
- The kit's MOS generator labels only some drain and source columns when the finger count is
  even, which left tail fingers unconnected. The script counts columns from the first two
  labels.
- Magic's GDS has no EXTBlock on rppd, so LVS saw no resistors. ``layout/extblock.py`` adds it
  after Magic writes the GDS.
- One capacitor of several units never matched its single schematic device, because the
  kit's LVS adds up both area and perimeter. The schematic now gives each coupling capacitor
  as its equal units (C1 four of 5.63 um, C2 two of 3.96 um, C3 and C4 two of 5.66 um), each
  total within 0.2 % of the first cut.
- The wells in the capacitor regions floated until vdda was routed there, a substrate ring over
  an ntap ring shorted vdda to vss, and capacitor stubs shorted between stacked rows. Each was
  fixed in the script. The DRC errors met (Metal2 spacing at the generator's gate pads, Metal2
  and Metal1 notches, Metal4 minimum area, latch-up distance to a substrate tie) were fixed
  the same way.
- Switch drives coupled up to 13 fF into a1p, which kicked it by 60 mV when the switches
  opened and gave four wrong decisions at tt. The drives now run first in their channel with
  a vss line beside them.

The first routing put long parallel channel tracks on the floating nodes: 16 to 24 fF across
each pair and 13 to 22 fF to vss, against a 50 fF C2. The core's own chain gain
(``signoff run signoff/core.toml``, bench core_gain) fell to 16 at tt, 26 at slow and 9 at
fast, against 122, 186 and 74 on the schematic.

- Each coupling array now sits in the row of the pair that it drives, with p units on one side
  and n units on the other. The top plates are strapped on TopMetal1 inside the array, and each
  floating node is one short Metal3 track. That left 2.9 to 3.9 fF across each pair and 4.6 to
  8.2 fF to vss, and the gain rose to 67, 101 and 41.
- That placement put the C2 bottom plates and CF on long tracks in the next region, so
  calibrate settling at slow rose to 1.94 % (C2, against 0.28 % on the schematic). The load
  resistors now sit in the tail's row and each stage output is one Metal3 line to the next
  array, which cut a2p to a4n from 47 to 67 fF of wiring to 16 to 31 fF. Settling at slow
  fell to 0.62 %.
- The core's gain bench first took ideal reset levels of 0.6 and 0.9 V. vcmb is 0.49 to
  0.66 V over the corners since the latch tail fix, so the bench now takes every level from
  the bias block and its load from the buffer. It then read 83 at tt, 129 at slow and 51 at
  fast (128, 197 and 80 on the schematic).

The remaining loss is charge division on the floating nodes (each pair's step 9 to 19 %
smaller than on the schematic at fast), mostly from vss coupling at the capacitor exits, the
gate stubs and the switch junctions. a1p and a1n still carry 67 to 77 fF of wiring. The p and
n halves lie left and right of each pair, not above and below an axis as the plan draws them,
and each array has end dummies instead of a full ring.

A schematic trial with C2 at 100 fF and no CF gave a chain gain of 92 at fast, but 0.42 %
settling at slow and 250.5 uV of noise at ff 1.08 V 85 C, and with CF at 12 or 23 fF the
settling rose to 0.82 and 1.58 %. C2 stays at 50 fF.

Wake-up and range changes
-------------------------

The figures here are from the schematic (``signoff sim signoff/sinzero.toml wake --corner C``)
before the drawn core was merged, in cycles of 50 ns after the event.

- After power-down an undecided latch left q and qb both high and the flip-flop stored a hit.
  Its D is now q AND NOT qb from one sg13g2_nor2b_1 (A = qb, B_N = q), so no hit is stored
  until the latch decides. The wake bench saw no hit while pd was high at any CI corner.
- During pd nothing held idac, which floated about 0.28 V above its level, and the DAC current
  then took about 40 cycles to come back at tt. A keeper (NMOS 0.15/40 um, gated by pd) sinks
  about the replica's current and holds idac within 3 to 13 mV of its level. The DAC then
  settles within 1 % in 19 to 27 cycles after pd falls, and vcm and vcmb within 1 mV in 27 to
  39 cycles.
- A range change still takes 38 to 50 cycles after range rises (worst at fast) and 16 to 23
  after it falls. It is idac's capacitance over the DAC diode's transconductance, and it was
  not changed. The calibration logic must wait 64 cycles at 20 MS/s (3.2 us) after pd falls and
  after every range change, and the wake rows hold each settling to that wait.
- In power-down the discriminator draws 5.5 to 6.2 uA from vdda (the reference's 5 uA and
  the keeper), and 15 to 21 uA from vddd while the bench's phase clocks keep running.
- The first full wake run read every decision wrong at slow. That run predated the shorter
  flip-flop clock, so hit had not yet changed where the bench reads it. With both changes
  merged the bench reads every decision at slow correctly (see the README's results).
- The first wake bench ran 230 cycles and took 1240 to 1500 CPU-s a corner. Its segments are
  now sized from the settling above plus the six-cycle tail that judges it, and it runs as two
  decks: wake_pd (pd, then 50 fine cycles) and wake_range (16 cycles to leave the operating
  point, 62 coarse and 32 fine). A first cut of wake_range judged its first 10 cycles from the
  operating point and failed at every corner, because the DAC current drifts by about 2 % as
  it leaves the operating point. Those cycles are now a warm-up that is not judged.

Threshold after a pixel reset step at cold fast corners
--------------------------------------------------------

The threshold bench alternates the pixel reset level between -20 and +20 mV from cycle to
cycle. ``make crossings`` at commit 7bb6d45 read the fine threshold at mid code as 1.20 mV
(-20 mV), 1.73 mV (0) and 2.30 mV (+20 mV) at ff 1.32 V -20 C, and 1.39 to 2.02 mV at ff 1.08 V
-20 C, against 1.5 to 2.5 mV. The CI corners spread by 0.3 to 0.44 mV over the three levels
(CI run of commit 2229a81). Halving CA to 23 fF had moved the cold figure by 0.03 mV only.

Probe runs at ff 1.32 V -20 C, from a copy of the crossing deck with its extracted core:

- Holding each reset level for seven cycles instead of alternating gave 1.14 and 2.33 mV, so
  the error is not a memory of the previous cycle (the earlier reading of this note was wrong).
- At the search's own code (zero threshold) the trip point moved by -0.55 and +0.61 mV, and at
  the found code plus 32 by the same amount, so about 3 % of the pixel's reset offset passed
  the offset storage at every code.
- With no signal, A1's differential output moved by +2.42 mV between the end of calibrate and
  the latch at -20 mV (3.2 % of its 74.6 mV), while its common mode fell by 10.7 mV. The A1
  load current was higher in amplify than in calibrate, so its differential output for the
  same offset was smaller.
- vbn rose by 3.3 mV during amplify and fell by as much during calibrate, following the
  sources' gate line, which moved by 8 mV and was fed from vbp. vbp jumped by -24 mV when s
  fell and by +35 mV when it rose. Driving the core's vbn from an ideal source cut A1's step to
  -0.37 mV. Isolating the latch's tail from vbp did not help (2.60 mV).
- Cause: in the drawn core vbp ran as a Metal3 track of the global channel beside the s
  drive, 28.7 fF along the core's full width, and a second 28.8 fF to vcmb, although no
  device in the core uses vbp. Deleting those two capacitors from the extracted netlist cut
  the vbn step to 0.06 mV and A1's step to 0.075 mV.

Fix: vbp leaves the core (the input stage and core lose the port), and the global channel runs
the drives s, sb, e and eb lowest with vdda between them and the bias lines. With that layout
alone the cold fast threshold read 1.73 to 1.83 mV over the three reset levels (``signoff sim
signoff/crossings/crossings.toml threshold --corner ff_cold``). With the longer loads below as
well, ``make crossings`` of commit a02f4ea read 1.70 to 1.77 mV at ff 1.32 V -20 C, 1.73 to
1.80 mV at ff 1.08 V -20 C and 2.27 to 2.42 mV at ss 1.08 V 85 C, and a largest shift with
the reset level of 0.09 mV (at ss 85 C). A new project row, threshold_reset_shift, holds that
shift to 0.15 mV at every CI corner.

The same ripple had raised every stage's current during amplify, and with it the chain gain:
without it the core's chain_gain read 76.7, 120.5 and 46.5 at tt, slow and fast (signoff run
of core.toml), under the row of 50. The gain stages' loads are now 105 um of rppd (five
21 um segments a side) instead of 95 um, and the chain gain reads 91.4, 140.6 and 56.6.

Run time with the drawn core
----------------------------

The extracted core costs 1.38 times the schematic's CPU time per simulated cycle in the
function bench at tt and 1.49 times in the settling bench at slow, above the 1.2 that the plan
assumed. The first clean-clone ``.ci/run`` with the drawn core took 37 minutes on 8 cores and
170 CPU-minutes. signoff starts the runs in the order of the rows, and the wake bench's rows
come last, so its three runs of about 960 CPU-s each started 12 minutes in and set the end.

- The wake bench is now two decks, power-down (70 cycles) and range changes (110 cycles),
  which run side by side.
- One offset run costs about 60 CPU-s on the extracted core with mismatch (nine or ten
  cycles, because the interpolated estimate misses by the latch's own offset), so the 90 runs
  are about 90 CPU-minutes.

The same run lost slow sample 23 of the offset bench, whose first operating point failed
("Transient op failed, timestep too small"), which voided residual_offset. With
``rshunt=1e11`` instead of ``1e12`` (10 pA/V on every node, against about 7 nA in the quarter
cell) the sample converged and gave 0.117 mV in four cycles, as default gmin stepping also
did. The configuration now sets ``rshunt=1e11``.

Late hit in the calibration logic
---------------------------------

At 20 MS/s hit is valid 5 ns after the strobe at 44 ns, so the SDC gives it an input delay of
49 ns against the 50 ns phi_cal clock. The first version of ``rtl/sinzero_cal.sv`` registered
its outputs and took each step's decision from hit in the same cycle. After the stock flow the
worst setup slack at the slow corner was -1.02 ns, on a path of eight cells from hit to
cal_saturated. The repair in the flow did not shorten it.

- Cause: synthesis does not see the late input, so it merged hit deep into the next-state
  logic.
- Fix: hit (and thr) now go straight into flip-flops, and code and cal_saturated are decoded
  from registers, with the pending bit of the last step resolved from the stored hit. The edge
  at which each output changes is the same. The slow corner's setup slack is then 0.46 ns on
  hit's own flip-flop, and the outputs settle long before phi_amp.

Model parameters from block runs
--------------------------------

The model bench and the calibration bench each take the model's parameters from their own
short runs at the corner (``benches/model_runs.tcl``), so no figure is carried between benches
or committed.

- The chain deck holds the clocks in amplify and reads A1's balance at 13 DAC points by
  operating points, which give the fine and coarse LSB, the zero at code 16, the error of the
  points read and the cal shift. The same deck gives the stage gains at 1 MHz and, from a
  two-cycle transient at code 16, the step that each reset switch leaves on its floating node.
- The latch deck drives the buffer's inputs around vcmb and reads the decision delay at +-1.7
  and +-6.9 mV at the latch (regeneration time constant and offset) and at the latch input of a
  1.5 mV signal (the model's reference delay), together with the flip-flop clock's delay.
- The wake deck holds bias and DAC alone and times the DAC current into 1 % after pd falls and
  after each range change. Each time is turned into the time constant of an exponential that
  reaches 1 % at the same moment.
- The noise deck is the noise bench's own estimate.

Two slips were met while writing them. ngspice's ``vector(n)`` holds 0 to n-1, not zeros, so
the range and cal flags of the DAC points were wrong until they were made ``0*vector(n)``. And
the latch's sign was first taken from hit, but at fast a 1.7 mV latch input decides 2.0 ns after
the strobe, after the flip-flop clock, so hit read no hit. The sign is now read from q and qb
just after the decision, which is what the fit needs.

The model and the extracted transistors then agree on the trip point at mid code within 14 to
34 uV at the three CI corners (model bench), against 150 uV allowed. The model's chain gain at
fast was 40.5 then, against about 100 in the plan's offset budget, the same shortfall as the
core's row (51 at fast). With the core's vbp track removed and the longer gain-stage loads it
reads 49.6 (CI run of commit f08e089), and the core's row 56.6.

Calibration length
------------------

The calibration logic waits after reset, after pd falls and after every range change, then
searches for 384 cycles (six steps of 64 decisions), and leaving reset takes one more edge. With
the 64-cycle wait that the first wake rows allowed (30 to 50 cycles measured at 20 MS/s),
calibration.cycles was 449 at every corner, against 400. The row needs a wait of at most 15
cycles, so the bias and the DAC had to settle within 750 ns instead of 1.1 to 2.5 us.

- Cause: the DAC's gate line idac carried 258 long units (w 0.5 um, l 5 um) fed by 0.5 uA from
  the gm replica, a time constant of 300 to 500 ns, and a range change moves it by about 55 mV.
  After pd the replicas, the level shifts (0.25 uA into 200 fF) and vbn (1 uA into 1 pF) all
  restarted from their rails, so vcm and vcmb took 1.6 us to come within 1 mV at slow.
- A trial with six times the replica current and diode units alone gave 0.9 to 1.3 us for a
  range change in a block run of bias and DAC, because the diode's own units then dominate the
  gate capacitance.
- Fix: DAC units of w 0.3 um and l 3 um (the same W/L, 2.8 times less gate area), a diode of 414
  units and six times the replica current, and in the bias block three to four times the
  current in vbn, the replicas, the level shifts and the reset-level followers, with the
  reference diode left on in power-down and each branch cut by a switch in its drain. A 50 kohm
  and 0.5 pF filter keeps the latch's kick off the sources' gate line. The wake benches then read
  6 to 10 cycles at the three CI corners, the logic waits 15 and calibration.cycles is 400.
- Cost: the supply current at tt rises from 110.0 to 135 uA. In the clean-clone CI run of
  commit 2229a81 the fine threshold at fast moves from 1.70 to 1.64 mV at its lowest, the
  DAC's worst code error reads 0.23 LSB, and the noise estimate at fast 196 uV instead of
  202 uV (216 uV at ff 1.08 V 85 C). The residual offset sigma fell to 0.097, 0.064 and
  0.155 mV, from 0.128, 0.096 and 0.199 mV, and the cause was not looked into.

Solver control per bench
------------------------

The configuration sets trtol=1 for the offset bench's sake (see Solver aids). The wake and
function benches set ngspice's default of 7 in their own decks: at tt, slow and fast they gave
the same cycle counts, decisions and levels in half the CPU time (wake_pd and wake_range 944
CPU-s at slow and fast against about 2000 s). The threshold bench stopped at tt with 'timestep
too small' at the default, and the hit_timing margins moved by 20 ps, so those and the other
benches keep trtol=1. The default is not safe everywhere either: in the crossing run of commit
7bb6d45 the function bench at ff 1.32 V -20 C and wake_range at tt with bcs passives stopped
with 'timestep too small'. In the crossing run of commit a02f4ea, after the core lost its vbp
track, both ran to the end with the same trtol and met their rows. The cause of the earlier
stops was not looked into, so a stop at some other corner remains possible; signoff fails a
run that stops, so it cannot pass unseen. That was wrong, as the next section shows: a bench
could print figures for cases that it never simulated.

The offset bench's search was also changed. Its interpolated estimate misses the trip point by
the latch's own offset and kickback, 20 to 400 uV (about 150 uV at fast), so the checks 10 uV
either side of it confirmed only 6 of 90 runs in the last CI run, and most runs took nine
cycles. The bench now tries the estimate and then a point 80 uV beyond it on the side that the
first decision found, and bisects what is left. Replayed on the 90 recorded trip points this
takes 6.9 cycles on average instead of 8.5. Six samples at slow and six at fast then took 38 CPU-s
a run against about 57 s, and their trip points moved by 10 uV or less but for one of 19 uV,
within the two searches' 20 uV resolution.

Calibration error and noise
---------------------------

In the clean-clone CI run of commit f08e089 the calibration bench read 1.0006 LSB at tt, 0.50 at
slow and 0.98 at fast, against 1 LSB (0.86, 0.50 and 0.66 in the run of commit 2229a81). At tt
the run at -0.5 mV (seed 1010) ended on code 11 where code 12 was right: its residual offset
lay on code 12's threshold, so the search's cal-shifted thresholds sat 0.5 LSB either side, and
one majority of 64 decisions went the wrong way. With 164 uV of noise (1.3 fine LSB) each
decision at 0.5 LSB from its threshold is wrong with a chance of 0.35, and a majority of 64 then
with about 1 %.

- Analysis on the model: the bench's compiled model and the parameter files of that CI run,
  with seeds 200000 onwards instead of the bench's 1000 to 1030, 200 repeats of the bench's 31
  offsets at each corner. A single calibration lands over 1 LSB off in 0.16 % of runs at tt,
  none at slow and 0.65 % at fast; the worst of 31 passes 1 LSB in 5 % of the repeats at tt,
  none at slow and 17.5 % at fast. With the fast parameters and the noise overridden, that
  share is 0 at 120 uV, 0.5 % at 140 uV, 3.5 % at 160 uV and 7.5 % at 170 uV. The bench's
  fixed seeds are kept, so the row reads as the run made it.
- The noise is A1's and the 2 kohm source's, held on C1 over the calibrate bandwidth that the
  8 ns settling row allows and added again in amplify (at fast 109 uV in amplify, 142 uV on C1,
  70 uV on C2 in the same run). Narrower bandwidth is ruled out by a1_time_constant (6.8 to
  7.0 ns at the CI corners, 7.6 ns at ss 85 C), and the timing and the 64 decisions a step are
  the specification's.

Three attempts, each ``signoff sim`` of the noise bench at fast with the core from its
schematic (a copy of sinzero.toml without the core's layout key, in a scratch worktree of commit
f08e089), against 213.7 uV for the unchanged schematic:

1. C2 of 100 fF (two 5.66 um units) instead of 50 fF, CF kept: 207.4 uV (C2 term 64.6 to
   49.7 uV). Settling was not run.
2. A1 at 1.4 times its current (tail 35 units, bleeds of five units on 22.8 um of rppd, gm
   replica tail of 17 units, so the bleeds and replica keep their densities): 191.0 uV.
3. Both, with A1 at twice its current (tail 50 units, bleeds of seven units on 16.3 um, replica
   24 units): 187.5 uV, and 161 uA of supply at tt against 170 uA (supply bench, same copy).

The extracted core reads about 9 % below the schematic at fast (194 against 214 uV), so the best
attempt would give about 170 uV, where the model still fails the worst of 31 in 7.5 % of
repeats. Reaching 140 uV would need A1's noise power roughly halved again, which the supply
limit leaves no room for. None of the attempts was kept. The row was met instead by changing the
search, which the next section describes.

Transients that stopped early, and the bench clock ramps
--------------------------------------------------------

At ss, 1.32 V, -20 C with wcs passives, a corner inside the specification's ranges, the
function, wake_pd and wake_range benches stopped with 'timestep too small' (function at
98.3 ns in five of its eight cases, wake_pd at 99.3 ns and wake_range at 99.45 ns, with the
failing nodes reported on phi_amp, phi_cal and the calibrate driver's internal node). The
function bench still printed 8 decisions and 0 errors, because its control code ran on what
each stopped transient had left and a failed measure keeps its old value.

- Check: ``benches/transient_reached.inc`` is included after every ``tran`` and ``resume`` of
  every bench, the model's block runs and the noise bench's plate transient included. It
  fails the run with the case's name and the time reached when the last time point lies before
  the transient's end. A run that fails at its operating point leaves an empty plot, and a plot
  that did not grow since the last check is the previous iteration's, so neither passes as a
  finished one. Stand-in cases stop a run mid-cycle, at its operating point and in a resumed
  cycle on a behavioural element with no solution, and one case where that element is armed
  after the run's end must pass.
- Cause of the stops: every stop fell 0.3 ns into a 1 ns ramp of a bench clock source,
  mostly the latch source's fall (at 20 MS/s the latch source falls as the calibrate source
  rises). Moving the latch fall by 0.5 ns moved the stop by 0.5 ns, and a latch driver
  replaced by a direct connection removed it. In a run that passed, the latch driver's internal
  node switched halfway up the source ramp, far from either breakpoint, so the solver could
  grow its step across the driver's whole switching. With 12 slightly changed input levels at
  that corner, 4 stopped with 1 ns ramps and none with 100 ps edges. trtol 1, reltol 1e-4,
  trapezoidal integration and a 0.2 ns maximum step each passed too, but they only change the
  step history.
- Fix: the fixture's clock sources have 100 ps edges, near the drivers' own, so each sg13g2_buf_4
  switches between its source's two breakpoints. The discriminator still sees the drivers' own
  edges. Each edge starts at the same time as before, so the 50 % points come 0.45 ns earlier,
  and the function bench now reads hit 4.9 ns after the strobe and 1.4 ns after the next one.
- The function and wake decks keep trtol 7. At slow with the new edges trtol 1 took 89 s for
  function, 261 s for wake_pd and 431 s for wake_range (fast), and trtol 7 about half of that
  with the same decisions and cycle counts.

With the new fixture (commit 06e5573, ``signoff sim`` with no mismatch samples) the three
benches ran to the end at every CI corner and at ss, 1.32 V, -20 C, where function read 0
errors, wake_pd 8 cycles and wake_range 6 and 2 cycles, the same as the review's trtol 1 runs.
They also met every row at the six other crossing corners (wake 5 to 9 cycles, range 6 to 8 and
2 to 3 cycles, no wrong decision).

Start-up search rounded on pooled decisions
-------------------------------------------

The noise could not be cut far enough, so the search itself was changed. The old search took
six steps from code 32 with cal high throughout, and its last step's single majority of 64 set
the final LSB.

- Five steps now cover codes 0 to 31, because offsets of +-1.5 mV need codes 4 to 28 and the
  old first step at code 32 only confirmed that the offset lay below +2 mV.
- The found code F was read by the last step that kept its bit and F+1 by the last step that
  dropped it. A sixth step reads F+1 with cal high, half an LSB lower, and the logic rounds to
  F+1 when the three reads hold 96 or more hits of 192, else to F.
- A search that ends at 0 or 31 has read only one end of its bracket. It skips the rounding
  step, sets cal_saturated with cal_done and ends at edge 336. Every other search ends at edge
  400. The final code is at most 62, so the old overflow rule is gone.

In the clean-clone CI run of commit 0e201e3 the calibration bench read 0.60, 0.54 and 0.53 LSB
at tt, slow and fast (model, parameters from the bench's own block runs). ``make
calibration-stats`` on that run's parameter files repeated its 31 offsets on 200 fresh seed
sets a corner. No seed set passed 1 LSB at the corners' own noise (163.7, 150.8 and 194.3 uV),
and at the 250 uV limit 1.5 % did at tt, 0.5 % at slow and 2.5 % at fast. An earlier run of the same statistics on the parameters of commit 31646f5 gave the same shares,
with every miss between 1.007 and 1.057 LSB.

One traced miss (fast, seed set 36, +1.4 mV) shows how the error can still pass 1 LSB. Its
crossing lay 0.02 LSB below code 28, so code 28's step was a coin toss and kept its bit with 36
hits. The bracket became 28 and 29, and the pooled count came out at 97 against an expected 77,
so the search rounded to 29. A miss therefore needs only a coin-toss step near the crossing
and one pooled count about three sigma off, not a majority that fails a whole LSB from its
threshold.

Three slips were met while building it:

- cal_done rose three times in the Icarus reset test. An ``always_comb`` block first set
  defaults and then overrode them, and Icarus turned that into zero-time pulses that a
  ``@(posedge cal_done)`` counted. cal, cal_done and cal_saturated are now continuous
  assignments and code is one if-chain.
- The logic bench's own reference counted a saturated calibration at edge 336 and again at edge
  400. It now counts exactly one end for each calibration.
- The Verilator build with ``-Wall`` that compares the simulators stopped on a counter in an
  ``always`` block of the calibration testbench. The count moved into the testbench's initial
  loop.

Noise bench operating point
---------------------------

The noise bench held its floating plates with 100 Mohm resistors to vcm and vcmb. Its
operating point at fast converged only through ngspice's fallback to a transient operating
point, and the plates then sat 57 to 137 mV above their amplify levels, with the gain-stage
tails 47 to 113 mV high.

- Cause: the fallback's ramp ends long before nodes with a time constant of 1 us or more
  settle, so the plates stayed where the ramp left them. In a true DC solution the resistors
  keep each plate within about 5 mV of its reset level. The old comment said that the
  resistors keep the level of the last reset, which was wrong on both counts.
- Fix: each plate is tied by a 1 MH inductor to a source that follows its reset level in
  calibrate and sits at the plate's own amplify level, taken from a one-cycle transient, in
  amplify. The inductor is noiseless and 6 Tohm at 1 MHz, so neither the noise nor the divider
  from stage output to plate changes. Every operating point then converges by source stepping
  with no transient fallback, the plates sit within 0.5 uV of their transient levels, and the
  bench fails when any plate, vcm or vcmb lies more than 1 mV from it.
- A first hold of vcm plus a shift gave a false operating point at fast with vcm at -0.74 V,
  because the plate pulled vcm down through its own reset switch. The amplify hold is now the
  plate's own level and does not depend on vcm, and the bench compares vcm and vcmb as well.
- The noise summary's vectors were lost once the hold's transient and operating point had run,
  because ``noise_sum.inc`` expects to start on the constants plot, so the bench stopped on a
  missing vector. The hold's control code now returns to that plot (``setplot const``) before
  the summary runs.
- The noise at the latch did not change. Only the gain that refers it to the input did,
  because that gain had come from the fallback's operating point. At fast the estimate moved
  from 194.34 to 191.72 uV, at ff 1.08 V 85 C from 211.11 to 210.82 uV, and at tt and slow by
  0.1 uV or less (``signoff sim`` of the noise bench at commits f7b0350 and e34c71c).
- The model's own noise run was moved to the same hold (commit a50cfa5) and read 191.7 uV at
  fast, as the bench does. In the clean-clone CI run of commit 1f65a1c the planted DAC fault
  fine_diode_units then went uncaught: at slow the held operating point failed source stepping
  and the transient fallback, the AC analysis after it failed, and the model bench stopped
  instead of printing a fine LSB out of its range. The model's noise run went back to the
  resistor hold, which reads 194.3 uV at fast, and the held operating point's convergence is
  not yet robust to a changed circuit. The noise bench itself converged at every corner run.

Results table rounded a failed figure onto its limit
----------------------------------------------------

The datasheet's results table printed calibration_error's 1.0006 LSB as "1" against "at most
1", so a failed row read as met.

- Cause: every figure was printed to three significant digits.
- Fix: ``scripts/results.tcl`` adds digits until the rounding is under a tenth of the figure's
  distance from each limit, and marks every figure that is not met. A test case covers
  1.0006 and 0.99996 against 1, a range that crosses its limit, both orders of the values and a
  garbled value.

Equalizer released after amplify had started
--------------------------------------------

The equalizers opened 1.1 to 2.0 ns after the small reset gates, and at 20 MS/s eb crossed
90 % 2.4 to 2.7 ns after phi_amp rose at slow and ss 1.08 V 85 C. The hit_timing bench now
reads both halves against the start of phi_amp's rise, and with the old clocks block it gave
-0.90, -2.24 and -0.19 ns at tt, slow and fast (``signoff sim`` of hit_timing, extracted core).

- Cause: three long-channel delay cells and a short one put 1.4 to 3.0 ns between the small
  gates and the equalizer at slow, and eb came from a NOR2 whose series pull-up lagged e by
  0.4 to 0.7 ns.
- Fix: one dlygate4sd3 and one dlygate4sd1, a NAND2 of the delayed and undelayed calibrate
  signals, and an inv_8 on each of e and eb, so eb rises through one wide PMOS. A second NOR2
  feeds the equalizer path alone, which halves the load on the node that drives s. The margin
  is now 1.07, 0.65 and 1.28 ns at tt, slow and fast and 0.57 ns at ss 1.08 V 85 C, and the
  equalizer opens 0.31 to 0.82 ns after the small gates over the corners and crossings run.
- A first cut drove sb and e straight from the NOR2 and NAND2. sb then crossed mid-rail
  1.26 ns after s at slow, and e stayed on 0.63 ns into amplify. Every switch drive now comes
  from an inverter.
- With e one stage behind eb the margin was 0.43 to 0.59 ns at slow, limited by e. Both now
  come from inv_8 stages of equal depth.
- With a single dlygate4sd3 the equalizer opened 0.28 ns after the small gates at fast, before
  their charge had been shared, and the offset sigma rose to 0.196 mV at fast (5 samples,
  against 0.113 mV before). The added dlygate4sd1 brought it back to 0.092 mV.

Power-down current
------------------

With pd high the column drew 41.5 uA at tt and 20 MS/s, 35.9 uA of it from vddd, because the
clocks block kept switching with the phase clocks (``wake_pd`` bench).

- Fix: pd enters at the front of the clocks block. The calibrate NOR2s take pd, so every
  switch drive holds the calibrate state, the DAC split's OR2 became an o21ai gated by ffrstb,
  and the flip-flop clock's delay chain starts from the strobe, which pd already holds low.
  The column now draws 5.6, 5.5 and 6.7 uA at tt, slow and fast while pd is high, almost all
  of it the reference pin's 5 uA.
- The flip-flop clock now starts from the strobe rather than phi_latch, one gate later. The
  decide margin at ff 1.32 V -20 C rose from 0.56 to 0.63 ns and the reset margin at ss
  1.08 V 85 C fell from 1.75 to 1.58 ns.
- The DAC fault's patch (tests/faults/swapped_dac_bits.patch) named the old OR2 in its context
  and no longer applied. It was remade against the new DAC split before any fault run.

A1's gain and time constant over the supply
-------------------------------------------

At ss and -20 C A1's gain went from 3.22 to 3.67 and its calibrate time constant from 7.01 to
8.49 ns between 1.08 and 1.32 V, and at ss 1.32 V 85 C the time constant read 8.64 ns and the
threshold's reset shift 0.219 mV (settling and threshold benches, extracted core).

- Cause: the bleed reference's sink XM8 had its drain on bleedgate, which sits a diode drop
  below vdda. Its current rose 13 % from 1.08 to 1.32 V at ss -20 C, the bleeds copied it three
  times over, and the diode loads lost 15 % of their current. The tail and the DAC current
  were flat within 1.4 %.
- Fix: XM8 became a copy of the tail, with its drain held at the tail's level by two small
  devices gated by inp and inn (XM10, XM11) whose drains share bleedgate, so the input signal
  cancels there. The bleeds now take about half of the pair current at every supply. At ss
  -20 C the gain reads 2.96, 3.01 and 3.07 at 1.08, 1.20 and 1.32 V and the time constant
  6.33, 6.58 and 6.74 ns.
- Two variants were dropped. A cascode gated by vcm ran the copy 2 to 4 % above a tail unit at
  ss and 7 % below it at ff. A tail copy that kept the old split (a 70 or 65 kohm reference)
  still gave 8.05 ns, or 7.76 ns with a reset shift of 0.156 mV, at ss 1.32 V 85 C, because the
  pair's output conductance also raises the gain with the supply.
- The cost is gain and noise. A1 gains 2.66 to 3.07 instead of 2.84 to 3.67, the noise estimate
  rose from 191.7 to 206.1 uV at fast and from 210.8 to 218.8 uV at ff 1.08 V 85 C, and the
  core's chain gain at fast fell from 56.6 to 51.3 against its row of 50.
- On that branch, before the clocks change was merged, the noise bench stopped once with
  'timestep too small' on vbn at tt with bcs passives at exactly 1.08 V, a point that no row
  sets. It ran at 1.079 and 1.081 V and with the plate hold's inductors removed. With the
  merged design the same point ran and read 193.4 uV. The plate hold is a solver risk at such
  points, and ``make crossings`` runs the noise bench at every extreme and at 1.08 V.

Overload memory at 20 MS/s
--------------------------

The overload benches now run the same-sign pairs as well (3.5 mV after +20 mV, 0.5 mV after
-20 mV), and print each pair's memory referred to the input: the shift of corep - coren as
phi_latch rises, against a run with 0 mV in the first cycle, over the gain between two such
runs. At 10 MS/s the memory is 0.01 to 0.06 mV at every corner run. At 20 MS/s it read 0.67,
0.72 and 0.53 mV at tt, slow and fast, 0.99 mV at ss 1.08 V 85 C and 1.35 mV at ss 1.32 V
85 C, where 3.5 mV after +20 mV was decided wrong (``signoff sim`` of overload20, extracted
core, after the A1 change above).

- Cause: after the overload the 22 ns calibrate left part of the swing on every pair. Read
  from each pair's stored voltage at the end of calibrate at ss 1.32 V 85 C, C1 held 0.58 mV
  of it, C2 0.49, C3 0.21 and C4 0.10 mV, referred to the input. The gain stages' outputs
  swing by up to 0.19 V in an overload, and their loads take 6 to 7 ns to settle it onto the
  pairs.
- Fix: a PMOS of 4/0.3 um across each gain stage's outputs, driven by a new drive rb from the
  clocks block, shorts them for the first 1.5 to 2.5 ns of calibrate, while the stage inputs
  are already held at vcm. A2's swing then falls from 187 mV to 0.13 mV within the pulse, and
  the memory reads 0.26, 0.18 and 0.27 mV at tt, slow and fast, 0.37 mV at ss 1.08 V 85 C
  and 0.52 mV at ss 1.32 V 85 C, nearly all of it C1's. This is an addition to the plan's
  reset switch. rb stays high while pd is high.
- Four other mends were tried at ss 1.32 V 85 C and dropped. A smaller CA (30 fF) or CF
  (12 fF, or none) left 1.18, 1.04 and 0.84 mV and raised the noise at ff 1.08 V 85 C to 222
  to 228 uV. Gain stages with two thirds of the load and 1.5 times the current left 0.63 mV
  but the core's chain gain at fast fell to 44.4 against its row of 50. A2 alone at half its
  load and twice its current left 0.84 mV, with more gate load on the floating node.
- The cost: the core's chain gain at fast is 50.25 against 50, the supply current at tt rose
  by about 4.3 uA (the pulse chain and the rb line), and the 20 MS/s gain to the core output
  at ss 1.32 V 85 C fell from 61.7 to 56.7.
- The PMOS first sat in the tail-and-loads row, where Magic routed its drain to the channel
  below and broke the stage outputs' channel, and then at the pair's right end, where a
  substrate tap after a well device shorted vdda to vss. At the pair's front the floating
  stubs grew and the chain gain at fast fell to 49.90. It now sits at the far end of each
  coupling row.
- The 20 MS/s stretch row with the reset level alternating by +-20 mV is still missed at ss
  85 C (2 wrong decisions of 8 at 1.08 and at 1.32 V), because C1 keeps part of the 40 mV
  reset step after 22 ns. Its worst shift fell from 1.98 to 1.68 mV with the output reset.

CI time
-------

The new rows cost about 420 CPU-seconds over the three CI corners, most of it in the overload
benches' four more transients each and the reset-step transient of ten 20 MS/s cycles. The
DAC's 130 operating points are now read by two benches that run side by side (fine codes with
cal, and coarse codes with the fine ends that the range ratio needs), so the planted DAC fault
reruns 66 points instead of 130 at each corner. In a faults-only run each fault ran its
corners one after another, and the DAC fault took 309 s there.

The clean-clone CI run of commit 528cd78 took 1642 s (rows 1210 s, faults 359 s), and that of
ec7175e, the same design with documents only, 1803 s (rows 1335 s, faults 391 s), 3 s over the
30-minute budget. The spread between two runs of one design is larger than the margin, so the
CI time stands in signoff/pending until the overload benches' runs are trimmed.

Noise bench's gains from a fallback operating point
---------------------------------------------------

In the clean-clone CI run of commit ccfa082 signoff noted that an operating point of the noise
bench converged only by ngspice's transient fallback. At slow the held operating point
converged by source stepping, but the AC analysis that follows it, which gives the gain to the
latch and the dividers, failed source stepping from that state and took the fallback. The gain
to the latch read 99.3 there against 115.5 from a fresh operating point, so the estimate at
slow was 166.2 uV instead of 158.0 uV. The other corners read the same to 0.01 uV.

- Cause: the AC analysis was the one analysis of the summary that did not read the circuit
  again first, although its comment said that every one did.
- Fix: the circuit is read again (reset) before the AC analysis as well. The noise bench then
  ran with no fallback at tt, slow and fast.
- The model's own noise run still holds its plates with resistors, and its operating points
  take the transient fallback at tt and fast (its noise.log in the same run). That is the hold
  that the model keeps since the planted DAC fault's run (see "Noise bench operating point").

Settling figure after the output reset
--------------------------------------

In the clean-clone CI run of commit 528cd78 calibrate_settling read 1.79 % at fast against 2 %,
where it had read 0.32 % before the output reset. The worst pair is C2, whose stored voltage
moved from 1.56 mV at the bench's start reading to 27 uV of error 40 ns into calibrate, which
is 2.8 uV at the input.

- Cause: the bench takes the start of the step 1 ns into calibrate, and by then the gain
  stages' output reset has already removed most of the overload's swing from C2 to C4, so the
  percentage divides a small error by a small start. The error itself fell, at the input, from
  47.7 to 15.4 uV on C2 at ss 1.32 V 85 C.
- The row is met at every CI corner. The bench was not changed, and the row keeps its
  definition from the review (finding R5).

Rows missed at the extremes
---------------------------

``make crossings`` at commit 528cd78 ran every bench with a row at the six extremes outside CI
for the first time, the model and calibration benches included. Five rows missed there, and
none at tt, slow or fast. They stand in signoff/pending and are not mended yet.

- calibrate_settling read 3.01 % at ff 1.32 V -20 C, on C2. This is the reading described in
  "Settling figure after the output reset": 23 uV of error against a start of 0.79 mV that
  the output reset has already cut.
- The model's fine LSB read 0.109 to 0.144 mV against 0.11 to 0.14 mV, and its coarse LSB
  0.426 to 0.580 mV against 0.44 to 0.56 mV, high at ss 85 C and low at ff -20 C. The rows
  were set around the CI corners. The fine threshold at mid code stayed inside 1.5 to 2.5 mV
  at every extreme.
- The model's chain gain read 32.6 at ff 1.08 V 85 C against 40, with A1 at a gain of 2.66.
- The 20 MS/s reset-step stretch row read 2 wrong decisions of 8 at ss 85 C at both supplies.

