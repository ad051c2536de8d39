# Division by five

With mc held high the modulus logic moves the selection by one phase in every output period, so every period is five input periods long. Each run is the division testbench (benches/div.sp) with mc high. The ratio is the one of 48 periods after 40 ns that lies furthest from 5, in input periods, and the jitter is the rms deviation of the periods from five input periods. The request margin is the least time by which a request line crosses the selector's reference before the rising edge of the phase that takes it.

| Corner | fin (GHz) | Ratio | Jitter (ps) | Duty (%) | idd (mA) | Request margin (ps) |
|---|---|---|---|---|---|---|
| tt | 1 | 4.9972 | 1.69 | 59.72 | 6.703 | 2594 |
| tt | 2 | 5.0050 | 1.63 | 59.00 | 6.772 | 1065 |
| ss_cold | 1 | 5.0034 | 2.48 | 58.60 | 5.971 | 2296 |
| ss_cold | 2 | 5.0078 | 2.59 | 55.16 | 6.023 | 728 |
| ss_hot | 1 | 4.9970 | 2.17 | 59.46 | 6.058 | 2371 |
| ss_hot | 2 | 4.9946 | 1.86 | 58.22 | 6.109 | 822 |
| ff_cold | 1 | 4.9973 | 1.75 | 59.63 | 7.282 | 2721 |
| ff_cold | 2 | 5.0045 | 1.48 | 59.35 | 7.336 | 1192 |
| ff_hot | 1 | 4.9967 | 1.90 | 59.78 | 7.619 | 2721 |
| ff_hot | 2 | 4.9955 | 1.43 | 59.52 | 7.660 | 1187 |

Every period of the 10 runs lies within 4.99 to 5.01 input periods. The request margin at ss_cold and 2.0 GHz is 728 ps (target 150 ps).

Written by meas/records.py div5 (`make div5`) from the runs in build/div5 of `signoff sim signoff/prescaler.toml div`, 200 mVppd, netlist presc_twdiv extracted with presc_twdiv, presc_bias, presc_inbuf, presc_msdiv, presc_phsel, presc_dmlogic and presc_cml2cmos schematic.
