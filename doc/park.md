# Park record

When pd rises, the converter's output gate closes through a local inverter of pd, ahead of ready and the release flip-flop, so out stops low without a last pulse. A high pulse that is under way is cut short.

Each run of the park testbench (benches/park.sp) starts the whole chain with pd high for 5 ns, lets out run, and raises pd through a kit inverter with 200 ps edges 60 ns in plus a fraction of an output period (phase). The point at which pd crosses vdd/2 is given as a percentage of the output period after the last rising edge of out. After pd rises, out must give no rising crossing of vdd/2 for the 10 ns to the end of the record.

| Corner | fin (GHz) | Phase | pd at (% of period) | out when pd rises | Rising edges after pd | out high after pd (ns) |
|---|---|---|---|---|---|---|
| tt | 2 | 0 | 36.6 | high | 0 | 0.179 |
| tt | 2 | 0.25 | 61.4 | low | 0 | 0.000 |
| tt | 2 | 0.5 | 86.6 | low | 0 | 0.000 |
| tt | 2 | 0.75 | 11.4 | high | 0 | 0.179 |
| ss_cold | 2 | 0 | 7.5 | high | 0 | 0.282 |
| ss_cold | 2 | 0.25 | 32.3 | high | 0 | 0.282 |
| ss_cold | 2 | 0.5 | 57.5 | low | 0 | 0.000 |
| ss_cold | 2 | 0.75 | 82.3 | low | 0 | 0.000 |

None of the 8 runs gives a rising edge on out after pd rises.

Written by meas/records.py park (`make park`) from the runs in build/park of `signoff sim design/park.toml park`, 200 mVppd, netlist presc_twdiv extracted with presc_twdiv, presc_bias, presc_inbuf, presc_msdiv, presc_phsel, presc_dmlogic and presc_cml2cmos schematic.
