# prescaler: divide-by-four prescaler, SKY130

The prescaler is a hard macro that divides the differential VCO signal of a 2.0 GHz frequency
synthesizer by four and drives a CMOS clock into 20 fF. The first divide-by-two is a travelling-wave
divider (presc_twdiv), two resistively coupled lvt pairs steered in turn by a clocked pair, drawn in
Magic and extracted. The second is a CML master-slave divider. An AC-coupled, self-biased input
buffer with a limiting second stage drives the core, and a CML-to-CMOS converter drives the output.
A bias mirror fed from a bench current distributes the tail currents, and a power-down pin diverts
that current, cuts every tail and holds the output low.

## Block diagram

```
 inp/inn ──║──▶ presc_inbuf ──ckp/ckn──▶ presc_twdiv ──i1 i2 i3 i4──▶ presc_msdiv ──op/on──▶ presc_cml2cmos ──▶ out
  50 ohm   MIM   two stages, limiting     fin/2, 4 phases              fin/4, CML                AC-coupled, 20 fF
                      ▲                         ▲                          ▲                           ▲
 ibias ──▶ presc_bias ┴── local bias currents ──┴──────────────────────────┴─────────── pd, pdb ───────┘
 pd ─────▶
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground and substrate |
| inp, inn | input | VCO signal, AC-coupled inside through 0.3 pF |
| ibias | input | 100 uA sunk from an external current source |
| pd | input | CMOS, high for power-down |
| out | output | CMOS clock at fin/4 into 20 fF, held low in power-down |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Bias current into ibias | | 100 | | uA |
| Input frequency | 1.0 | 2.0 | 2.0 (2.5 stretch) | GHz |
| Input level, differential EMF of two 50 ohm sources | see Sensitivity | 200 | | mVppd |
| Output load | | 20 | | fF |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V,
-20 C) and ff_hot (1.98 V, 85 C). The slow corners take the high resistor and capacitor corner and the
fast ones the low. The mismatch row runs 10 fixed-seed samples at tt.

## Characteristics

Figures of `signoff run signoff/prescaler.toml` in the CI run named in the README (signoff 1.6c,
`.ci/run` in a fresh clone). Every transistor bench simulates presc_twdiv as the netlist extracted
from its layout and the other blocks as schematic netlists with junction areas and wire estimates.
Min and max are taken over the five corners, and typ is the tt figure.

| Row | Limit | Min | Typ | Max | Bench | Netlist |
|---|---|---|---|---|---|---|
| Division ratio at 2.0 GHz, tt (function_tt) | 3.99 to 4.01 | | 4.0025 | | div | extracted core |
| Division ratio at 1.0 GHz (div_1g0) | 3.99 to 4.01 | 3.9983 | 3.9988 | 4.0018 | div | extracted core |
| Division ratio at 1.5 GHz (div_1g5) | 3.99 to 4.01 | 3.9969 | 4.0017 | 4.0017 | div | extracted core |
| Division ratio at 2.0 GHz (div_2g0) | 3.99 to 4.01 | 3.9979 | 4.0025 | 4.0052 | div | extracted core |
| Output duty cycle at 2.0 GHz (duty) | 45 to 55 % | 50.26 % | 50.91 % | 51.10 % | div | extracted core |
| Supply current at 2.0 GHz, tt (idd) | at most 7.5 mA | | 4.60 mA | | div | extracted core |
| Powered-down current at ff_hot (ipd) | at most 2 uA | | | 0.25 uA | wake | extracted core |
| Wake-up time at 2.0 GHz (wake) | at most 50 ns | 6.60 ns | 6.60 ns | 7.78 ns | wake | extracted core |
| Division ratio at 2.0 GHz, 10 mismatch samples at tt (mismatch) | 3.99 to 4.01 | 3.9975 | | 4.0028 | div | extracted core |
| Division ratio after vdd ramps up (startup) | 3.99 to 4.01 | 3.9969 | 4.0023 | 4.0065 | power_up | extracted core |
| Phase margin of the self-bias loops (stability) | at least 45 deg | 102.4 deg | 113.5 deg | 118.5 deg | stability | extracted core |
| Model against transistors at 1.5 GHz, tt (model_agree) | at most 20 % | | 5.69 % | | model | model, extracted core |
| Division ratio at 2.5 GHz, slow corners (div_2g5_slow, stretch) | 3.99 to 4.01 | 3.9932 (ss_cold) | | 5.9153 (ss_hot), missed | div | extracted core |
| Sensitivity at 1.0 GHz, tt (model_sens_1g0, stretch) | at most 100 mV | | 20.82 mV | | model | model |

All inputs are 200 mVppd. The phase margin is that of the worst loop at each corner. Loops whose
gain stays below one (the converter's differential loop and the buffer's common-mode loop) are
reported as 180 deg and left out of the table.

The division ratio is the worst of 48 output periods after 40 ns, in input periods. Ratios differ
from 4 by the period jitter of the seeded noise sources of the benches. The duty cycle and supply
current are taken over the same periods. The wake-up time runs from the fall of pd to the first
output edge after which every period is four input periods within 5 %. The powered-down current is
the mean supply current over the 20 ns before pd falls.

## Sensitivity

![Least dividing input against frequency](sensitivity.png)

The least dividing input is the smallest EMF from which the output holds four input periods within
0.01 of an input period. The points are the transistor sweep of `make sensitivity`
(doc/sensitivity.csv), in steps of 25 mVppd up to 200 mVppd, with 48 output periods after 40 ns, so
each point is an upper bound to within 25 mVppd. The lines are the model of `make model-sensitivity`
(doc/model_sensitivity.csv). At ss_hot and 2.5 GHz neither the transistors nor the model divide.

| fin | tt, sweep | tt, model | ss_hot, sweep | ss_hot, model | ff_hot, sweep | ff_hot, model |
|---|---|---|---|---|---|---|
| 1.0 GHz | 25 or less | 20.82 | 25 or less | 15.43 | 75 | 64.87 |
| 1.5 GHz | 25 or less | 3.32 | 50 | 24.66 | 50 | 28.79 |
| 2.0 GHz | 50 | 30.81 | 100 | 88.40 | 25 or less | 16.04 |
| 2.5 GHz | 100 | 83.82 | none up to 200 | none up to 2000 | 100 | 87.13 |

All figures are in mVppd. The model bench also searches the chain on transistors at 1.5 GHz to 5 %
with its own shorter window, and finds 3.14 (tt), 23.31 (ss_hot) and 27.70 mVppd (ff_hot), against
which the model reads 5.69, 5.79 and 3.93 % apart.

Near 1.5 GHz at tt the core's own oscillation (0.7456 GHz, model bench) lies within 0.6 % of half the
input frequency, so the chain divides from a few millivolts. There the least dividing input is set
by the seeded noise against the 0.01 tolerance of the period, rather than by the core's locking range.

## Wake-up and power-down

![pd and out around wake-up at tt](wake.png)

pd and out at tt for a 2.0 GHz, 200 mVppd input, with time counted from the fall of pd (`make
records`, doc/wake.csv). While the bias lines settle, out carries a runt pulse to 1.24 V at 0.15 ns and
a slow excursion to 1.35 V between 2.9 and 4.7 ns. It divides cleanly from 6.6 ns, the wake-up time at
tt. The bias lines settle within 2 % in 6.1 to 7.1 ns over the corners (t_bias_ns of the wake bench).

## Waveforms

![Core phases and out at 2.0 GHz, tt](phases.png)

The four core phases and out at tt for a 2.0 GHz, 200 mVppd input, 40 to 44 ns into the run (`make
records`, doc/phases.csv). The phases move at 1.0 GHz and fall in the order i1, i2, i3, i4, each half
an input period after the one before, and out toggles at 0.5 GHz with a duty cycle of 50.9 %.

## Mismatch

Thirty fixed-seed mismatch samples at tt and 200 mVppd (`make mismatch`, doc/mismatch.md):

| fin | Ratio, mean | Ratio, sigma | Ratio, worst | Duty, mean | Duty, sigma |
|---|---|---|---|---|---|
| 1.0 GHz | 4.0001 | 0.0013 | 3.9980 | 50.49 % | 0.08 % |
| 2.0 GHz | 4.0000 | 0.0028 | 4.0044 | 50.89 % | 0.16 % |

## Period jitter

ngspice devices are silent in transient, so the benches add seeded noise currents across the core's
drain pairs and across both latches, sized from `.noise` of the blocks (design/noise.py). The period
jitter they cause is an estimate, not a simulated noise figure. From 200 mVppd it is 0.40 to 0.97 ps rms
over the corners and frequencies (jitter_ps of the division bench, CI run), and 0.51 ps (1.0 GHz) and
0.54 ps (2.0 GHz) mean over the thirty mismatch samples at tt.

## Real-number model

`model/prescaler.sv` is a real-number SystemVerilog model with the macro's ports (inp and inn as real
voltages, vdd, vss and ibias as reals, pd and out as logic), simulated in Verilator. It measures the
input frequency fin and the differential swing at the pins, forms the clock at the core as

    clock = CLOCK_LIMIT(fin) * tanh(INPUT_GAIN(fin) * swing / CLOCK_LIMIT(fin))

and divides by four while the clock reaches LEAST_CLOCK(fin). Below that the output runs at half the
core's own frequency FREE_FREQUENCY, so a failure shows as a wrong period. out is low while pd is high
or the supply or bias is missing, and its first edge comes WAKE_DELAY after pd falls.

Every parameter comes from block runs that the model bench (`model`, meas/model.py) makes at the
corner it is called for. The buffer is run in the whole chain at 10 and 400 mVppd for its gain and
its limit, the core with the master-slave divider and converter is clocked by the buffer's own
limiter, whose gates are driven in series with the outputs of the first stage (input pins grounded),
so that the limiter sets the clock's common mode, source resistance and capacitance, and it is
searched for its least dividing clock to 7 %, one core run with no clock gives its own frequency, and
the wake bench gives the wake-up delay. A search run judges 16 output periods after 10 ns, where the
division rows judge 48 after 40 ns, so that the bench fits in CI. Where the core does not divide up to
the buffer's clock limit, the model takes a least clock 7 % above that limit. `model/verilator.py`
writes the parameters into `prescaler_parameters.svh` and builds the model with its testbench
(`model/bench.sv`, `verilator --binary --timing -Wall`). Values at tt (CI run):

| fin | Gain (pins to core) | Clock limit | Least clock | Model's least input |
|---|---|---|---|---|
| 1.0 GHz | 7.78 | 0.829 Vppd | 0.156 Vppd | 20.82 mVppd |
| 1.5 GHz | 7.30 | 0.828 Vppd | 0.0235 Vppd | 3.32 mVppd |
| 2.0 GHz | 6.60 | 0.824 Vppd | 0.193 Vppd | 30.81 mVppd |
| 2.5 GHz | 5.89 | 0.815 Vppd | 0.426 Vppd | 83.82 mVppd |

The core's own frequency is 0.7456 GHz and the wake-up delay 6.60 ns. The pins see 0.963 (2.5 GHz) to
0.978 (1.0 GHz) of the source EMF.

The same bench searches the whole chain on transistors at 1.5 GHz to 5 % and compares it with the
model's own search:

| Figure at 1.5 GHz, tt | Value |
|---|---|
| Least dividing input, transistors (whole chain, extracted core) | 3.137 mVppd |
| Clock at the core at that input, transistors | 0.0227 Vppd |
| Least dividing input, model | 3.315 mVppd |
| agree_pct = 100 abs(model / transistors - 1) | 5.69 % (limit 20 %) |

The model's sensitivity is 20.82 mVppd at 1.0 GHz against the stretch target of 100 mVppd. With the
input coupling capacitors drawn at 1 x 1 um in place of 12.25 x 12.25 um, the model bench at tt reads
959, 73 and 1164 mVppd at 1.0, 1.5 and 2.0 GHz (`make model-fault`, doc/model_fault.md).

## Layout

![presc_twdiv as drawn](presc_twdiv_layout.png)

presc_twdiv measures 35.25 x 84.65 um (2984 um2). It passes Magic and KLayout DRC and netgen LVS
against its schematic, and its extracted netlist (197 fF of wiring) is the one that every chain
bench simulates. The other blocks are not drawn.
