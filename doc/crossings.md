Written by meas/sweeps.py crossings from the signoff sim runs in build/crossings and build/crossings-stability.

| corner | ratio 1 GHz | duty 1 GHz (%) | jitter 1 GHz (ps) | ratio 2 GHz | duty 2 GHz (%) | jitter 2 GHz (ps) | idd 2 GHz (mA) | t_wake (ns) | ipd (uA) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold_high_rc | 3.99881 | 50.7 | 0.41 | 4.0016 | 51.22 | 0.368 | 4.891 | 6.63 | 0.27 | 117.8 |
| ff_hot_1v62_high_rc | 4.00132 | 50.45 | 0.66 | 4.00386 | 50.71 | 0.776 | 4.302 | 7.668 | 0.206 | 113.2 |
| ff_hot_1v62_low_rc | 4.00196 | 50.3 | 0.887 | 4.00295 | 50.54 | 0.732 | 4.463 | 7.697 | 0.207 | 113.1 |
| ss_cold_low_rc | 4.0016 | 49.77 | 0.789 | 4.00527 | 49.08 | 1.02 | 4.168 | 7.771 | 0.233 | 101.8 |
