# lubra-prescale

A divide-by-four prescaler hard macro on SKY130 for the 2.0 GHz frequency synthesizer of a TV tuner.
It takes the differential VCO signal, divides it by four and drives a CMOS clock into 20 fF. The
first divide-by-two is a travelling-wave divider after W. D. Kasperkovitz, "Frequency-dividers for
ultra-high frequencies", Philips Technical Review 38 (1978/79), section "Divider-by-two based on the
travelling-wave principle". Two resistively coupled lvt pairs are steered in turn by a clocked pair,
so the drain and gate waves step one position per half input period. The second divide-by-two is a
CML master-slave divider, whose clock is summed from the core's phases by small capacitors and a
summing pair, so the core's drains carry little load. A power-down pin parks the macro, and after
enable out stays low until the bias has settled and then starts with a whole pulse.

```
 inp/inn ──║──▶ presc_inbuf ──ckp/ckn──▶ presc_twdiv ──i1 i2 i3 i4──▶ presc_msdiv ──op/on──▶ presc_cml2cmos ──▶ out
  50 ohm   MIM   two stages, limiting     fin/2, 4 phases              summing pair,             AC-coupled, 20 fF
                      ▲                         ▲                      fin/4, CML                  ▲       ▲
 ibias ──▶ presc_bias ┴── local bias currents ──┴──────────────────────────┴─────────── pd, pdb ───┘ ready ┘
 pd ─────▶
```

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, the circuit of each block,
every figure over the corners, the sensitivity window and the real-number model. Every block is
hand-written SPICE for ngspice 45 on the kit's devices, one subcircuit a file in `cells/`, and the top
`prescaler` in `cells/prescaler.spice` carries the estimated wire loads between the blocks. The
divide-by-five mode of the locked limits (div5_tt, swallow and the modulus logic's rows) is not built
yet and stands in `signoff/pending`.

## Results

Figures of `signoff run signoff/prescaler.toml` (signoff 1.6c), as `.ci/run` made them in a fresh
clone in the run of 23 min 32 s given under Commands. Every bench simulates the extracted
travelling-wave core and the other blocks as schematic netlists with junction areas and wire
estimates. The worst value over the corners of each row is given. Ratios differ from 4 by the period
jitter that the seeded noise sources of the benches cause, 0.30 to 0.57 ps rms over the corners at
200 mVppd, an estimate (doc/datasheet.md, Period jitter).

| Row | Limit | Figure | Bench | Corner | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt | 3.99 to 4.01 | 3.9986 | div | tt | extracted core | met |
| div_1g0 | 3.99 to 4.01 | 3.9989 | div | ff_hot | extracted core | met |
| div_1g5 | 3.99 to 4.01 | 4.0022 | div | ss_hot | extracted core | met |
| div_2g0 | 3.99 to 4.01 | 4.0026 | div | ss_cold | extracted core | met |
| duty | 45 to 55 % | 51.14 % | div | ff_hot | extracted core | met |
| idd | at most 7.5 mA | 4.87 mA | div | tt | extracted core | met |
| ipd | at most 2 uA | 0.165 uA | wake | ff_hot | extracted core | met |
| wake | at most 50 ns | 16.80 ns | wake | ss_hot | extracted core | met |
| mismatch | 3.99 to 4.01 | 3.9979 | div, 10 samples | tt | extracted core | met |
| startup | 3.99 to 4.01 | 4.0026 | power_up | ss_cold | extracted core | met |
| stability | at least 45 deg | 102.4 deg | stability | ss_cold | extracted core | met |
| model_agree | at most 20 % | 14.91 % | model | tt | model against extracted core | met |
| div5_tt | 4.99 to 5.01 | 3.9986 | div | tt | extracted core | not built, pending |
| swallow, logic_bench, logic_reset, flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | | not measured | | | | not built, pending |
| div_2g5_slow (stretch) | 3.99 to 4.01 | 3.9951 | div | ss_hot | extracted core | met (ss_cold 4.0023) |
| model_sens_1g0 (stretch) | at most 100 mV | 27.17 mV | model | tt | model | met |

The core alone (`signoff run signoff/presc_twdiv.toml`, same run) passes DRC and LVS and reads
core_div 1.9980 to 2.0018 over the corners at 1.0, 1.5 and 2.0 GHz (limit 1.99 to 2.01) on its extracted
netlist. Its planted ring tap fault is caught by LVS, and it gives SIGNOFF PASS. The chain's two
planted circuit faults, the exchanged ladder (r = 0.65) and the input coupling capacitors drawn at
1 x 1 um, both fail function_tt (1.96 and 4.47 at tt, division bench on patched copies), and the
coupling slip moves the model's sensitivity (doc/model_fault.md). The chain's run ends SIGNOFF OPEN,
because the divide-by-five mode, its swallow bench and the modulus logic's rows and fault are not
built yet. Each of them stands in `signoff/pending`, which the run prints, and nothing else fails.

Records outside CI, each named with its make target:

| Record | Figure | Target | Status |
|---|---|---|---|
| worst period from 200 mVppd, every corner (CI run above) | 3.9951 to 4.0026 (div, 1.0 to 2.5 GHz), 3.9986 to 4.0026 (power_up) | 3.995 to 4.005 | met |
| duty, every corner (CI run above) | 50.22 to 51.14 % | 47 to 53 % | met |
| wake, every corner (CI run above) | 12.62 to 16.80 ns | at most 25 ns | met |
| runts after pd falls, every corner (CI run above) | 0 at every corner | 0 | met |
| idd at tt, 2.0 GHz (CI run above) | 4.87 mA (5.57 mA at ff_hot) | at most 5.0 mA | met |
| divider's load on a core drain (`make design`) | 14.4 fF at most, ss_hot | at most 15 fF | met |
| core step at 2.5 GHz, heaviest step, ss_hot (`make design`) | 78 ps | at most 160 ps | met |
| critical switching time at ff_cold and ff_hot (`make design`) | 4.76 and 2.67 times the measured clock's ramp | at least 2 | met |
| core's own frequency at ss_hot (`make sensitivity`) | 0.765 GHz (0.927 at tt, 1.116 at ff_hot) | at least 0.85 GHz | missed, three attempts in doc/failures.md |
| least dividing input, 1.0 to 2.5 GHz (`make sensitivity`, doc/sensitivity.csv) | 10 or less to 75.2 mVppd at 20 of 21 points, 109.4 mVppd at ss_hot and 2.5 GHz | at most 100 mVppd | missed at ss_hot, 2.5 GHz, three attempts in doc/failures.md |
| least dividing input at 2.0 GHz (same run) | 10 or less (tt), 37.7 (ss_hot), 20.0 mVppd (ff_hot) | at most 50 mVppd | met |
| 1.0 GHz from 100 mVppd at ff_hot (division bench, signoff sim) | 3.9973 | divides | met |
| crossed corners (`make crossings`, doc/crossings.md) | ratio 3.9978 to 4.0017, phase margin at least 101.8 deg, no runts | | every case divides |
| model against the sensitivity window (`make model-sensitivity`, doc/model_sensitivity.csv) | 1.7 to 47 % at the 10 points with a measured window figure | | recorded |
| model bench against the chain at 1.5 GHz (same run) | 14.91 % (tt), 8.84 % (ss_hot), 6.55 % (ff_hot) | at most 20 % | met |
| model bench with the coupling capacitors at 1 x 1 um (`make model-fault`, doc/model_fault.md) | model sensitivity from 27.2 to 1227 mVppd at 1.0 GHz, 11.3 to 458 at 1.5 GHz, 10.6 to 383 at 2.0 GHz (tt) | | recorded |
| mismatch, 30 samples at tt (`make mismatch`, doc/mismatch.md) | ratio worst 3.9980 at 1.0 GHz, 4.0044 at 2.0 GHz | | made on the design before the summing pair, not made again |

## Commands

    make sim                # the chain at tt: division, duty cycle and supply current
    make test               # unit tests and signoff run on every configuration in signoff/
    make layout             # the core's GDS from its Magic script, under build/
    make design             # the core's analysis
    make sensitivity        # the sensitivity window, 0.5 to 3.5 GHz at tt, ss_hot and ff_hot (doc/sensitivity.csv)
    make mismatch           # 30 mismatch samples at 1.0 and 2.0 GHz, tt (doc/mismatch.md)
    make crossings          # the crossed process, supply, temperature and resistor corners (doc/crossings.md)
    make model-sensitivity  # the model bench at tt, ss_hot and ff_hot against the window (doc/model_sensitivity.csv)
    make model-fault        # the model bench on a patched clone with the coupling capacitors at 1 x 1 um (doc/model_fault.md)
    make records            # phase and wake-up waveforms at tt for the datasheet (doc/phases.csv, doc/wake.csv)
    make plots              # the datasheet's plots from the records in doc/, with matplotlib
    make picture            # the core's layout picture, drawn by the klayout module of $PYTHON_EXE

`make sim` and `make test` set up and run everything on a fresh machine. The records are made outside
CI, each from `signoff sim` runs, and `JOBS=N` sets the runs they start at once. The sensitivity
window took 74 min with JOBS=5 on 8 cores. `make test` runs the unit tests beside the sign-off runs,
and starts the core's configuration once the chain's run has reached its planted faults. `.ci/run`
runs `make test` on a fresh clone, and with an empty HOME on 8 cores the last run took 23 min 32 s
and the one before it 23 min 49 s. An earlier run of the same circuits, with the model bench listed
after the division runs and the core bench settling for 40 ns, took 25 min 45 s.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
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
| model/ | the real-number model, its Verilator testbench and the Python wrapper that builds and runs it |
| design/ | the core's analysis, its device fit decks, the noise sizing of the benches, the phase selector's pattern and move decks, and the configurations of the sensitivity window, the crossed corners and the records |
| rtl/ | the modulus logic, its Yosys script, the script that types its gate netlist out as SPICE, and its step deck |
| layout/ | the core's Magic script and its picture script |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests, cases/ with the model's fixed parameter set and a small Yosys netlist, and faults/ with the planted test bugs |
| doc/ | datasheet, plots, design review tables, failure notes, and the records |
