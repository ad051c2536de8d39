<!-- written by meas/sweeps.py fault from the model bench runs at tt in build/model-sensitivity and build/model-fault -->

| Figure | Clean | Coupling capacitors at 1 x 1 um |
|---|---|---|
| agree_pct | 14.91 | none |
| clock_limit_1g0_vppd | 0.8291 | 6.4011 |
| clock_limit_1g5_vppd | 0.8282 | 0.1814 |
| clock_limit_2g0_vppd | 0.8234 | 7.1666 |
| clock_limit_2g5_vppd | 0.8154 | 6.7963 |
| free_ghz | 0.889 | 0.8891 |
| gain_1g0 | 7.798 | 0.1586 |
| gain_1g5 | 7.1521 | 0.1801 |
| gain_2g0 | 6.7819 | 0.1792 |
| gain_2g5 | 5.8922 | 0.17 |
| input_fraction_1g0 | 0.9779 | 0.9999 |
| input_fraction_1g5 | 0.9725 | 0.9998 |
| input_fraction_2g0 | 0.9676 | 0.9996 |
| input_fraction_2g5 | 0.9635 | 0.9995 |
| least_clock_1g0_vppd | 0.20219 | 0.19375 |
| least_clock_1g5_vppd | 0.07817 | 0.07702 |
| least_clock_2g0_vppd | 0.06959 | 0.06822 |
| least_clock_2g5_vppd | 0.25153 | 0.23958 |
| sens_1g0_mv | 27.166 | 1227.21 |
| sens_1g5_mv | 11.322 | 457.61 |
| sens_2g0_mv | 10.632 | 382.641 |
| sens_2g5_mv | 46.02 | 1411.96 |
| transistor_clock_1g5_vppd | 0.09207 | none |
| transistor_sens_1g5_mv | 13.306 | none |
| wake_delay_ns | 14.697 | 121.782 |
