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

## Core analysis script

**Critical time bisection did not fall with r.** With slow ramps both pairs conduct long enough for
the ring to ring, and pass and fail alternate above tsc, so a plain bisection jumped. The script now
finds the first failure on a coarse geometric grid and bisects below it.

**A decaying state counted as a step.** The first step test looked only at the lowest drain and the
signs of the pair inputs, and passed with a holding gain below one. A step now also needs T2 to carry
at least 90 % of the tail current present at that instant. Taking 90 % of the full tail failed every
step at ss_hot, where the clock never steers all of it.

**The choice rule picked r = 0.50.** With a tsc margin of 1.3 at ff_cold only and the drain capacitance
free, the script chose r = 0.50 with 120 fF per drain, and r = 0.40 once ff_hot was added. The model
itself gives ff_hot the shortest tsc (355 ps at r = 0.50 against a ts of 500 ps), which matches the
stall seen in the transistor core. The rule now keeps the drain capacitance at its estimate, checks
both fast corners and asks for a margin of 2, which gives r = 0.35.

## Master-slave divider

**Latches oscillated.** With all four clocked devices on one tail per latch and a 4 um cross pair the
two latches formed a ring oscillator near 2.3 GHz. The split clock only ever steers 75 % of a latch's
clocked current, so neither latch held. The cross pair was widened.

**Holding latch flipped at 1 GHz.** In each step one half pair is balanced, and the droop of the 2 ns
coupling tilts it towards the wrong side, so the output ran at fin/2. Separate tails for the half
pairs, a keeper current of a quarter of the clocked current in each cross pair, a 16 um cross pair and
1.6 kohm loads fixed it.

**Mirror ratio.** The first cut drew 1.25 mA because a 10-finger tail copied the 2-finger diode at
5.5 times, not 5. The devices were resized from measured mirror currents.

**Model bins.** ngspice stopped with a negative pclm for nfet_01v8 at L = 0.5 um with 1.5 to 1.75 um
fingers, and for nfet_01v8_lvt W = 4 um nf = 2 at the fast corners. Both were resized.

**Coupling time constant.** The first gate resistor gave 2.76 ns at ss_hot because the replica and
source resistances add to it. It was cut to 4.7 kohm (1.96 ns at ss_hot).

## Converter

**Self-bias drifted within a half period.** With only its own feedback resistor and a 2 ns time
constant, each inverter input drifted towards its own output between edges and fell back to threshold
within the half period at 1 GHz. An equal cross resistor from the other output makes each input rest
at the mean of the two outputs.

**No toggle at ss_cold.** The two thresholds add to about 1.62 V at ss_cold, so 4/8 um inverters drew
50 uA and did not toggle with 0.4 Vppd at 2 GHz. They were widened to 8/16 um.

**Duty at ss_cold.** An lvt NMOS moved the inverter threshold 0.2 V under the output mean and gave a
duty cycle of 82 % at ss_cold, so the converter is regular-Vt. The duty at ss_cold also follows the
output gate's n/p ratio closely (57 % at 1/6 um), which was set to 3/8 um.

**Model bins.** pfet_01v8_hvt with 3 um fingers stops at ff_hot ("u0 is not positive"), so the hvt
devices use 2 um fingers.

**Stability by one injection.** Opening one stage's feedback resistor gave a loop gain of 1.36 at
-180 degrees at DC, because the cross resistor and the output load disturb a single-point voltage
injection. The bench splits the two loops into a common-mode and a differential loop and combines
voltage and current injection.

## Benches

**Mismatch seed after the header.** An `.option seed` placed after the corner header has no effect,
because the header's own seed wins, and a first ten-sample block run gave ten equal copies. The sign-off
tool sets the seed of each sample itself.

**Stability copies coupled.** The voltage and current injection copies of the input buffer first shared
their input resistors and bias block, and the loop gain read about 0 dB from 10 MHz up. Each copy now
has its own sources, bias block and core load, and the gain stays near -22 dB.

**ipd counted the wake-up.** Closing the ipd window at the 50 % point of the pd edge counted the first
tenth of a nanosecond of bias turn-on, 1.2 uA at tt. The window now closes where pd leaves 90 % of vdd.

**Wake bench measures.** The first wake bench compared pd with `0.5*vdd`, which is a parameter and
not a vector in the control block, so the enable measure found nothing. The supply is now passed with
`.csparam`. Its bias settling time took `vecmax` of three scalars and printed 70.8 ns in place of
5.4 ns at tt, so the latest of the three is now picked with plain comparisons.

**Stability bench missed its subcircuits.** The sign-off tool includes a cell file only for the cells a
deck names, and the stability deck names only the inner stage subcircuits, so ngspice stopped on an
unknown subcircuit. The deck now includes the converter and buffer files itself.
