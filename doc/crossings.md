Written by meas/sweeps.py crossings from the signoff sim runs in build/crossings and build/crossings-wake and build/crossings-stability.

| corner | ratio 1 GHz | duty 1 GHz (%) | jitter 1 GHz (ps) | ratio 2 GHz | duty 2 GHz (%) | jitter 2 GHz (ps) | idd 2 GHz (mA) | t_wake (ns) | ipd (uA) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold_high_rc | 3.99882 | 50.71 | 0.423 | 4.00125 | 51.2 | 0.226 | 5.177 | 15.68 | 0.181 | 117.8 |
| ff_hot_1v62_high_rc | 3.99881 | 50.49 | 0.501 | 4.00161 | 50.75 | 0.409 | 4.569 | 13.75 | 0.136 | 113.2 |
| ff_hot_1v62_low_rc | 3.99865 | 50.32 | 0.614 | 4.00165 | 50.6 | 0.317 | 4.729 | 12.66 | 0.136 | 113.1 |
| ss_cold_low_rc | 3.99854 | 49.79 | 0.503 | 3.99782 | 49.17 | 0.522 | 4.419 | 15.31 | 0.154 | 101.8 |
