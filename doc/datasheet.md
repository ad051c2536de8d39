# prescaler: divide-by-four/five prescaler, SKY130

The prescaler is a hard macro that divides the differential VCO signal of a 2.0 GHz frequency
synthesizer by four, or by five while mc is high for a pulse-swallow counter, and drives a CMOS clock
into 20 fF. The first divide-by-two is a travelling-wave divider (presc_twdiv), two resistively
coupled lvt pairs steered in turn by a clocked pair, drawn in Magic and extracted. The second is a CML
master-slave divider, clocked through a summing pair so that the core's drains carry little load.
Its four phases feed a phase selector with one CML flip-flop a phase, which the modulus logic moves by
one phase in each output period while mc is high. An AC-coupled, self-biased input buffer with a
limiting second stage drives the core, and a CML-to-CMOS converter drives the output. A bias mirror fed
from a bench current distributes the tail currents, and a power-down pin diverts that current, cuts
every tail and holds the output low until the bias has settled again.

## Block diagram

```
 inp/inn ──║──▶ presc_inbuf ──ckp/ckn──▶ presc_twdiv ──i1..i4──▶ presc_msdiv ──op/on, mp/mn──▶ presc_phsel ──selp/seln──▶ presc_cml2cmos ──▶ out
  50 ohm   MIM   two stages, limiting     fin/2, 4 phases         fin/4, 4 phases              1 of 4                    AC-coupled, 20 fF
                      ▲                         ▲                      ▲                        ▲  ▲ request[3:0]          │ clk
 ibias ──▶ presc_bias ┴── local bias currents ──┴──────────────────────┴────────────────────────┘  └──── presc_dmlogic ◀──┤
 pd ─────▶            └── pd, ready ──────────────────────────────────────────────────────────────────────── ▲ mc ─────▶ ┘
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |
| inp, inn | input | VCO signal, AC-coupled inside through 0.3 pF |
| ibias | input | 100 uA sunk from an external current source |
| pd | input | CMOS, high for power-down |
| mc | input | CMOS modulus control, taken at each falling edge of out; high makes the next output period five input periods long |
| out | output | CMOS clock at fin/4 (fin/5) into 20 fF, held low in power-down and until ready |

The internal signal ready (presc_bias to presc_cml2cmos and presc_dmlogic) is not a pin. The swallow
counter that drives mc is clocked by the falling edge of out.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Bias current into ibias | | 100 | | uA |
| Input frequency, divide by four | 1.0 | 2.0 | 2.0 (2.5 stretch) | GHz |
| Input frequency, divide by five (mc high) | 1.0 | 2.0 | 2.0 | GHz |
| Input level, differential EMF of two 50 ohm sources | see Sensitivity | 200 | | mVppd |
| Output load | | 20 | | fF |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V,
-20 C) and ff_hot (1.98 V, 85 C). The slow corners take the high resistor and capacitor corner and the
fast ones the low. The mismatch row runs 10 fixed-seed samples at tt.

## Circuit

### Input buffer

The input buffer has two stages. The first is AC-coupled through 0.3 pF MIM capacitors into a wide
lvt pair with 850 ohm loads and no shared resistor, self-biased from its own output common mode, for
a gain of about 3.8 at tt. The second is DC-coupled, with 378 ohm loads under a shared 411 ohm
resistor, so it limits, and the shared resistor puts the clock's common mode at 1.08 V at ss_cold
(core stack table), where the core's tail needs it. The coupling time constant is 0.65 ns
differential and 1.8 to 1.9 ns common mode.

### Travelling-wave core

presc_twdiv follows W. D. Kasperkovitz, "Frequency-dividers for ultra-high frequencies", Philips
Technical Review 38 (1978/79), section "Divider-by-two based on the travelling-wave principle".
Two lvt pairs (T1, T3) and (T2, T4) of 32 um share a 1.0 mA tail through the clocked pair T5, T6,
and one ring of eight res_high_po resistors couples their drains and gates. Its coupling ratio is
r = 0.35 (Rbl = 1.3 kohm, Ra = 0.7 kohm, Rc = 2.0 kohm). The paper's bipolar value of 0.75 does not
hold the state with MOS pairs, because the holding pair's gain (1 - r) gm Rc falls below one
(0.67 at ff_hot against 1.89 at r = 0.35).

The core's analysis (`make design`, design/twdiv_design.py) models the ladder and the switching of
the paper's fig. 10 and 11. It measures the master-slave divider's load on each drain in each step
with an ac run of presc_msdiv, adds the core's own 14 fF, 20 fF of extracted wiring and 2 fF of top
wire, and tabulates the clock path's stack at ss_cold and 1.62 V against Vdsat + 50 mV.

| Figure of the analysis | Value |
|---|---|
| Divider's load on a drain, largest step (ss_hot) | 14.4 fF (target at most 15 fF) |
| Drain capacitance, light and heavy steps (ss_hot) | 31.6 to 45.7 fF, 50.4 fF |
| Step delay at 2.5 GHz, heaviest step, ss_hot | 78 ps (target at most 160 ps) |
| Critical switching time at ff_cold and ff_hot | 1269 ps and 806 ps |
| Against the measured clock's ramp at 1.0 GHz, 100 mVppd | 4.76 and 2.67 times (margin 2.0) |
| Against a sine clock of the same swing | 2.87 and 1.61 times |
| Tail and T5 at ss_cold, Vds against Vdsat + 50 mV | 0.199 against 0.200 V, 0.223 against 0.192 V |

The measured clock ramp is the 20 to 80 % time of ckp - ckn (160 ps at ff_cold, 181 ps at ff_hot,
division bench at 1.0 GHz and 100 mVppd) taken as 60 % of a linear ramp. The limited clock switches
far faster than a sine of its swing, which at ff_hot never leaves the clocked pair's window, so the
analysis's own choice of r from the sine clock is 0.30. The drawn core keeps 0.35 (Design failures,
Travelling-wave core).

### Master-slave divider

presc_msdiv sums the core's phases through four 2.3 um MIM capacitors, (i1 + i2) onto g12 and
(i3 + i4) onto g34, so a drain carries at most 14.4 fF of the divider. The summing nodes drive an lvt
pair of 8 um on a 0.3 mA tail with 2.0 kohm loads, whose outputs are MIM-coupled onto the latch clock
nodes sum12 and sum34. Every summing and clock node rests through a resistor on a clock bias derived
from vss (an lvt diode, a copy of the clocked device, on a copy of the latch tail, plus a resistor
lift), with time constants of 5.3 to 5.6 ns at the fast corners. Each latch has one clocked pair, so
each latch output moves once a half period, and each hold device is twice as wide as its track
device, so a latch holds through the clock crossing.

### Phase selector

The master-slave divider's two latches give four phases at fin/4, each lagging the one before by
one input period Tin: phase 0 is the slave (op - on), phase 1 the master (mp - mn), phase 2 and 3
their inverses. presc_phsel passes one of them to the converter. Moving the selection from phase k to
phase k + 1 adds one Tin to the output period in which it happens, so one move in every period
divides by five.

Each branch j has a CML flip-flop clocked by the rising edge of its own phase, which takes request
line j from the modulus logic. The phases reach the flip-flops' clocked pairs through level shifters
of 0.25 V (a res_high_po resistor with a MIM capacitor across it, on a 20 uA sink), and each master
latch compares its CMOS request line with the shared node reference, 0.35 V under vdd. Flip-flop 0
has its inputs swapped, because the logic stores phase 0 inverted.

Branch j conducts while flip-flop j holds 1 and flip-flop j + 1 holds 0, and branch 0 conducts for
any pattern that names no single branch:

| Flip-flops 3 2 1 0 | Branch | Flip-flops 3 2 1 0 | Branch |
|---|---|---|---|
| 0000 | 0 | 1000 | 3 |
| 0001 | 0 | 1001 | 0 |
| 0010 | 1 | 1010 | 0 |
| 0011 | 1 | 1011 | 1 |
| 0100 | 2 | 1100 | 3 |
| 0101 | 0 | 1101 | 0 |
| 0110 | 2 | 1110 | 3 |
| 0111 | 2 | 1111 | 0 |

Four single-level CML gates form en0 to en3, each with a series pair for its AND term. Each steers
150 uA into a 3.6 kohm load, and its output is shifted 0.33 V down onto the steering level by
18.3 kohm on a 20 uA sink with 810 fF across it. One 400 uA tail serves all four branches through
16 um lvt steering devices, which work in saturation: seltail sits at 0.52 V at tt and 0.37 V at
ss_cold, and the idle gates are 0.4 V above it against 0.8 V for the selected one. The gates return
their current through one shared resistor, common, which is high only for a pattern that names no
single branch. common is shifted 0.27 V onto pass, which drives an 8 um device on branch 0, so a
fallback pattern gives 95 % of the swing of the others. Each branch is an 8 um lvt pair on its phase
into the shared 1.3 kohm loads selp and seln. Three-hot patterns occur in a run of moves at 2.0 GHz,
because the old line's flip-flop takes its 0 one output period late, and they select the newest line.

During a move the request is two-hot, so flip-flop k still holds 1 when flip-flop k + 1 takes its 1
at the rising edge of phase k + 1. Both phases are then high for one Tin, and branch k + 1 turns on and
branch k turns off inside that window. The two selects cross 181 ps after the edge at tt and 203 ps
at ss_cold, and are 0.25 V apart 298 and 326 ps after it, against a window of 500 ps at 2.0 GHz.
selp - seln stays at or above 0.31, 0.28 and 0.29 V through the high half of every move at tt,
ss_cold and ff_hot, and the four branches reach out within 0.25 ps of each other at tt (division
bench with the selector's nodes saved, mc high, 2.0 GHz). The block draws 1.63 mA at tt, and
0.82 nA at ff_hot with pd high, since every tail hangs on nb_ps (design/phsel.toml, phsel_static and
phsel_off).

### Modulus logic

presc_dmlogic is `rtl/presc_dmlogic.sv`. Yosys maps it on sky130_fd_sc_hd with the typical Liberty
(`make logic`, rtl/synth.tcl), and rtl/spice_netlist.py types the gate netlist out as instances of the
kit's cells with estimated wire loads, so every chain bench simulates it as the kit's transistors.
It has 18 cells on 205.2 um2, four of them sky130_fd_sc_hd__dfrbp_1 that the RTL instantiates.

| Port | Direction | Function |
|---|---|---|
| clk | input | the converter's logic clock, whose rising edge is the one at which out falls |
| ready | input | asynchronous reset, low while pd is high and until the bias has settled |
| mc | input | modulus control, taken at the rising edge of clk |
| request[3:0] | output | one line to each phase flip-flop of the selector; request[0] is low when phase 0 is requested |

With r the requested lines in true polarity, lead[j] = r[j] and not r[j + 1] marks the newest line.
If exactly one lead is set, the next request is lead[j] or (mc and lead[j - 1]), so it is two-hot
during a move and one-hot at rest; any other pattern, and reset, request phase 0 alone. Every state
therefore leads to a live selection at the next clock. Each register's Q is a request line and
drives only its flip-flop in the selector, while its Q_N, buffered inside the cell, feeds the next
state. The path from clk to a request line is one clock-to-output.

mc taken high at the edge where out falls in one period lengthens the next period to five input
periods. A swallow counter clocked by the falling edge of out has a whole output period to set mc up.

### CML-to-CMOS converter

The selector's outputs are MIM-coupled into two inverters, each biased at its own threshold by two
equal res_high_po resistors, one from its own output and one from the other stage's output, and
weakly cross-coupled to the other inverter. The crossing then sits at each inverter's threshold at
every corner, which centres the duty cycle. A gated inverter drives out into 20 fF. A PMOS header of
L = 0.35 um cuts the inverters in power-down, and out is held low by the gated inverter while hold is
high.

The logic clock clk is an inverter of 3 / 6 um from the second inverter's output, so it rises where
out falls, with 20 to 80 % edges of 47 ps at tt into the logic's five register clocks. An equal
inverter and load hang on the first inverter's output, so both stages stay alike. The release
flip-flop, a sky130_fd_sc_hd__dfrtp_1 with ready on its data and reset inputs, takes ready on a rising
edge of clk while out is low, so out first rises at the next half period with a whole high pulse. The
output gate closes when enable is low or pd is high. pd reaches it through its own inverter, ahead of
ready and the release flip-flop, so out gives no last pulse as the macro parks.

### Bias, power-down and ready

A diode-connected nfet_01v8 (8 / 0.5 um) takes the 100 uA of ibias, and a PMOS mirror gives each
block a copy into a local diode (nb_in, nb_tw, nb_ms and nb_ps), so no bias line carries more than
about 0.25 pF. The analysis puts
each line's settling at 3.5 to 4.0 ns at ss_cold, and the wake bench measures 6.6 to 7.6 ns to within
2 % over the corners (t_bias_ns, CI run). While pd is high, ibias is shunted to vss, every NMOS bias line is
pulled to vss and the PMOS mirror's gate to vdd.

ready is low while pd is high or while nb_ms is below the threshold of a starved inverter. A 1.2 /
0.5 um copy of the mirror current then charges a 4.5 x 4.5 um MIM timer, and a threshold inverter
raises ready once the timer has charged, 10.7 to 14.7 ns after pd falls and at least 4.4 ns after the
last bias line has settled within 2 %. A supply ramp with pd low holds ready low until the bias current
flows. Every path from vdd that is off in power-down has an off regular-Vt NMOS, an hvt PMOS or a
PMOS of L at least 0.35 um.

### Stability

The converter's two self-bias loops split into a common-mode and a differential loop, and the input
buffer has a common-mode loop. The stability bench reports the phase margin of each. A loop whose gain
stays below one over frequency cannot ring and is reported as 180 degrees. That holds for the
converter's differential loop and for the buffer's common-mode loop, whose output level is fixed by
its tail current.

### Layout of the core

presc_twdiv is drawn by `layout/presc_twdiv.tcl` in Magic from the kit's device generators, and
`make layout` writes `build/layout/presc_twdiv.gds`. T1 to T4 are split into two units each and
placed ABCD over DCBA about a common centroid, with a dummy at each end of both rows. T5 and T6 are
placed ABBA with end dummies, and the tail sits beside its diode with a dummy at each end. The twelve
poly resistors form one array of two mirrored rows, phases 1 and 2 above the pairs and phases 3 and 4
below, each row with a dummy at both ends. Every ring connection crosses the whole bundle of ring
tracks, so the eight ring nets carry equal lengths of wire. A grounded track separates b1 from b3,
the only neighbouring ring nets in antiphase. vss alone taps the substrate, through a ring around
the cell and a tap row between each group of devices.

![presc_twdiv as drawn](presc_twdiv_layout.png)

The picture is written by `make picture` (layout/picture.py, with KLayout and the kit's layer
colours) from the GDS of `make layout`: the Rc, Rbl and Ra array of phases 1 and 2 at the top, T1 to
T4 about the ring bundle, the array of phases 3 and 4, then T5 and T6 and the tail at the bottom. The
cell measures 35.25 x 84.65 um (2984 um2).

Ra is drawn 4.89 um long against the 4.886 um of the design, because the generator and Magic's
extraction give resistor lengths in steps of 0.01 um, and the schematic carries the drawn value. The
schematic has no wire loads, because the extracted netlist carries them. `signoff/presc_twdiv.toml`
checks the core alone with Magic and KLayout DRC, netgen LVS and Magic's capacitance extraction, and
runs the core bench on the extracted netlist. Its planted fault lands the gate of T1 on the ring node
b2 in the layout script, which LVS must catch. The other blocks are not drawn.

Magic extracts each finger as a device of its own, and 22 of the 134 devices are dummies with every
terminal on one net. `make layout` writes the netlist that the benches simulate from Magic's with
layout/merge.py, which leaves out the shorted dummies and merges fingers of equal size, terminals,
areas and perimeters into one device with m (and the kit's mult, which scales its mismatch to the
merged area). The core then has 18 transistors in place of 96, the sign-off runs check that netlist
against the schematic and Magic's capacitance, and a division run at tt gave the same ratio, duty
cycle and idd to within 0.0002, 0.003 percentage points and 0.1 uA, in 109 s against 143 s.

## Characteristics

Figures of `signoff run signoff/prescaler.toml` in the CI run named in the README (signoff 1.6c,
`.ci/run` in a fresh clone). Every transistor bench simulates presc_twdiv as the netlist extracted
from its layout and the other blocks as schematic netlists with junction areas and wire estimates.
Min and max are taken over the five corners, and typ is the tt figure.

| Row | Limit | Min | Typ | Max | Bench | Netlist |
|---|---|---|---|---|---|---|
| Division ratio at 2.0 GHz, tt (function_tt) | 3.99 to 4.01 | | 4.0015 | | div | extracted core |
| Division ratio at 1.0 GHz (div_1g0) | 3.99 to 4.01 | 3.9989 | 3.9991 | 4.0011 | div | extracted core |
| Division ratio at 1.5 GHz (div_1g5) | 3.99 to 4.01 | 3.9986 | 3.9986 | 4.0019 | div | extracted core |
| Division ratio at 2.0 GHz (div_2g0) | 3.99 to 4.01 | 3.9980 | 4.0015 | 4.0032 | div | extracted core |
| Output duty cycle at 2.0 GHz (duty) | 45 to 55 % | 49.80 % | 51.06 % | 51.20 % | div | extracted core |
| Supply current at 2.0 GHz, tt, mc low (idd) | at most 7.5 mA | | 6.76 mA | | div | extracted core |
| Powered-down current at ff_hot (ipd) | at most 2 uA | | | 0.192 uA | wake | extracted core |
| Wake-up time at 2.0 GHz (wake) | at most 50 ns | 13.18 ns | 15.27 ns | 17.98 ns | wake | extracted core |
| Division ratio at 2.0 GHz, 10 mismatch samples at tt (mismatch) | 3.99 to 4.01 | 3.9986 | | 4.0019 | div | extracted core |
| Division ratio after vdd ramps up (startup) | 3.99 to 4.01 | 3.9990 | 4.0015 | 4.0017 | power_up | extracted core |
| Phase margin of the self-bias loops (stability) | at least 45 deg | 99.9 deg | 109.6 deg | 115.0 deg | stability | extracted core |
| Model against transistors at 1.5 GHz, tt (model_agree) | at most 20 % | | 4.83 % | | model | model, extracted core |
| Model with its own defaults against transistors at 1.5 GHz, tt (model_defaults_agree) | at most 20 % | | 4.83 % | | model | model, extracted core |
| Division by five at 2.0 GHz, tt, mc high (div5_tt) | 4.99 to 5.01 | | 5.0050 | | div | extracted core |
| Division ratio at 2.5 GHz, slow corners (div_2g5_slow, stretch) | 3.99 to 4.01 | 4.0020 (ss_cold) | | 4.0032 (ss_hot) | div | extracted core |
| Sensitivity at 1.0 GHz, tt (model_sens_1g0, stretch) | at most 100 mV | | 29.07 mV | | model | model |
| Periods against the command with mc changing each output period (swallow) | none | | not built; fails with the present converter (Division by five) | | | |
| Modulus logic and flow rows | | | not built | | | |

All inputs are 200 mVppd. The phase margin is that of the worst loop at each corner. Loops whose
gain stays below one (the converter's differential loop and the buffer's common-mode loop) are
reported as 180 deg and left out of the table.

The division ratio is the period of 48 after 40 ns that lies furthest from the commanded modulus, 4
with mc low and 5 with mc high, in input periods. Ratios differ from the modulus by the period jitter
of the seeded noise sources of the benches, and with mc high by the branches' own delays. The duty cycle and supply
current are taken over the same periods. The wake-up time runs from the fall of pd to the first
output edge after which every period is four input periods within 5 %. The powered-down current is
the mean supply current over the 20 ns before pd leaves 90 % of vdd, and most of it is the charge
that this start of the pd edge draws.

The division bench also prints the differential clock at the core, 0.595 to 0.721 Vppd over the
corners (clock_swing_vppd), the latch clock at 85 % of its half periods, 0.246 Vppd at ff_hot and
1.0 GHz to 0.619 Vppd at ss_cold (latch_clock_end_vppd), and the pin swing, 0.193 to 0.197 Vppd
(input_vppd). The supply current at 2.0 GHz with mc low is 6.02 mA at ss_cold to 7.63 mA at ff_hot,
and with mc high 6.77 mA at tt (div5_tt run). The wake bench's first pulse after wake-up is 100.0 to
100.9 % of the second at 2.0 GHz over the corners (first_pulse_pct).

The core alone (`signoff run signoff/presc_twdiv.toml`, kind analog) passes Magic and KLayout DRC and
netgen LVS, and its core bench on the extracted netlist reads core_div 1.9984 to 2.0014 over the corners
at 1.0, 1.5 and 2.0 GHz (limit 1.99 to 2.01).

## Division by five

With mc held high the logic moves the selection by one phase in every output period. The division
bench was run with mc high at 1.0 and 2.0 GHz at every corner (`make div5`, doc/div5.md), judging 48
periods after 40 ns against five input periods:

| Corner | Worst period at 1.0 GHz | Worst period at 2.0 GHz | Duty at 2.0 GHz | idd at 2.0 GHz | Request margin at 2.0 GHz |
|---|---|---|---|---|---|
| tt | 4.9972 | 5.0050 | 59.00 % | 6.772 mA | 1065 ps |
| ss_cold | 5.0034 | 5.0078 | 55.16 % | 6.023 mA | 728 ps |
| ss_hot | 4.9970 | 4.9946 | 58.22 % | 6.109 mA | 822 ps |
| ff_cold | 4.9973 | 5.0045 | 59.35 % | 7.336 mA | 1192 ps |
| ff_hot | 4.9967 | 4.9955 | 59.52 % | 7.660 mA | 1187 ps |

Every period of the ten runs lies within 4.99 to 5.01 input periods, the band of div5_tt, and out
never misses or gains an edge. With mc changing from one output period to the next, the converter's
coupled input level follows the duty cycle, so out's edges move by more than 0.01 of an input period.
The count of input periods in each period is still the commanded one. The duty cycle is near 60 %, since out is high for three input periods
and low for two. The four branches reach out within 0.25 ps of each other at tt. What spread is left
comes mostly from the master-slave divider, whose master lags the slave by Tin plus 0.9 to 1.6 ps
and the slave the master by Tin less the same, which alternates the periods by 1 to 1.6 ps, and at
ss_cold from the converter, through which branch 0 reaches out 1.5 to 1.9 ps early.

At tt and 2.0 GHz the logic clock rises in 47 ps (20 to 80 %), each request line changes 239 to
260 ps after it and at most once an output period, and selp - seln stays at or above 0.31 V through
the high half of every period, so one branch conducts through every move (division bench with mc
high and the selector's nodes saved). With mc high through a wake-up (`signoff sim
signoff/prescaler.toml wake --at mc=1`, 2.0 GHz), out stays low until its first edge 15.3 ns (tt) and
18.0 ns (ss_cold) after pd falls, gives no runt (the least high pulse is 1.47 and 1.37 ns), and
never stops. Its first period is 5.032 (tt) and 5.098 (ss_cold) input periods, and every period from
the second at tt and the fourth at ss_cold lies within 4.99 to 5.01.

The request margin is the least time by which a request line crosses the selector's reference
before the rising edge of the phase that takes it, over every line that is set. It is 728 ps at
ss_cold and 2.0 GHz against a target of 150 ps. The kit's cell netlists carry no layout parasitics,
so their clock-to-output in ngspice is about 30 to 40 % shorter than Liberty's, and the margin reads
high by that much.

## Sensitivity

![Least dividing input against frequency](sensitivity.png)

The least dividing input is the smallest EMF from which every judged output period holds four input
periods within 0.01 of an input period. The points are the transistor window of `make sensitivity`
(doc/sensitivity.csv): a bisection of vid from 10 to 400 mVppd to 5 % at each frequency from 1.0 to
2.5 GHz in 0.25 GHz steps, each run judging 16 output periods after 25 ns. A point marked at 10 mVppd
divides at the bottom of the range. The dashed lines are the model of `make model-sensitivity`
(doc/model_sensitivity.csv), and the dotted lines mark twice each corner's own core frequency, where
the window is deepest.

| fin | tt | ss_hot | ff_hot |
|---|---|---|---|
| 1.0 GHz | 27.4 | 26.6 | 75.2 |
| 1.25 GHz | 21.8 | 15.9 | 61.5 |
| 1.5 GHz | 14.5 | under 10 | 48.8 |
| 1.75 GHz | under 10 | 20.6 | 35.5 |
| 2.0 GHz | 11.2 | 39.9 | 18.9 |
| 2.25 GHz | 20.0 | 67.0 | under 10 |
| 2.5 GHz | 36.6 | 106.2 | 24.4 |
| Core's own frequency | 0.927 GHz | 0.765 GHz | 1.116 GHz |

All inputs are in mVppd. The core's own frequency is read with no input (vid = 0), where out runs at
half of it. From 1.0 to 2.5 GHz every point needs at most 100 mVppd except ss_hot at 2.5 GHz
(106.2 mVppd), and 2.0 GHz needs at most 39.9 mVppd at every corner. The window's lower edge is held
by the limiting buffer's sharp clock, since the core holds its state statically while the clock
switches faster than its critical switching time.

## Wake-up and power-down

![pd and out around wake-up at tt](wake.png)

pd and out at tt for a 2.0 GHz, 200 mVppd input, with time counted from the fall of pd (`make
records`, doc/wake.csv, a record of the design before the phase selector, not made again). out stays at 0 V while the bias lines settle and until ready rises, and its
first pulse at 14.6 ns is a whole one. The bias lines settle within 2 % in 6.6 to 7.6 ns over the
corners (t_bias_ns of the wake bench), and ready rises 4.4 ns or more after the last of them. The
wake bench counts every pulse on out after pd falls that misses 10 % or 90 % of vdd or is narrower
than a quarter of an output period (runts), and reads 0 at every corner (CI run).

The release flip-flop takes ready on the logic clock's rising edge, where out falls, so out's first
high pulse is as wide as the later ones. At ss_cold the first pulse is 100.9 % of the second at
2.0 GHz and 101.7 % at 2.5 GHz, with wake-up times of 17.98 and 17.70 ns and no runts (`make
first-pulse`, doc/first_pulse.md).

When pd rises, its own inverter closes the output gate 0.12 ns (tt) to 0.21 ns (ss_cold) after pd
crosses vdd/2, ahead of ready and the release flip-flop, so out stops low without a last pulse. A
high pulse under way is cut short. With pd rising at four points of the output period at tt and
ss_cold, out gives no rising edge after pd in any of the eight runs (`make park`, doc/park.md).

## Waveforms

![Core phases and out at 2.0 GHz, tt](phases.png)

The four core phases and out at tt for a 2.0 GHz, 200 mVppd input, 40 to 44 ns into the run (`make
records`, doc/phases.csv, a record of the design before the phase selector, not made again). The
phases move at 1.0 GHz and fall in the order i1, i2, i3, i4, each half
an input period after the one before, and out toggles at 0.5 GHz.

## Mismatch

The mismatch row runs 10 fixed-seed samples at tt, 2.0 GHz and 200 mVppd with mc low, and reads
3.9986 to 4.0019 (CI run). The record of thirty samples at 1.0 and 2.0 GHz (`make mismatch`, doc/mismatch.md) was
made on the design before the divider's summing pair and has not been made again since.

## Period jitter

ngspice devices are silent in transient, so the benches add seeded noise across the core's drain
pairs, across both latches, across the outputs of the input pair and across each 50 ohm source,
sized from the physical noise densities of those nodes (design/noise.py). A floating source across a
pair carries a quarter of the two nodes' summed density, because it moves their difference twice
over. Each source holds a value for 40 ps, with sigma squared equal to S/(2 x 40 ps), so its density
stays within 1.6 dB of S up to 8 GHz, above the widest bandwidth of a node it drives (about 5 GHz). On
a node with one pole at 5 GHz the held noise gives 83 % of the rms of white noise. The period jitter
that these sources cause is an estimate, not a simulated noise figure: from 200 mVppd it is
0.27 to 0.53 ps rms over the corners at 1.0 to 2.5 GHz with mc low (jitter_ps of the division bench, CI
run). The noise of the other devices of the chain is not included. With mc high the jitter_ps figure
holds the branches' own delays as well (1.5 to 8.9 ps, doc/div5.md), since it is taken against five
input periods.

## Real-number model

`model/prescaler.sv` is a real-number SystemVerilog model with the macro's ports (inp and inn as real
voltages, vdd, vss and ibias as reals, pd and out as logic), simulated in Verilator. It measures the
input frequency fin and the differential swing at the pins, forms the clock at the core as

    clock = CLOCK_LIMIT(fin) * tanh(INPUT_GAIN(fin) * swing / CLOCK_LIMIT(fin))

and divides by four while the clock reaches LEAST_CLOCK(fin). Below that the output runs at half the
core's own frequency FREE_FREQUENCY, so a failure shows as a wrong period. out is low while pd is high
or the supply or bias is missing, and its first edge comes WAKE_DELAY after pd falls.

The model wakes on changes of inp and inn. Drive inp and inn from a process, as model/bench.sv does.
In Verilator 5.046, a continuous assignment to them does not wake the model, and out then runs free.

Every parameter comes from block runs that the model bench (`model`, meas/model.py) makes at the
corner it is called for, through the netlists that signoff hands it. The buffer is run in the whole
chain at 10 and 400 mVppd at 1.0, 1.5, 2.0 and 2.5 GHz for its gain and its limit. The core with the
master-slave divider, the selector held on phase 0 by a kit tie cell in place of the logic, and the
converter is clocked by the buffer's own limiter, whose gates are driven in
series with the outputs of the first stage (input pins grounded), and searched for its least dividing
clock to 7 %. One core run with no clock gives its own frequency, and the wake bench gives the
wake-up delay. The bench then searches the whole chain on transistors for its least dividing input at
1.5 GHz to 5 %, runs the model's own search, and prints agree_pct and defaults_agree_pct. A search run judges 8 output
periods after 25 ns, where the division rows judge 48 after 40 ns, so that the bench fits in CI. Each
deck holds pd high for its first 5 ns, so the logic starts in reset, and ready releases out 10.7 to
14.7 ns later. The core runs take the top's wire estimates from the same subcircuit as the top
(presc_wires). The
core runs carry the seeded noise of the core and the latches but not that of the input pair and the
50 ohm sources, which the chain search carries. Where the core does not divide up to the buffer's
clock limit, the model takes a least clock 7 % above that limit. `model/verilator.py` writes the
parameters into `prescaler_parameters.svh` and builds the model with its testbench (`model/bench.sv`,
`verilator --binary --timing -Wall`). Values at tt (CI run):

| fin | Gain (pins to core) | Clock limit | Least clock | Model's least input |
|---|---|---|---|---|
| 1.0 GHz | 7.80 | 0.829 Vppd | 0.216 Vppd | 29.07 mVppd |
| 1.5 GHz | 7.15 | 0.828 Vppd | 0.0955 Vppd | 13.80 mVppd |
| 2.0 GHz | 6.78 | 0.823 Vppd | 0.0449 Vppd | 6.85 mVppd |
| 2.5 GHz | 5.89 | 0.815 Vppd | 0.209 Vppd | 37.74 mVppd |

The core's own frequency is 0.928 GHz, and the wake-up delay 15.27 ns. The pins see 0.964 (2.5 GHz) to 0.978 (1.0 GHz) of the source EMF.

The module's parameter defaults are this tt set, written by the model bench of the CI run named in
the README to model_parameters.json in its run folder and typed out to six significant digits by
`model/defaults.py` (`make model-defaults`). A model instantiated with no parameter given therefore
stands for the typical corner. Other corners take the parameters that the model bench makes there,
passed as overrides as `model/bench.sv` does. The unit tests pass their own synthetic set
(tests/cases/model_parameters.json) explicitly.

The same bench searches the whole chain on transistors at 1.5 GHz to 5 % and compares it with the
model's own search, once with the parameters that it made and once with the module as shipped, built
with no parameter given (MODEL_DEFAULTS defined in `model/bench.sv`):

| Figure at 1.5 GHz, tt | Value |
|---|---|
| Least dividing input, transistors (whole chain, extracted core) | 14.50 mVppd |
| Clock at the core at that input, transistors | 0.1007 Vppd |
| Least dividing input, model | 13.80 mVppd |
| agree_pct = 100 abs(model / transistors - 1) | 4.83 % (limit 20 %) |
| Least dividing input, model with its own defaults | 13.80 mVppd |
| defaults_agree_pct, the same with the model's own defaults | 4.83 % (limit 20 %) |

Before the top's wire estimates became one subcircuit, the core runs loaded the drains with 8 fF of
wire where the chain has 2 fF, the core ran free at 0.889 GHz in them, and agree_pct read 14.91 %.
Against the sensitivity window (`make model-sensitivity`, doc/model_sensitivity.csv, the model bench
at tt, ss_hot and ff_hot) the model lies within 0.5 to 6.0 % of the window at 10 of the 11 points
where the window has a figure. At tt and 2.0 GHz it reads 6.85 mVppd against 11.22, 39 % under the
window, near the bottom of the core's window, where the least clock changes fastest with frequency.
At ss_hot and 1.5 GHz the window divides at its bottom of 10 mVppd. The model's sensitivity is
29.07 mVppd at 1.0 GHz against the stretch target of 100 mVppd.

With the input coupling capacitors drawn at 1 x 1 um in place of 12.25 x 12.25 um, the buffer's gain
falls from 5.9 to 7.8 to 0.16 to 0.18, and the model bench at tt reads 1227, 458, 383 and 1412 mVppd at
1.0, 1.5, 2.0 and 2.5 GHz (`make model-fault`, doc/model_fault.md, a record of the design before the
phase selector). The chain on transistors then does
not divide at 1.5 GHz up to 250 mVppd, so the bench has nothing to compare and exits with a failure.
