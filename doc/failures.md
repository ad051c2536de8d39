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

**The analysis picks r = 0.30 with the limited clock's swing.** With the clock swings of the two-stage
buffer (0.60 to 0.72 Vppd from 200 mVppd at 1.0 GHz, div bench on the extracted core), the analysis
gives r = 0.35 a tsc of 1.82 ts at ff_hot and picks r = 0.30 for its margin of 2. Its sine clock of
0.60 Vppd never leaves the clocked pair's window at ff_hot, so ts is the whole half period, while the
limited clock at the core crosses zero at about 4.2 V/ns against 2.1 V/ns for a sine of the same
swing (probed in the div bench at tt, 1.0 GHz). On the schematic core r = 0.30 and 0.35 divided
alike at ss_hot (worst periods 4.0041 and 4.0038 at 2.0 GHz, 3.9938 and 3.9960 at 2.5 GHz) and at
ss_cold (4.0029 and 4.0030, 4.0059 and 4.0059), and with r = 0.35 the chain divides at ff_hot,
1.0 GHz from 100 mVppd (4.0042, extracted core, make sensitivity run), so the drawn core keeps
r = 0.35. With Ra drawn 4.01 um long for r = 0.30 the layout script's gate taps no longer met the
resistor pads, and LVS found 10 resistors in place of 12; the script was not changed for it.

**The extracted core does not divide at 2.5 GHz at ss_hot.** The stretch row div_2g5_slow reads
5.9153 at ss_hot from 200 mVppd, and the core bench alone 0.4465 at 2.5 GHz (2.0045 at 2.0 GHz).
The schematic core, which carries no wire loads, divides there (3.9960). The extracted core adds
about 20 fF of wiring to each drain and gate node of the ring and 29 fF to each source node, which
slows the step that the analysis puts at 115 ps at ss_hot with the summing load. Summing capacitors
of 4.4 um (41 fF) in place of 5.4 um did not mend it (1.3405). The row stays missed.

**Fault aim.** The planted exchange of Rbl and Ra gives r = 0.65, which stalls the core at tt at
1.0 and 2.0 GHz in the same scratch deck.

**The exchanged ladder divides at 2.0 GHz behind the limiting buffer.** With the limited clock and
the extracted core, the planted exchange of Rbl and Ra no longer fails function_tt, the row it was
planted against: the fault's run in CI read 4.0029 at tt, 2.0 GHz. The division bench on a patched
copy (signoff sim, 200 mVppd, every corner at 1.0, 1.5 and 2.0 GHz) read 0.93, 1.35 and 4.0029 at
tt, 0.59, 0.87 and 1.16 at ff_hot, 0.67, 0.99 and 1.29 at ff_cold and 1.06 at ss_hot, 1.0 GHz, while
ss_cold divided at all three and ss_hot at 1.5 and 2.0 GHz. The limited clock switches the core fast
enough that r = 0.65 holds the wave at 2.0 GHz. The case against function_tt stays in as a listed
miss in the pending list, and the same patch is planted a second time against div_1g0.
Once the divider's load was cut from the drains, the same patch stopped the chain at tt at 2.0 GHz
again (1.96, division bench, extracted core), so function_tt catches it, the listed miss is gone,
and the second entry was dropped.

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

**The light drain load was a formula.** The analysis put the summing capacitor in series with the
rest of its node on every drain in the steps where the summed phases move together (14 fF). An ac
run of the old divider gives +37 fF on one drain and -66 fF on the other there, since the summing
node drags the drain that moves less. The analysis now measures the divider's load on each drain in
each step with presc_msdiv itself.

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

**Slave fell back when the master switched.** With one clocked pair a latch and equal 12 um track
and hold devices, the slave fell halfway back whenever the master switched, and out gave extra pulses
(div, ff_hot, 1.0 GHz, vid 0.4, ratio 0.79). Each hold device is now twice as wide as its track
device, so both latches hold through the clock crossing.

**Model bin of lvt w = 6 um, nf = 2.** At ff_hot its model bin passes 44 % of the current of nf = 1,
so the latch pairs use 8 um in 4 um fingers.

**Summing capacitors loaded the core's drains.** The 62 fF summing capacitors of the first latch
clock put their whole value on a drain at the steps where its two summed phases move apart, and
pulled 37 to 66 fF on and off the other drains in the remaining steps (ac of the divider alone).
The core ran free at 0.61 GHz at ss_hot, needed 100 mVppd at 2.0 GHz there and did not divide at
2.5 GHz (5.9153, div, 200 mVppd). The phases are now summed by 2.3 um capacitors (14.4 fF at most on a
drain) onto the gates of a small summing pair, which drives the latch clock through the coupling
capacitors.

**A four-gate summing pair took the highest phase, not the sum.** The first summing buffer put i1 to
i4 straight on four 4 um gates on one 0.3 mA tail. The tail current follows the highest gate, and at
the wave's rests i2 and i4 sit at the same level, so the buffer steered only part of its current and
its output drooped from 0.29 to 0.20 V within each half period (latch_clock_end_vppd 0.23 at tt,
2.0 GHz). The phases are now summed linearly on capacitors before the pair.

**Buffer loads of 1.2 kohm left too little latch clock at ff_hot.** The summing pair does not limit
on its 0.17 V input, and with 1.2 kohm loads its gain was 1.4, so the latch clock at the end of a half
period fell to 0.19 Vppd at ff_hot and 1.0 GHz against 0.26 Vppd before. 2.0 kohm loads give 0.29 Vppd.

**Latch clock coupling shorter than 5 ns.** The 36 kohm bias resistors gave the latch clock's
coupling 4.7 ns at ff_hot (ac of the divider alone), below the 5 ns of the plan, although the old
comment gave 5.9 ns. They are now 43 kohm (5.3 to 5.6 ns at the fast corners), and the summing gates
rest on 150 kohm (5.3 to 5.5 ns).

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

**Logic clock too slow.** The first inverter that copies the first stage for the logic's clock,
1 / 2 um, gave 107 ps (rise) and 95 ps (fall) at ss_cold, because the self-biased stage's own edge
dominates. 2 / 4 um gave 81 and 71 ps into the five register clocks of the first logic. With the
logic's second register bank the clock carries nine register clocks, so both the clock inverter and
its twin on the other stage are now 3 / 6 um into 26 fF.

**Last pulse when parking through pdb.** With hold = not (enable and pdb), pd rising 0.2 ns before a
rising edge of out at tt still gave one 0.23 ns pulse after pd (park record, rises_after_pd = 1),
because pdb lags pd by 0.15 ns (0.24 ns at ss_cold) and the weak pull-up added about 0.2 ns. pd now
closes the gate through its own inverter and a 6 um pull-up, and hold rises 0.12 ns (tt) to 0.21 ns
(ss_cold) after pd crosses vdd/2.

## Phase selector

**Source followers do not fit at ss_cold.** lvt followers meant to shift the phases down for the
flip-flops' clocked pairs measured a Vgs of 0.84 V at 20 uA/um with the source at 0.53 V, which
would leave the clocked pair's source near 0 V. The phases are shifted by 0.25 V through a resistor
with a MIM capacitor across it and a 20 uA sink.

**Branch 0 kept 73 % of the tail.** With 8 um steering devices and the poly head of res_high_po_0p69
taken as 1.0 kohm (it is 0.53 kohm), the enable swing was too small, branch 0 lost a quarter of the
tail to the idle selects, and one period read 4.90 (division with mc high, tt, 2.0 GHz). 16 um
steering devices and a 0.5 V enable swing gave 4.974 to 5.024.

**Slow converter input.** At 250 uA into 1.53 kohm the converter took 514 to 541 ps from the
selector's crossing to out at ss_cold, because its self-biased inputs load each side with about
130 fF. The selector now steers 400 uA into 1.3 kohm (447 to 461 ps).

**Glitch at the moves from branch 1 to 2 and 2 to 3.** With branch 0's pass device on a fixed gate
halfway between the select levels, the two selects met at that level during a move, branch 0 took a
third of the tail while phase 0 was low, and selp - seln fell from 0.44 to 0.05 V within its high
half (ss_cold, 2.0 GHz, periods 4.93 to 5.09). The enable gates now return their current through a
shared resistor, so the pass level falls 0.26 V whenever any enable is high and stays low while one
enable hands over to the next.

**Pass level too low.** At 0.55 V under vdd the pass level left the selector's tail 0.25 V at
ss_cold, branch 0 carried 7 % less than the others and ran 30 ps slower (periods 4.939 to 5.063).
At 0.45 V under vdd the periods read 4.979 to 5.022.

**Division by five misses its band by a few picoseconds.** div5_tt allows every period within 4.99
to 5.01 input periods, 5 ps at 2.0 GHz. Each branch reaches out with its own delay, because the idle
steering devices take a few per cent of the tail from whichever branch conducts, so the branches give
0.36 to 0.44 V of swing, and the converter's self-biased inverters turn a smaller swing into a later
edge. The selector's own delays agree within 2 ps at tt, but the converter's differ by up to 5 ps at
tt, 7 ps at ff_hot and 17 ps at ss_cold (division bench with mc high, 2.0 GHz, branch by branch). Three
changes were tried, each at tt, ss_cold and ff_hot:

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| 16 um steering devices, pass 0.45 V under vdd | 4.9929 to 5.0124 | worst 5.0261 (selector deck) | 4.9784 to 5.0135 |
| pass level 0.1 V higher | 4.9457 to 5.0321 | 4.979 to 5.0263 | 4.928 to 5.0711 |
| 32 um steering devices | 4.9935 to 5.0102 | 4.9767 to 5.0254 | 4.9849 to 5.0112 |
| 32 um and the pass level 0.05 V higher | 4.9906 to 5.0172 | 4.9772 to 5.0241 | 4.9797 to 5.0176 |

A higher pass level gives branch 0 its full swing but takes it from branches 2 and 3, and the
periods also move with the transition, not only with the branch.

**Idle steering devices near their threshold.** With the selector's nodes saved (division bench, mc
high, tt, 2.0 GHz), the selected steering device sat in triode with seltail 0.68 V, so the idle
selects had a Vgs of 0.38 to 0.43 V and the pass device 0.52 V, near or above the lvt threshold.
The idle branches carried their own phases into selp and seln, each branch saw a different mix of
the others, and the branches reached out 225.9 to 231.6 ps after their phase edges. The enables also
took about 800 ps to settle through 6.7 kohm, longer than the 500 ps window of a move, and branch 0
took part of the tail in the moves from 1 to 2 and 2 to 3 (selp - seln fell from 0.44 to 0.27 V). The
steering devices now work in saturation, 16 um wide on a level 0.33 V under each enable, and the
enable gates steer 150 uA into 3.6 kohm.

**Pass leakage at ff_hot.** With branch 0 steered by pass from common and common's load equal to an
enable load, the high enable gate lost about 30 of its 150 uA to its own inputs at ff_hot, so pass
stayed 0.09 V above the idle selects. Branch 0 carried about 4 % of the tail while branch 3 was
selected, and branch 3 reached out 8 ps late (periods 4.9807 to 5.0141, division bench, mc high,
ff_hot, 2.0 GHz). A 3.6 kohm enable load and a common load 1.3 times as large gave 4.9929 to 5.0069.

**Branch 0 without an enable gate of its own.** At each branch's own edge its flip-flop lifts the
low output by about 80 mV, the enable gate's input takes part of the gate current, and the select
drops 23 to 30 mV. pass came from common and did not dip, so branch 0 reached out 1.3 to 1.9 ps early
(4.9938 to 5.0056, division bench, mc high, tt, 2.0 GHz). A fourth enable gate with its own steering
device, with pass kept for the fallback patterns alone, gave 4.9960 to 5.0043.

**Fallback device too small.** With a 4 um pass device the four fallback patterns gave 0.75 to 0.79 V
of swing against 0.90 V, because the tail left saturation (phsel_static, tt, 2.0 GHz). 8 um gives
0.87 to 0.88 V.

What is left of the period spread with mc high comes mostly from the master-slave divider, where the
master lags the slave by Tin plus 0.9 to 1.6 ps and the slave the master by Tin less the same at every
corner. That alone alternates the periods by 1 to 1.6 ps. At ss_cold branch 0 also reaches out 1.5 to
1.9 ps early through the converter, although the selector's output is the same for every branch.

## Modulus logic

**The request bank was merged.** The first synthesis kept only 4 flip-flops. keep on the RTL
variable protects the wire, not the register, so Yosys's opt_merge folded the two identical banks.
The script now sets keep on the registers after proc and asserts eight dfrtp_1.

**A second bank of registers for the request lines.** Two banks of dfrtp_1, one holding the pointer
and one driving the request lines, kept each request line on the selector alone, but the logic's 312
devices took 60 % of the load time of each chain step (20 ns at tt, ngspice run with and without the
logic). Four dfrbp_1 now do both jobs: Q drives the request line and Q_N, buffered inside the cell,
feeds the next state. The logic has 224 devices, and a division run at tt took 158 s against 203 s.

**False undriven request.** check -assert reported the request lines as used without a driver,
because the kit's cells had no port directions. The script reads the Liberty file with
read_liberty -lib first.

**An assert that checked nothing.** The assert that no other sequential cell remains, written inside
Tcl braces, reached Yosys as one argument. It was rewritten with %u, and a deliberately wrong version
now fails.

**A state deck of 32 copies ran out of time.** The first netlist test held one copy of the logic for
each of the 32 cases and hit pytest's 900 s limit at 5.9 GB, because every kit device carries its own
model copy. One copy is now loaded per case through parameterised .ic values and reset (36 s).

## Bias and wake-up

**Runts on out while the bias settled.** With out gated by pd alone, the wake record at tt showed out
at 1.24 V 0.23 ns after pd fell, a slow rise to 1.35 V at 4.4 ns and a 0.3 V runt at 5.2 ns before
good edges from 5.9 ns. A counter clocked by out can take such a pulse as an edge. presc_bias now
gives ready a fixed charge after the bias current starts, and the converter holds out low until a
rising edge of its first stage takes ready, so out first rises at that stage's next falling edge with
a whole pulse.

**The first ready timer was too slow.** A 5.8 x 5.8 um timer capacitor put ready at 16.1 ns and the
wake-up at 18.7 ns (wake, tt). 4.5 x 4.5 um gives 12.3 and 14.2 ns.

## Margin targets

**Worst period at 2.0 GHz at the slow corners.** The target is a worst period within 3.995 to 4.005
at every corner from 200 mVppd with the benches' seeded noise. In the CI run of the drawn design the
division bench reads 4.0052 at ss_hot (period jitter 0.97 ps rms) and 4.0027 at ss_cold at 2.0 GHz,
and the power-up bench reads 4.0065 at ss_hot and 4.0055 at ss_cold; the specification's 3.99 to
4.01 holds. The deviation is the worst of 48 periods, about 2.5 times the rms jitter, which the
core's step at the slow corners sets (core bench alone 0.77 ps at ss_hot). Three attempts, each on the extracted
core at 2.0 GHz:

| Attempt | ss_hot | ss_cold | Cost |
|---|---|---|---|
| summing capacitors 4.4 um (41 fF) in place of 5.4 um | 4.0050 | 4.0030 | less latch clock |
| r = 0.30 (schematic core, against 4.0038 and 4.0030 for r = 0.35) | 4.0041 | 4.0029 | fails to draw (Travelling-wave core) |
| core tail 96 um (1.2 mA at tt) | 4.0030 | 4.0050 | tail and T5 27 mV short of vdsat + 50 mV at ss_cold, idd 5.47 mA at ff_hot |
| the same with Rc = 1.7 kohm | 3.9977 | 4.0049 | as above, tail 17 mV short |
| the same with the limiter's shared resistor at 2.2 um | 4.0024 | 4.0049 | idd 4.80 mA at tt |

More tail current shortens the step at ss_hot but moves the worst period to ss_cold, whose jitter rose
from 0.57 to 0.90 ps in every variant. None brought both slow corners inside the target, so the
drawn design keeps its first sizes. Best figure: 4.0049 (ss_cold, tail 96 um); drawn design 4.0052.

Cutting the divider's load from the drains and correcting the size of the pair noise sources
(Benches) brought the worst period at 2.0 GHz to 3.9986 to 4.0026 over the corners (division bench,
200 mVppd, extracted core), inside the target.

**Core's own frequency at ss_hot.** The target is a free-running core of at least 0.85 GHz at ss_hot,
which centres the core's band near 1.7 GHz of input there. It was 0.61 GHz with the 62 fF summing
capacitors. The core's own frequency is read from the division bench with no input (vid = 0), where
out runs at half the core's frequency, at ss_hot on the extracted core. Three attempts on the
divider's load:

| Attempt | Core's own frequency, ss_hot |
|---|---|
| four summing gates straight on the drains | 0.759 GHz |
| 2.3 um summing capacitors into a summing pair (drawn) | 0.733 GHz |
| 1.6 um summing capacitors | 0.759 GHz |
| 2.3 um capacitors beside the core's drains, top wire on i1 to i4 from 8 to 2 fF (drawn) | 0.765 GHz |
| bound: the core with no divider on its drains (core bench) | 0.788 GHz |

Even with no divider load the core runs at 0.788 GHz, so the rest of the gap lies in the core's own
capacitance: 37 fF of gate and 14 fF of drain a device, 20 fF of drawn wiring a node and about 5 fF of
resistor body. Closing it needs smaller pairs or a shorter ring in the layout, which the holding gain
(1.89 at ff_hot) and the critical switching time at ff_hot leave little room for. The target stays
missed. Best figure: 0.765 GHz (drawn design).

**Least dividing input at 2.5 GHz, ss_hot.** The target is a least dividing input of at most
100 mVppd at every point from 1.0 to 2.5 GHz at tt, ss_hot and ff_hot, and at most 50 mVppd at
2.0 GHz. With the 62 fF summing capacitors the chain did not divide at ss_hot and 2.5 GHz from any
input up to 200 mVppd (5.9153). The sensitivity window of the present design (`make sensitivity`,
doc/sensitivity.csv) meets the target at 20 of the 21 points and at 2.0 GHz at all three corners,
and misses it at ss_hot and 2.5 GHz, where the least dividing input is 106.2 mVppd (109.4 mVppd
before the phase selector). Three attempts,
each with the division bench at ss_hot, 2.5 GHz and 100 mVppd on the extracted core:

| Attempt | Ratio |
|---|---|
| 2.3 um summing capacitors, 1.2 kohm summing loads | 5.4748 |
| 2.3 um summing capacitors, 2.0 kohm summing loads | 5.4665 |
| the same with the capacitors beside the core's drains (2 fF of top wire on i1 to i4) | 4.9237 |

The point lies 1.6 times above the core's band centre at ss_hot (twice 0.765 GHz), which the core's
own frequency sets (see above). Best figure: 106.2 mVppd (drawn design, sensitivity window).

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

**Crossings run refused.** The crossings record first ran the stability bench in the same call as the
division and wake benches with a swept fin, and the sign-off tool refused the configuration because
the stability deck never uses fin. The stability bench now runs in a call of its own.

**Fault against div_1g0 was the longest run of CI.** The exchanged ladder planted against div_1g0
ran its ff_hot case for 432 s, three times as long as a clean division run, because the faulty chain
keeps ngspice on short steps. Planted against div_2g0 it fails at ff_hot (ratio 1.16) in 140 s, so
the entry now names div_2g0.

**A series noise voltage at the pins stalled ngspice.** A trrandom voltage source in series with
each 50 ohm source made every 5 ps step restart the integrator at femtosecond steps after pd fell
(708k points, 375k of them at repeated times, wake, tt), and the wake post script failed on time
that did not increase. Each source's noise is now the equal Norton current across its resistor.

**The division bench refused the divide-by-five row.** The sign-off tool refused `signoff sim` of
the division bench once the locked div5_tt row set mc, because the deck never used it. The deck now
takes mc, which reaches only its control block until the chain has a modulus input.

**Floating noise sources were twice too large.** Each seeded source across a pair carried the summed
noise density of the pair's two nodes. A current across two nodes moves their difference twice over,
while the two nodes' own noise currents add in power, so the floating source must carry a quarter of
that density, and every pair source was twice too large in sigma (4.5 in place of 2.23 uA on the
core, 2.9 in place of 1.46 uA on the latches). The period jitter of the benches was overstated by
about two.

**CI took 25 min 45 s.** With the noise sources at the input, the first clean-clone run of this
design took 25 min 45 s on 8 cores. The sign-off tool starts the benches in the order of the
configuration, so the model bench started after 12 min and its last rounds of searches ran alone
for about 1.5 min, and the core's own configuration, started once the chain's faults began, ran
5.6 min beside two fault runs. The model bench is now listed first, and the core bench settles for
20 ns in place of 40 ns before its 48 judged periods. The next run took 23 min 49 s.

**The chain's runs took six times as long.** With the selector and the logic in the chain a division
run at tt took 12 min where it took 2 min. The logic's 312 kit devices doubled the load time of each
step, and the seeded noise sources, held for 5 ps, forced a time point about every 1.1 ps (17849
points in 20 ns). Held for 20 ps, with their sigma halved so that the density stays, the same run
takes 7007 points and half the time (27.4 s against 54.7 s for 20 ns at tt). The core bench and the
model bench's core runs now hold the selection with a kit tie cell in place of the logic.

**CI over its 30 minute aim.** With the selector and the logic in every chain bench, a division run
cost about 1.75 times what it did before them, even with the noise held for 20 ps, and the
clean-clone run took 54 min 24 s. A 20 ns run at tt with and without the logic (ngspice's rusage)
put 60 % of the load time in the logic, and its time points were set by the noise alone: 0.5, 1, 2,
4, 5, 5 and 2.5 ps after each new held value. Four changes cut a division run at tt from 199 s to 109 s, each checked
against the figures of the run before it:

| Change | Effect |
|---|---|
| KLU in place of the default solver | the same figures, a few per cent faster |
| four dfrbp_1 in place of two banks of dfrtp_1 | 224 logic devices in place of 312, 203 s to 158 s |
| noise held for 40 ps in place of 20 ps | 11 steps in 40 ps in place of 14, 170 s to 143 s |
| the core's fingers merged (layout/merge.py) | 18 core transistors in place of 96, 143 s to 109 s |

ngspice's device bypass, also tried, cut the time by a fifth but moved jitter_ps from 0.29 to 0.43 ps
and the ratio from 4.0013 to 4.0022 at tt, so it is not used. The clean-clone run now takes 18 to
23 min.

**A planted layout fault that the build refused.** With `make layout` taking the core's netlist from
`signoff extract`, the planted ring tap fault of the core's configuration failed in its build,
because signoff extract writes no netlist for a layout that does not match its schematic, and a
failed build is no catch. The fault now builds the GDS alone (`make gds`), and LVS catches it as
before.

**The sensitivity window judged out before it was released.** The window's runs judged 16 periods
after 10 ns, as before the logic joined the chain. Each deck now holds pd high for 5 ns and ready
releases out 10.7 to 14.7 ns after pd falls, so the first judged periods fell in the clamp and the
window read no division up to 400 mVppd at ff_hot from 0.75 to 3.5 GHz (`make sensitivity`, a
record not kept). It now judges from
25 ns, as the model bench's searches do, over the specified 1.0 to 2.5 GHz.

**Request margin at the end of the record.** The first request margin failed every run with mc
high, because a request set in the record's last phase period has its edge beyond the end. Sets in
the last phase period are not judged.

**Model bench searches after reset.** The division and clocked-core decks now hold pd high for their
first 5 ns, so the logic starts in reset, and ready releases out 10.7 to 14.7 ns after pd falls. The
searches' 10 ns of settling then judged periods before out ran, so they settle for 25 ns.

## Model bench

**Own frequency from a nearly locked run.** The first model bench took the core's own frequency from
the highest failing run of each core search. That run is nearly locked, so its output ran within
0.01 % of fin/4 (free frequency 0.50 GHz at 1.0 GHz, tt), and the model would have divided below its
threshold. The own frequency now comes from one core run with the clock held at its common mode
(0.7465 GHz at tt, and 0.7456 GHz once the limiter clocks the core runs, see below).

**Guessed clock common mode.** A trial core run clocked at a guessed common mode of 1.26 V ran free at
4.029 input periods at 1.5 GHz (tt), against 4.021 for the whole chain with no input. At the 1.308 V
that the buffer run measures it reads 4.017. The core runs then took the common mode of the buffer
runs of the same corner, through the limiter's shared 411 ohm and 378 ohm loads. Since the fix of
the next entry the limiter itself sets it.

**Core runs clocked without the limiter's capacitance.** The core runs were clocked through the
limiter's Thevenin equivalent, its 378 ohm loads and shared 411 ohm alone. The limiter's pair adds 60
to 80 fF a side of drain and Miller capacitance (ac of the limiter at its operating point, tt, 1.0 to
2.5 GHz), two to three times the core's own clock load, so the bench's clock had sharper edges than
the buffer gives. At 1.5 GHz, tt, the core divided from 0.0191 Vppd of clock at its pins, while the
whole chain at its least dividing input puts 0.0226 Vppd there, and model_agree read 13.55 % (CI run
of 27 min 4 s). The core runs are now clocked by the limiter itself, its gates driven in series with
the outputs of the buffer's first stage, whose input pins are grounded. The first stage gives the
limiter its bias and source resistance, and the limiter gives the core its clock common mode at every
corner. The core then divided from 0.0227 Vppd at 1.5 GHz, tt, and model_agree read 2.89 % (make
model-sensitivity, tt, the run before the fix of the next entry).

**The limiter's core runs took CI past 30 minutes.** With the limiter in the core runs the core search
started from 0.002 Vppd at the limiter's gates, which needed a fifth round of core runs, and the chain
search's rounds of two runs waited for threads behind the core runs. The model bench was the last
bench of the chain's run to end, and `.ci/run` took 31 min 59 s. The core search now starts from
0.004 Vppd at the gates (about 0.008 Vppd of clock at the core at tt, under its least clock of 0.0235
Vppd at 1.5 GHz), and the chain search takes three points a round, so each search ends in four rounds.
The model bench alone at tt took 5 min 57 s in place of 7 min 52 s (signoff sim, 8 cores). The
coarser steps moved model_agree at tt to 5.69 % (make model-sensitivity, tt).

**Verilator multiplied $realtime as an integer.** In the model's first testbench `fin * $realtime`
was evaluated with $realtime cut to whole seconds, so the input sine stayed at 0 V (Verilator 5.046).
The time is now copied into a real variable before it is used.

**A point that never divides spoiled its neighbour.** A least clock of inf was first written to the
model as 1e30 V. The input frequency that the model measures lies a little off the 2.0 GHz point, so
the interpolation towards the 2.5 GHz point at ss_hot, where the core never divides, gave a least
clock far above any clock at 2.0 GHz, and the model did not divide there up to 2 Vppd, while the
transistors divide from 100 mVppd (make model-sensitivity, first run). Such a point now stands one
resolution step above the buffer's clock limit, and the wrapper refuses an infinite value.

**Noise sources cost the model bench its CI time.** The seeded noise at the input pair and the 50 ohm
sources made every chain run about 30 % dearer per simulated nanosecond, and the model bench at tt
took 12.5 min on three threads where it had taken 10.2 min before them. Its search runs now judge 8
output periods after 10 ns in place of 16, the buffer runs last 14 ns in place of 20, and the free run
takes 24 input periods at 2.5 GHz as soon as the bench starts. Judged over 16 periods, every failing
search run of the earlier design failed within its first five periods (core, 2.5 GHz, tt), so 8 periods
still see a slip. The core runs keep only the core's and the latches' noise, so the model's least
clock is taken with less noise than the chain's search. agree_pct reads 14.91 % at tt (model bench,
this design), against 5.69 % for the earlier design, whose 1.5 GHz point lay within 0.6 % of twice
the core's own frequency.

**The model's defaults were the unit tests' set.** `model/prescaler.sv` carried as its parameter
defaults the synthetic set of the unit tests (LEAST_CLOCK 0.03 Vppd at 1.5 GHz, FREE_FREQUENCY 0.74
GHz, WAKE_DELAY 7 ns). The model bench overrode every parameter through an include file that it
writes under build/, and the unit tests pass the synthetic set on purpose, so no check ran the module
as shipped. Built alone, it divided at 1.5 GHz from 3.87 mVppd against 14.50 mVppd on transistors
(defaults_agree_pct 73.32 %, model bench at tt, signoff sim) and woke 7 ns after pd fell, where the
chip takes 15.27 ns. The model bench now also searches the module with no parameter given, the
project's row model_defaults_agree holds that agreement to 20 % at tt, and the defaults are the
bench's tt set, typed out to six significant digits by `model/defaults.py`. The module as shipped
then divided from 13.80 mVppd, defaults_agree_pct 4.83 % (model bench at tt, signoff sim, and the
clean-clone CI run named in the README).
