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

Figures of `signoff run signoff/prescaler.toml` (signoff 1.6c), as `.ci/run` made them in a fresh clone, on the schematic netlists with junction
areas and wire estimates. The worst value over the corners of each row is given. Ratios differ from 4
by the period jitter that the seeded noise sources of the benches cause, up to 7 ps at 1.0 GHz and
4 ps at 2.0 GHz.

| Row | Limit | Figure | Bench | Corner | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt | 3.99 to 4.01 | 4.0037 | div | tt | schematic | met |
| div_1g0 | 3.99 to 4.01 | 4.0071 | div | ff_cold | schematic | met |
| div_1g5 | 3.99 to 4.01 | 3.9932 | div | ss_cold | schematic | met |
| div_2g0 | 3.99 to 4.01 | 4.0080 | div | ss_cold | schematic | met |
| duty | 45 to 55 % | 51.36 % | div | ff_hot | schematic | met |
| idd | at most 7.5 mA | 3.67 mA | div | tt | schematic | met |
| ipd | at most 2 uA | 0.25 uA | wake | ff_hot | schematic | met |
| wake | at most 50 ns | 7.34 ns | wake | ss_cold | schematic | met |
| mismatch | 3.99 to 4.01 | 4.0050 | div, 10 samples | tt | schematic | met |
| startup | 3.99 to 4.01 | 3.9931 | power_up | ss_hot | schematic | met |
| stability | at least 45 deg | 102.4 deg | stability | ss_cold | schematic | met |
| model_agree | at most 20 % | none | model | tt | model | pending, the model is not built |
| div_2g5_slow (stretch) | 3.99 to 4.01 | 3.9892 | div | ss_cold | schematic | missed |
| model_sens_1g0 (stretch) | at most 100 mV | none | model | tt | model | not built |

The core is not drawn yet, so every row runs on the schematic and none on an extracted core.
`signoff/pending` lists each row and part that is not met or not built, and the run prints it.

The division bench also prints the differential clock at the core (0.50 Vppd at ff_hot to 0.68 Vppd at
ss_cold with a 200 mVppd input at 1.0 GHz), and the wake bench prints the time for the last bias line
to settle within 2 % (5.1 to 5.8 ns).

## Design notes

The core's coupling ratio is r = 0.35 (Rbl = 1.3 kohm, Ra = 0.7 kohm, Rc = 2.0 kohm, 1.0 mA tail).
The paper's bipolar value of 0.75 does not hold the state with MOS pairs, because the holding pair's
gain (1 - r) gm Rc falls below one. The core's analysis in design/ models the ladder and the switching of
the paper's fig. 10 and 11 and picks the largest r whose critical switching time is at least twice
the clock's switching time at 1.0 GHz at both fast corners. ff_hot, not ff_cold, is the core's worst
corner. The wave's mean sits about 0.5 V under vdd, deeper than the 0.2 V of the first plan, and the
conducting device reaches the edge of triode at ss_hot.

Each latch of the master-slave divider is clocked by two half pairs on (i1, i3) and (i2, i4). One of
them is balanced in every step, so a latch never sees more than 75 % of its clocked current on one
side. A standing keeper current of a quarter of the clocked current in each cross pair holds the
latch through this.

The converter's inverters are each biased by two equal resistors, one from their own output and one
from the other stage's output, so their self-bias loops split into a common-mode and a differential
loop. The stability bench reports both, and the input buffer's common-mode loop. A loop whose gain
stays below one over frequency cannot ring and is reported as 180 degrees. That holds for the
converter's differential loop and for the buffer's common-mode loop, whose output level is fixed by
its tail current.

The design failures met on the way, each with its cause and fix, and the review of the plan with the
test that covers each finding are kept in doc/.

## Commands

    make sim     # the chain at tt: division, duty cycle and supply current at 1.0 to 2.5 GHz
    make test    # unit tests, then signoff run on every configuration in signoff/

`.ci/run` runs `make test` on a fresh clone. It took 5 minutes on 8 cores, of which the sign-off
run took 4 minutes for the benches and 39 s for the planted fault. `make design` prints the core's
analysis.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every bench, through signoff |
| Python 3.11 with numpy, scipy and pytest | measurement module, core analysis and unit tests, installed by the Makefile in `.venv` |
| SKY130 kit under `$PDK_ROOT` | device models and the sky130_fd_sc_hd inverter that drives pd in the benches |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a block, and the top |
| benches/ | div, wake, power_up and stability decks |
| meas/ | measurement module, the benches' post script |
| design/ | the core's analysis, its device fit decks and the noise sizing of the benches |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests, and faults/ with the planted test bugs |
| doc/ | design review table and failure notes |
