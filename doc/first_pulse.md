# First pulse after wake-up

The release flip-flop takes ready on a rising edge of the converter's logic clock, where out falls, so enable must reach the output gate within the half period that follows. The first high pulse of out after pd falls is then as wide as the later ones. At the slow corner and 2.5 GHz that half period is 0.8 ns.

Each run is the wake testbench (benches/wake.sp), with pd high for 60 ns and then low. The first pulse is the width of the first high pulse of out at vdd/2 after pd falls, as a percentage of the second one, and must be at least 90 %. Runts are counted after pd falls, as in the wake row.

| Corner | fin (GHz) | First pulse (%) | t_wake (ns) | Runts |
|---|---|---|---|---|
| ss_cold | 2 | 100.9 | 17.98 | 0 |
| ss_cold | 2.5 | 101.7 | 17.70 | 0 |

The first pulse is at least 90 % of the second in every run.

Written by meas/records.py first-pulse (`make first-pulse`) from the runs in build/first-pulse of `signoff sim signoff/prescaler.toml wake`, 200 mVppd, netlist presc_twdiv extracted with presc_twdiv, presc_bias, presc_inbuf, presc_msdiv, presc_phsel, presc_dmlogic and presc_cml2cmos schematic.
