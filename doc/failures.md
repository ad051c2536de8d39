# Design failures

Each entry gives what failed, why, and what was changed. The runs named are scratch decks of the
core and input buffer driven by two 50 ohm sine sources, with ideal 100 uA bias currents and 50 fF on
each drain phase, unless a bench of the project is named.

## Travelling-wave core

**Coupling ratio of the paper does not hold the state.** With r = 0.75, Rc = 1 kohm and T1 to T4 at
8 um, the core did not divide at tt. While one pair carries the tail current, the other pair's drains
keep the state only if that pair's own feedback through the ring has a gain above one, and
(1 - r) gm Rc was below one with the transconductance that 0.5 mA gives an lvt device. The bipolar
pairs of the paper have several times that transconductance. The load was raised to 2 kohm with a
2 kohm ring, T1 to T4 to 32 um, and r was lowered.

**r = 0.5 stalls at ff_hot at low frequency.** With r = 0.5 the core divided at every corner at
2.0 and 2.5 GHz, but at ff_hot at 1.0 and 1.5 GHz the drain phases sat at their symmetric point with
no wave (summed phase swing 0 V). The clock edges are slowest at the lowest frequency, and a switching
time beyond the critical switching time lets the wave lose its position, as the paper describes.
Lowering r lengthens the critical switching time. r = 0.40 divided everywhere at 200 mVppd but failed
at ff_hot at 1.0 and 1.5 GHz with 100 mVppd, and r = 0.30 failed at ss_hot at 2.5 GHz with 100 mVppd
because the step became too slow. r = 0.35 divided at all five corners from 1.0 to 2.5 GHz at both
100 and 200 mVppd and was kept.

**Fault aim.** The planted exchange of Rbl and Ra gives r = 0.65, which stalls the core at tt at
1.0 and 2.0 GHz in the same scratch deck.

## Input buffer

**Coupling time constant too long.** The first cut biased the gates through 10 kohm from a 10 kohm tap
pair with 0.4 pF coupling capacitors, which is 3.9 ns differential and near 8 ns common mode against
the 2 ns limit of the plan. The coupling capacitors were cut to 0.2 pF, the gate resistors to 3 kohm
and the taps to 5 kohm, which gives 0.7 ns differential and about 1.8 ns common mode at tt. The clock
at the core fell from 0.70 to 0.67 Vppd at tt with a 200 mVppd input.
