# Division by five

With mc held high the modulus logic moves the selection by one phase in every output period, so every period is five input periods long. Each run is the division testbench (benches/div.sp) with mc high. The ratio is the one of 48 periods after 40 ns that lies furthest from 5, in input periods, and the jitter is the rms deviation of the periods from five input periods. The request margin is the least time by which a request line crosses the selector's reference before the rising edge of the phase that takes it.

| Corner | fin (GHz) | Ratio | Jitter (ps) | Duty (%) | idd (mA) | Request margin (ps) |
|---|---|---|---|---|---|---|
| tt | 1 | 4.9970 | 1.97 | 59.77 | 6.344 | 2609 |
| tt | 2 | 5.0102 | 2.26 | 59.24 | 6.430 | 1071 |
| ss_cold | 1 | 5.0048 | 3.68 | 58.66 | 5.643 | 2318 |
| ss_cold | 2 | 5.0254 | 8.91 | 55.79 | 5.708 | 736 |
| ss_hot | 1 | 4.9895 | 4.41 | 59.51 | 5.727 | 2401 |
| ss_hot | 2 | 5.0214 | 5.83 | 58.68 | 5.794 | 834 |
| ff_cold | 1 | 4.9975 | 1.45 | 59.67 | 6.911 | 2729 |
| ff_cold | 2 | 5.0062 | 1.72 | 59.48 | 6.983 | 1196 |
| ff_hot | 1 | 4.9931 | 3.67 | 59.82 | 7.244 | 2730 |
| ff_hot | 2 | 4.9849 | 4.36 | 59.67 | 7.307 | 1190 |

5 of the 10 runs have a period outside 4.99 to 5.01 input periods. The request margin at ss_cold and 2.0 GHz is 736 ps (target 150 ps).

Written by meas/records.py div5 (`make div5`) from the runs in build/div5 of `signoff sim signoff/prescaler.toml div`, 200 mVppd, netlist presc_twdiv extracted with presc_bias, presc_inbuf, presc_msdiv, presc_phsel, presc_dmlogic and presc_cml2cmos schematic.
