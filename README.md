# lubra-prescale

A divide-by-four/five prescaler hard macro on SKY130 for the 2.0 GHz frequency synthesizer of a TV
tuner. It takes the differential VCO signal, divides it by four, or by five while mc is high for a
pulse-swallow counter, and drives a CMOS clock into 20 fF. The first divide-by-two is a
travelling-wave divider after W. D. Kasperkovitz, "Frequency-dividers for ultra-high frequencies",
Philips Technical Review 38 (1978/79), section "Divider-by-two based on the travelling-wave
principle". Two resistively coupled lvt pairs are steered in turn by a clocked pair, so the drain and
gate waves step one position per half input period. The second divide-by-two is a CML master-slave
divider, whose clock is summed from the core's phases by small capacitors and a summing pair, so the
core's drains carry little load. Its four phases, one input period apart, feed a phase selector with
one CML flip-flop a phase. The modulus logic, synthesised on the kit's standard cells, moves the
selection by one phase in each output period while mc is high, which adds one input period to it. A
power-down pin parks the macro, and after enable out stays low until the bias has settled and then
starts with a whole pulse.

```
 inp/inn ──║──▶ presc_inbuf ──ckp/ckn──▶ presc_twdiv ──i1..i4──▶ presc_msdiv ──op/on, mp/mn──▶ presc_phsel ──selp/seln──▶ presc_cml2cmos ──▶ out
  50 ohm   MIM   two stages, limiting     fin/2, 4 phases         fin/4, 4 phases              1 of 4                    AC-coupled, 20 fF
                      ▲                         ▲                      ▲                        ▲  ▲ request[3:0]          │ clk
 ibias ──▶ presc_bias ┴── local bias currents ──┴──────────────────────┴────────────────────────┘  └──── presc_dmlogic ◀──┤
 pd ─────▶            └── pd, ready ──────────────────────────────────────────────────────────────────────── ▲ mc ─────▶ ┘
```

mc is taken at each falling edge of out, and high makes the next output period five input periods
long, so the swallow counter is clocked by the falling edge of out. Division by five is offered from
1.0 to 2.0 GHz, division by four up to 2.5 GHz.

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, the circuit of each block,
every figure over the corners, the sensitivity window and the real-number model. Every analog block is
hand-written SPICE for ngspice 45 on the kit's devices, one subcircuit a file in `cells/`, and the top
`prescaler` in `cells/prescaler.spice` carries the estimated wire loads between the blocks in one
subcircuit that the benches which rebuild part of the chain use too. The modulus logic is
SystemVerilog (`rtl/presc_dmlogic.sv`), mapped by Yosys on sky130_fd_sc_hd at build time and simulated
in every chain bench as the kit's transistors. Its own bench, its reset test, its flow, its planted
fault and the swallow bench are not built yet and stand in `signoff/pending`. The swallow row also
fails with the present converter: with mc changing from one output period to the next, the
converter's coupled input level follows the duty cycle, so out's edges move by more than 0.01 of an
input period, though each period holds the commanded count (datasheet, Division by five).

## Results

Figures of `signoff run signoff/prescaler.toml` (signoff 1.6c), as `.ci/run` made them in a fresh
clone in the run given under Commands. Every bench simulates the extracted travelling-wave core and
the other blocks as schematic netlists with junction areas and wire estimates, and the modulus logic
as the kit's cells. The worst value over the corners of each row is given. Ratios differ from the
modulus by the period jitter that the seeded noise sources of the benches cause, an estimate
(doc/datasheet.md, Period jitter), and with mc high by the phases' own spacing and delays.

| Row | Limit | Figure | Bench | Corner | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt | 3.99 to 4.01 | 4.0015 | div | tt | extracted core | met |
| div_1g0 | 3.99 to 4.01 | 3.9989 | div | ff_hot | extracted core | met |
| div_1g5 | 3.99 to 4.01 | 4.0019 | div | ss_cold | extracted core | met |
| div_2g0 | 3.99 to 4.01 | 4.0032 | div | ss_hot | extracted core | met |
| duty | 45 to 55 % | 51.20 % | div | ff_hot | extracted core | met |
| idd | at most 7.5 mA | 6.76 mA (6.77 mA with mc high, div5_tt run) | div | tt | extracted core | met |
| ipd | at most 2 uA | 0.192 uA | wake | ff_hot | extracted core | met |
| wake | at most 50 ns | 17.98 ns | wake | ss_cold | extracted core | met |
| mismatch | 3.99 to 4.01 | 4.0019 | div, 10 samples | tt | extracted core | met |
| startup | 3.99 to 4.01 | 4.0017 | power_up | ff_hot | extracted core | met |
| stability | at least 45 deg | 99.9 deg | stability | ss_cold | extracted core | met |
| model_agree | at most 20 % | 4.83 % | model | tt | model against extracted core | met |
| model_defaults_agree (the project's row: the model as shipped, with its own defaults) | at most 20 % | 4.83 % | model | tt | model against extracted core | met |
| div5_tt | 4.99 to 5.01 | 5.0050 | div | tt | extracted core | met |
| swallow | 0 periods off the command | not measured | | | | not built, pending; fails with the present converter |
| logic_bench, logic_reset, flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | | not measured | | | | not built, pending |
| div_2g5_slow (stretch) | 3.99 to 4.01 | 4.0032 (ss_hot), 4.0020 (ss_cold) | div | ss_cold, ss_hot | extracted core | met |
| model_sens_1g0 (stretch) | at most 100 mV | 29.07 mV | model | tt | model | met |

The core alone (`signoff run signoff/presc_twdiv.toml`, same run) passes DRC and LVS and reads
core_div 1.9984 to 2.0014 over the corners at 1.0, 1.5 and 2.0 GHz (limit 1.99 to 2.01) on its
extracted netlist. Its planted ring tap fault is caught by LVS, and it gives SIGNOFF PASS. The chain's
two planted circuit faults, the exchanged ladder (r = 0.65) and the input coupling capacitors drawn at
1 x 1 um, both fail function_tt (2.21 and 0.79 at tt, division bench on patched copies). The chain's
run ends SIGNOFF OPEN: the swallow bench, the modulus logic's bench, reset test, flow and planted
fault are not built yet. Each of them stands in `signoff/pending`, which the
run prints, and nothing else fails.

Records outside CI, each named with its make target:

| Record | Figure | Target | Status |
|---|---|---|---|
| division by five, 1.0 and 2.0 GHz, every corner (`make div5`, doc/div5.md) | worst period 4.9946 to 5.0078 | 4.99 to 5.01 (the band of div5_tt) | met in all 10 runs |
| request margin at ss_cold, 2.0 GHz (same run) | 728 ps | at least 150 ps | met |
| idd at tt, 2.0 GHz, mc high (same run) | 6.77 mA | at most 7.0 mA | met |
| idd at tt, 2.0 GHz, mc low (CI run above) | 6.76 mA | at most 7.0 mA | met |
| park, pd rising at four points of the output period, tt and ss_cold (`make park`, doc/park.md) | no rising edge on out after pd in 8 runs | none | met |
| first pulse after wake-up at ss_cold, 2.0 and 2.5 GHz (`make first-pulse`, doc/first_pulse.md) | 100.9 and 101.7 % of the second pulse | at least 90 % | met |
| worst period from 200 mVppd, every corner, mc low (CI run above) | 3.9980 to 4.0032 (div, 1.0 to 2.5 GHz), 3.9990 to 4.0017 (power_up) | 3.995 to 4.005 | met |
| duty, every corner, mc low (CI run above) | 49.80 to 51.20 % | 47 to 53 % | met |
| wake, every corner (CI run above) | 13.18 to 17.98 ns | at most 25 ns | met |
| runts after pd falls, every corner (CI run above) | 0 at every corner | 0 | met |
| headroom of the phase flip-flops' clocked devices at ss_cold (selector deck, design/phsel.toml, on the earlier selector with the same flip-flops) | master's track device 0.044 V while the reference side conducts | Vdsat + 50 mV | missed, the flip-flops divide correctly there |
| divider's load on a core drain (`make design`) | 14.4 fF at most, ss_hot | at most 15 fF | met, before the selector |
| core step at 2.5 GHz, heaviest step, ss_hot (`make design`) | 78 ps | at most 160 ps | met, before the selector |
| critical switching time at ff_cold and ff_hot (`make design`) | 4.76 and 2.67 times the measured clock's ramp | at least 2 | met, before the selector |
| core's own frequency at ss_hot (`make sensitivity`) | 0.765 GHz (0.927 at tt, 1.116 at ff_hot) | at least 0.85 GHz | missed, three attempts in doc/failures.md |
| least dividing input, 1.0 to 2.5 GHz (`make sensitivity`, doc/sensitivity.csv) | 10 or less to 75.2 mVppd at 20 of 21 points, 106.2 mVppd at ss_hot and 2.5 GHz | at most 100 mVppd | missed at ss_hot, 2.5 GHz, three attempts in doc/failures.md |
| least dividing input at 2.0 GHz (same run) | 11.2 (tt), 39.9 (ss_hot), 18.9 mVppd (ff_hot) | at most 50 mVppd | met |
| crossed corners (`make crossings`, doc/crossings.md) | ratio 3.9978 to 4.0017, phase margin at least 101.8 deg, no runts | | every case divides, before the selector |
| model against the sensitivity window at tt, ss_hot and ff_hot, 1.0 to 2.5 GHz (`make model-sensitivity`, doc/model_sensitivity.csv) | within 0.5 to 6.0 % of the window at 10 of 11 points where the window has a figure, 39.0 % at tt and 2.0 GHz (6.85 against 11.22 mVppd) | | recorded |
| model bench with the coupling capacitors at 1 x 1 um (`make model-fault`, doc/model_fault.md) | model sensitivity from 27.2 to 1227 mVppd at 1.0 GHz, 11.3 to 458 at 1.5 GHz, 10.6 to 383 at 2.0 GHz (tt) | | recorded before the selector |
| mismatch, 30 samples at tt (`make mismatch`, doc/mismatch.md) | ratio worst 3.9980 at 1.0 GHz, 4.0044 at 2.0 GHz | | made on the design before the summing pair, not made again |

"Before the selector" marks a record of the design before the phase selector and the logic joined
the chain, which has not been made again. The records of the divider's load and the core's step come
from the core and the master-slave divider alone, which the selector loads only through the
master-slave divider's outputs.

## Commands

    make sim                # the chain at tt with mc low and high: division, duty cycle, supply current, request margin
    make test               # unit tests and signoff run on every configuration in signoff/
    make logic              # the modulus logic mapped by Yosys and typed out as SPICE, under build/logic
    make layout             # the core's GDS from its Magic script, and its extracted netlist, under build/
    make design             # the core's analysis
    make sensitivity        # the sensitivity window, 1.0 to 2.5 GHz at tt, ss_hot and ff_hot (doc/sensitivity.csv)
    make mismatch           # 30 mismatch samples at 1.0 and 2.0 GHz, tt (doc/mismatch.md)
    make crossings          # the crossed process, supply, temperature and resistor corners (doc/crossings.md)
    make model-sensitivity  # the model bench at tt, ss_hot and ff_hot against the window (doc/model_sensitivity.csv)
    make model-fault        # the model bench on a patched clone with the coupling capacitors at 1 x 1 um (doc/model_fault.md)
    make model-defaults     # the model's parameter defaults typed out from the model bench's tt run of make test
    make div5               # division by five at 1.0 and 2.0 GHz, every corner, with the request margin (doc/div5.md)
    make park               # pd rising at four points of the output period, tt and ss_cold (doc/park.md)
    make first-pulse        # the first pulse after wake-up at ss_cold, 2.0 and 2.5 GHz (doc/first_pulse.md)
    make records            # phase and wake-up waveforms at tt for the datasheet (doc/phases.csv, doc/wake.csv)
    make plots              # the datasheet's plots from the records in doc/, with matplotlib
    make picture            # the core's layout picture, drawn by the klayout module of $PYTHON_EXE

`make sim` and `make test` set up and run everything on a fresh machine. `make sim` prints the rows
that signoff sim judges at tt and then a table of every run's figures. signoff sim exits 1 whenever
a row is missed, so make ignores its status, and the table fails where a run gave no figures.
The records are made outside CI, each from `signoff sim` runs, and `JOBS=N` sets the runs they start
at once. `make test` builds the logic, then runs the unit tests beside the sign-off runs, and starts
the core's configuration once the chain's run has reached its planted faults. `.ci/run` runs `make
test` on a fresh clone, and with an empty HOME on 8 cores the last run took 24 min 18 s (30 min
aim), and the four before it 22 min 43 s, 22 min 41 s, 18 min 4 s and 19 min 18 s, with the same
figures. `make sim` in the same clone took 4 min and exited 0. The
last run's model bench wrote at tt the parameter set that the model's defaults hold, and `make
model-defaults` on it changed nothing.
Before the logic's registers, the noise hold and the core's netlist were changed (doc/failures.md,
Benches) it took 54 min 24 s.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `make layout` also takes the core's extracted netlist from `signoff extract`. |
| ngspice 45 | every bench, through signoff |
| Verilator 5.046 | the real-number model, in its unit tests and in the model bench |
| Python 3.11 with numpy, scipy and pytest | measurement module, model bench, core analysis and unit tests, installed by the Makefile in `.venv` |
| matplotlib | the datasheet's plots (`make plots` installs it in `.venv`), outside CI |
| SKY130 kit under `$PDK_ROOT` | device models, device generators, DRC decks, and the sky130_fd_sc_hd cells of the modulus logic, of the release flip-flop in presc_cml2cmos and of the benches' pd and mc drivers |
| Yosys | maps the modulus logic on sky130_fd_sc_hd with the typical Liberty (`make logic`), so the chain simulates it as the kit's transistors |
| Icarus Verilog 13 | steps the modulus logic's RTL through every pointer state in its unit tests |
| Magic, netgen and KLayout | the core's layout, its DRC, LVS and extraction, through signoff, and its picture |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and the top |
| benches/ | division, wake, power_up and stability decks, the model bench's buffer and clocked-core decks, and the phase and park records' decks |
| meas/ | measurement module, the model bench, the record and plot scripts |
| model/ | the real-number model, whose parameter defaults are the model bench's tt set, its Verilator testbench, the Python wrapper that builds and runs it, and the script that types the defaults out |
| design/ | the core's analysis, its device fit decks, the noise sizing of the benches, the phase selector's pattern and move decks, and the configurations of the sensitivity window, the crossed corners and the records |
| rtl/ | the modulus logic, its Yosys script, the script that types its gate netlist out as SPICE, and its step deck |
| layout/ | the core's Magic script, the merging of its extracted fingers and its picture script |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests, cases/ with the model's fixed parameter set and a small Yosys netlist, and faults/ with the planted test bugs |
| doc/ | datasheet, plots, design review tables, failure notes, and the records |
