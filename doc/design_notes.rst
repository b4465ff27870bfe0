Design notes
============

Failures met while building the first cut, each with its cause and fix. Figures name the run
that made them. Every figure here is from the schematic (no layout exists yet).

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

Operating point of the whole discriminator
------------------------------------------

Every bench starts from an operating point. On the whole discriminator ngspice's direct
Newton, dynamic gmin stepping and true gmin stepping all failed, and source stepping then
converged, which took 1844 iterations and 2.7 s at tt.

- Cause: the latch and the flip-flop are bistable, and in the amplify state the coupled
  nodes are held only by off switches.
- Fix: ``gminsteps=0`` in the configuration's SPICE options, so ngspice goes straight to
  source stepping (389 iterations, 0.5 s).

Offset run time
---------------

One offset run (one sample, one corner) bisects to 10 uV in 9 steps after two bracket
steps, plus one repeat of the first step, so it runs 12 single-cycle transients. At tt it took
33 CPU-seconds with ngspice's default reltol, against 59 s with reltol=1e-4
(``signoff sim signoff/sinzero.toml offset --corner tt --samples 0``). Both gave the same
residual (-0.0742 mV at nominal matching). The repeated first step differed by 0.4 uV
referred to the input at the default reltol and by 0.009 uV at 1e-4, which is the solver's
tolerance, not a change of circuit, so the row offset_same_circuit allows 5 uV (half the
bisection's resolution).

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
