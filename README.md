# lubra-prescale

A divide-by-four prescaler hard macro on SKY130 for the 2.0 GHz frequency synthesizer of a TV tuner.
It takes the differential VCO signal, divides it by four and drives a CMOS clock into 20 fF. The
first divide-by-two is a travelling-wave divider after W. D. Kasperkovitz, "Frequency-dividers for
ultra-high frequencies", Philips Technical Review 38 (1978/79), section "Divider-by-two based on the
travelling-wave principle". Two resistively coupled lvt pairs are steered in turn by a clocked pair,
so the drain and gate waves step one position per half input period. The second divide-by-two is a
CML master-slave divider. A power-down pin parks the macro, and the output is good again within a few
nanoseconds of enable.

```
 inp/inn ──║──▶ presc_inbuf ──ckp/ckn──▶ presc_twdiv ──i1 i2 i3 i4──▶ presc_msdiv ──op/on──▶ presc_cml2cmos ──▶ out
  50 ohm   MIM   self-biased              fin/2, 4 phases              fin/4, CML                AC-coupled, 20 fF
                      ▲                         ▲                          ▲                           ▲
 ibias ──▶ presc_bias ┴── local bias currents ──┴──────────────────────────┴─────────── pd, pdb ───────┘
 pd ─────▶
```

The datasheet, with pins, operating conditions, every figure over the corners, the sensitivity
curve and the model, is doc/datasheet.md.

Every block is hand-written SPICE for ngspice 45 on the kit's devices, one subcircuit a file in
`cells/`. The top `prescaler` is in `cells/prescaler.spice` and carries the estimated wire loads
between the blocks.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, vss is the substrate |
| inp, inn | input | VCO signal, AC-coupled inside |
| ibias | input | 100 uA sunk from an external current source |
| pd | input | CMOS, high for power-down |
| out | output | CMOS clock at fin/4 into 20 fF, held low in power-down |

## Results

Figures of `signoff run signoff/prescaler.toml` (signoff 1.6c), as `.ci/run` made them in a fresh
clone in the run of 27 min 44 s given under Commands. Every bench simulates the extracted
travelling-wave core (see Drawn core) and the other blocks as schematic netlists with junction areas
and wire estimates. The worst value over the corners of each row is given. Ratios differ from 4 by
the period jitter that the seeded noise sources of the benches cause, 0.40 to 0.97 ps rms over the
corners at 200 mVppd.

| Row | Limit | Figure | Bench | Corner | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt | 3.99 to 4.01 | 4.0025 | div | tt | extracted core | met |
| div_1g0 | 3.99 to 4.01 | 4.0018 | div | ss_cold | extracted core | met |
| div_1g5 | 3.99 to 4.01 | 3.9969 | div | ss_hot | extracted core | met |
| div_2g0 | 3.99 to 4.01 | 4.0052 | div | ss_hot | extracted core | met |
| duty | 45 to 55 % | 51.10 % | div | ff_hot | extracted core | met |
| idd | at most 7.5 mA | 4.60 mA | div | tt | extracted core | met |
| ipd | at most 2 uA | 0.25 uA | wake | ff_hot | extracted core | met |
| wake | at most 50 ns | 7.78 ns | wake | ss_cold | extracted core | met |
| mismatch | 3.99 to 4.01 | 4.0028 | div, 10 samples | tt | extracted core | met |
| startup | 3.99 to 4.01 | 4.0065 | power_up | ss_hot | extracted core | met |
| stability | at least 45 deg | 102.4 deg | stability | ss_cold | extracted core | met |
| model_agree | at most 20 % | 5.69 % | model | tt | model against extracted core | met |
| div_2g5_slow (stretch) | 3.99 to 4.01 | 5.9153 | div | ss_hot | extracted core | missed (ss_cold 3.9932) |
| model_sens_1g0 (stretch) | at most 100 mV | 20.82 mV | model | tt | model | met |

The core alone (`signoff run signoff/presc_twdiv.toml`, same run) passes DRC and LVS (20 devices,
9 ports), extracts 197 fF of wiring, and its core bench reads core_div from 1.9974 to 2.0045 over the
corners at 1.0, 1.5 and 2.0 GHz (limit 1.99 to 2.01). The planted ring tap fault is caught by LVS.

Three circuit faults are planted in the chain's configuration. The input coupling capacitors drawn at
1 x 1 um (coupling_small) are caught by div_2g0, which reads 2.04 (ff_hot) to 6.59 (ss_hot) with them
in the same run, and they move the model's sensitivity (see Model). The exchanged ladder planted
against div_2g0 is caught at ff_hot (1.16) and ff_cold (1.29). The same patch planted against
function_tt is not caught, because the chain still divides at tt at 2.0 GHz with it, and it stays
listed as a miss in `signoff/pending`, which lists every row and part that is not met and which the
run prints.

The division bench also prints the differential clock at the core, 0.59 to 0.72 Vppd over the corners
from 200 mVppd (clock_swing_vppd), the summed clock of the master-slave divider at the end of its half
periods, 0.26 Vppd at ff_hot to 0.47 Vppd at ss_cold below 2.5 GHz (latch_clock_end_vppd), and the
pin swing, 0.193 to 0.196 Vppd (input_vppd). The wake bench prints the time for the last bias line to
settle within 2 %, 6.1 to 7.1 ns (t_bias_ns).

Records outside CI, each named with its make target:

| Record | Figure | Target | Status |
|---|---|---|---|
| worst period from 200 mVppd, every corner (CI run above) | 3.9969 to 4.0052 (div), 4.0065 (power_up, ss_hot) | 3.995 to 4.005 | missed at 2.0 GHz at ss_hot (div, power_up) and ss_cold (power_up), three attempts in doc/failures.md |
| duty, every corner (CI run above) | 50.0 to 51.1 % | 47 to 53 % | met |
| wake, every corner (CI run above) | 6.6 to 7.8 ns | at most 25 ns | met |
| idd at tt, 2.0 GHz (CI run above) | 4.60 mA (5.27 mA at ff_hot) | at most 5 mA | met at tt, the specification's corner |
| least dividing input (`make sensitivity`, doc/sensitivity.csv) | 25 to 100 mVppd at 11 of 12 points | at most 100 mVppd | missed at ss_hot, 2.5 GHz, where the chain does not divide |
| mismatch, 30 samples at tt (`make mismatch`, doc/mismatch.md) | ratio worst 3.9980 at 1.0 GHz, 4.0044 at 2.0 GHz | | recorded |
| crossed corners (`make crossings`, doc/crossings.md) | ratio 3.9988 to 4.0053, phase margin at least 101.8 deg | | every case divides |
| model's least dividing input (`make model-sensitivity`, doc/model_sensitivity.csv) | 3.32 to 88.40 mVppd at 11 of 12 points, none at ss_hot, 2.5 GHz | at most 100 mVppd | missed at ss_hot, 2.5 GHz, as on transistors |
| model against transistors at 1.5 GHz (same run) | 5.69 % (tt), 5.79 % (ss_hot), 3.93 % (ff_hot) | at most 20 % | met |
| model bench with the coupling capacitors at 1 x 1 um (`make model-fault`, doc/model_fault.md) | model sensitivity from 20.8 to 959 mVppd at 1.0 GHz, 3.32 to 73 at 1.5 GHz, 30.8 to 1164 at 2.0 GHz (tt) | | recorded |

## Design notes

The input buffer has two stages. The first is AC-coupled through 0.3 pF MIM capacitors into a wide lvt
pair with 850 ohm loads and no shared resistor, self-biased from its own output common mode, for a
gain of about 3.8 at tt. The second is DC-coupled, with 378 ohm loads under a shared 411 ohm
resistor, so it limits, and the shared resistor puts the clock's common mode at 1.08 V at ss_cold
(core stack table), where the core's tail needs it. The clock at the core at 1.0 GHz is 0.60 to 0.72 Vppd
from 200 mVppd over the five corners (CI run), and 0.45 (ff_hot), 0.57 (ss_hot) and 0.57 Vppd (tt)
from 100 mVppd (`make sensitivity` run), against the target of 0.45 to 0.8 Vppd.

The core's coupling ratio is r = 0.35 (Rbl = 1.3 kohm, Ra = 0.7 kohm, Rc = 2.0 kohm, 1.0 mA tail).
The paper's bipolar value of 0.75 does not hold the state with MOS pairs, because the holding pair's
gain (1 - r) gm Rc falls below one. The core's analysis in design/ models the ladder and the switching
of the paper's fig. 10 and 11 with a sine clock of the measured swing, loads each drain with its own
14 fF, 20 fF of extracted wiring and the master-slave divider's summing capacitor (13 fF while the two
summed phases move together, 62 fF while they move apart), and tabulates the clock path's stack at
ss_cold and 1.62 V against Vdsat + 50 mV. Its criterion (critical switching time at least twice the
clock's switching time at 1.0 GHz at both fast corners) now picks r = 0.30, as its sine clock switches
for a whole half period at ff_hot; the drawn core keeps 0.35, for the reasons in the failure notes.
At ss_cold the tail keeps 0.199 V and T5 0.223 V against 0.200 and 0.192 V, and the tail carries
0.80 mA there.

The master-slave divider forms (i1 + i2) and (i3 + i4) on two summing nodes through 62 fF MIM
capacitors, and each latch has one clocked pair on them, so each latch output moves once a half
period. The summing nodes are biased through 36 kohm from a clock bias derived from vss: an lvt diode,
a copy of the clocked device, on a copy of the latch tail, plus a resistor lift. Each hold device is
twice as wide as its track device, so a latch holds through the clock crossing. The division bench
prints the summed clock at the end of its half periods as latch_clock_end_vppd.

The converter's inverters are each biased by two equal resistors, one from their own output and one
from the other stage's output, so their self-bias loops split into a common-mode and a differential
loop. The stability bench reports both, and the input buffer's common-mode loop. A loop whose gain
stays below one over frequency cannot ring and is reported as 180 degrees. That holds for the
converter's differential loop and for the buffer's common-mode loop, whose output level is fixed by
its tail current.

The design failures met on the way, each with its cause and fix, and the reviews of the plan with the
test or run that covers each finding are kept in doc/, with the records of the sensitivity sweep, the
mismatch samples and the crossed corners.

## Model

`model/prescaler.sv` is a real-number SystemVerilog model of the macro with its ports, simulated in
Verilator. The clock at the core is the input swing times the buffer's gain at fin, limited by a
tanh. The core divides while that clock reaches its least dividing swing at fin and otherwise runs at
its own frequency, so a failure shows as a wrong period, and the first good edge comes a wake-up
delay after pd falls. `model/verilator.py` builds it with a generated parameter file and runs its
testbench, `model/bench.sv`.

The bench `model` (meas/model.py) makes the parameters from block runs at the corner it is called
for, through the netlists that signoff hands it: the buffer in the chain at 10 and 400 mVppd at 1.0,
1.5, 2.0 and 2.5 GHz, a search of the core with the master-slave divider and converter for its least
dividing clock, which comes from the buffer's own limiter with a sine in series with the outputs of
the first stage at its gates, one core run with no clock for its own frequency, and the wake bench.
It then searches the whole chain on transistors for its least dividing input at 1.5 GHz to 5 %, runs
the model's own search in Verilator, and prints agree_pct. A search run judges 16 output periods
after 10 ns, so that the bench fits in CI. At tt (CI run) the model needs 3.32 mVppd at 1.5 GHz
against 3.14 mVppd for the transistors (5.69 %), and 20.82 mVppd at 1.0 GHz. At tt 1.5 GHz lies
within 0.6 % of twice the core's own frequency (0.7456 GHz), so both figures are set by the seeded
noise against the tolerance of the period.

With the input coupling capacitors drawn at 1 x 1 um (`make model-fault`, doc/model_fault.md, at
tt), the buffer's gain falls from between 5.9 and 7.8 to between 0.16 and 0.35, and the model's
least dividing input rises from 20.8 to 959 mVppd at 1.0 GHz, from 3.32 to 73 mVppd at 1.5 GHz and
from 30.8 to 1164 mVppd at 2.0 GHz, the first and last far above the 200 mVppd of the division rows.
On transistors the same slip fails div_2g0 at every corner, and the chain's own search at 1.5 GHz
reads 193 mVppd, which the model then misses by 62 %.

## Drawn core

presc_twdiv is drawn by `layout/presc_twdiv.tcl` in Magic from the kit's device generators, and
`make layout` writes `build/layout/presc_twdiv.gds`. T1 to T4 are split into two units each and
placed ABCD over DCBA about a common centroid, with a dummy at each end of both rows. T5 and T6 are
placed ABBA with end dummies, and the tail sits beside its diode with a dummy at each end. The twelve
poly resistors form one array of two mirrored rows, phases 1 and 2 above the pairs and phases 3 and 4
below, each row with a dummy at both ends. Every ring connection crosses the whole bundle of ring
tracks, so the eight ring nets carry equal lengths of wire. A grounded track separates b1 from b3,
the only neighbouring ring nets in antiphase. vss alone taps the substrate, through a ring around
the cell and a tap row between each group of devices.

Ra is drawn 4.89 um long against the 4.886 um of the design, because the generator and Magic's
extraction give resistor lengths in steps of 0.01 um. The schematic carries the drawn value. The schematic has no wire loads, because the
extracted netlist carries them.

![presc_twdiv as drawn](doc/presc_twdiv_layout.png)

The picture is written by `make picture` (layout/picture.py, with KLayout and the kit's layer
colours) from the GDS of `make layout`: the Rc, Rbl and Ra array of phases 1 and 2 at the top, T1 to
T4 about the ring bundle, the array of phases 3 and 4, then T5 and T6 and the tail at the bottom.

`signoff/presc_twdiv.toml` checks the core alone with Magic and KLayout DRC, netgen LVS and Magic's
capacitance extraction, and runs the core bench on the extracted netlist. Its planted fault lands
the gate of T1 on the ring node b2 in the layout script, which LVS must catch.

## Commands

    make sim                # the chain at tt: division, duty cycle and supply current
    make layout             # the core's GDS from its Magic script, under build/
    make test               # unit tests and signoff run on every configuration in signoff/
    make design             # the core's analysis
    make sensitivity        # least dividing input over 1.0 to 2.5 GHz at tt, ss_hot and ff_hot (doc/sensitivity.csv)
    make mismatch           # 30 mismatch samples at 1.0 and 2.0 GHz, tt (doc/mismatch.md)
    make crossings          # the crossed process, supply, temperature and resistor corners (doc/crossings.md)
    make model-sensitivity  # the model bench at tt, ss_hot and ff_hot (doc/model_sensitivity.csv)
    make model-fault        # the model bench on a patched clone with the coupling capacitors at 1 x 1 um (doc/model_fault.md)
    make records            # phase and wake-up waveforms at tt for the datasheet (doc/phases.csv, doc/wake.csv)
    make plots              # the datasheet's plots from the records in doc/, with matplotlib
    make picture            # the core's layout picture, drawn by the klayout module of $PYTHON_EXE

The records are made outside CI, each from `signoff sim` runs; `JOBS=N` sets the cores that the
division sweeps use. `make test` runs the unit tests beside the sign-off runs, and starts the core's
configuration once the chain's run has reached its planted faults, which leave most cores idle.
`.ci/run` runs `make test` on a fresh clone; with an empty HOME on 8 cores the last run took
27 min 44 s. Three earlier runs, before the model bench's core runs were clocked by the buffer's
limiter, took 21 min 44 s, 24 min 21 s and 27 min 4 s, and the first run with the limiter 31 min
59 s (doc/failures.md, Model bench).

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every bench, through signoff |
| Verilator 5.046 | the real-number model, in its unit tests and in the model bench |
| Python 3.11 with numpy, scipy and pytest | measurement module, model bench, core analysis and unit tests, installed by the Makefile in `.venv` |
| matplotlib | the datasheet's plots (`make plots` installs it in `.venv`), outside CI |
| SKY130 kit under `$PDK_ROOT` | device models, device generators, DRC decks and the sky130_fd_sc_hd inverter that drives pd in the benches |
| Magic, netgen and KLayout | the core's layout, its DRC, LVS and extraction, through signoff, and its picture |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and the top |
| benches/ | division, wake, power_up and stability decks, the model bench's buffer and clocked-core decks, and the phase record's deck |
| meas/ | measurement module, the model bench, the record and plot scripts |
| model/ | the real-number model, its Verilator testbench and the Python wrapper that builds and runs it |
| design/ | the core's analysis, its device fit decks, the noise sizing of the benches and the configurations of the crossed corners and the records |
| layout/ | the core's Magic script and its picture script |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests, cases/ with the model's fixed parameter set, and faults/ with the planted test bugs |
| doc/ | datasheet, plots, design review tables, failure notes, and the records |
