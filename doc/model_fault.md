<!-- written by meas/sweeps.py fault from the model bench runs at tt in build/model-sensitivity and build/model-fault -->

| Figure | Clean | Coupling capacitors at 1 x 1 um |
|---|---|---|
| agree_pct | 5.69 | 62.07 |
| clock_limit_1g0_vppd | 0.8292 | 6.4031 |
| clock_limit_1g5_vppd | 0.828 | 0.0729 |
| clock_limit_2g0_vppd | 0.8239 | 0.4431 |
| clock_limit_2g5_vppd | 0.8148 | 6.7782 |
| free_ghz | 0.7456 | 0.7457 |
| gain_1g0 | 7.7807 | 0.1591 |
| gain_1g5 | 7.3031 | 0.3476 |
| gain_2g0 | 6.5975 | 0.1768 |
| gain_2g5 | 5.8892 | 0.1692 |
| input_fraction_1g0 | 0.9779 | 0.9999 |
| input_fraction_1g5 | 0.9725 | 0.9998 |
| input_fraction_2g0 | 0.9677 | 0.9996 |
| input_fraction_2g5 | 0.9635 | 0.9995 |
| least_clock_1g0_vppd | 0.1561 | 0.15251 |
| least_clock_1g5_vppd | 0.02347 | 0.02437 |
| least_clock_2g0_vppd | 0.19258 | 0.19133 |
| least_clock_2g5_vppd | 0.42649 | 0.42573 |
| sens_1g0_mv | 20.822 | 958.987 |
| sens_1g5_mv | 3.315 | 73.207 |
| sens_2g0_mv | 30.806 | 1163.64 |
| sens_2g5_mv | 83.822 | none |
| transistor_clock_1g5_vppd | 0.02274 | 0.03396 |
| transistor_sens_1g5_mv | 3.137 | 192.991 |
| wake_delay_ns | 6.601 | 121.751 |
