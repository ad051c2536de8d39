Written by meas/sweeps.py mismatch from the signoff sim runs in build/mismatch.

| fin (GHz) | corner | vid (mVppd) | figure | samples | mean | sigma | worst |
|---|---|---|---|---|---|---|---|
| 1 | tt | 200 | ratio | 30 | 4.0001 | 0.00132 | 3.998 |
| 1 | tt | 200 | duty_pct | 30 | 50.494 | 0.08 | 50.674 |
| 1 | tt | 200 | jitter_ps | 30 | 0.50565 | 0.061 | 0.63035 |
| 2 | tt | 200 | ratio | 30 | 4 | 0.00278 | 4.0044 |
| 2 | tt | 200 | duty_pct | 30 | 50.894 | 0.162 | 51.241 |
| 2 | tt | 200 | jitter_ps | 30 | 0.53713 | 0.0716 | 0.67845 |
