# Recovery and start-up

Time from the event (the sensor connected, or the start of the supply ramp) to the start of the first ten-period window from which every later window stays within 0.1 % of the settled duty. The settled duty is extrapolated by Aitken's method from the last three windows, not simulated to the end. A run stops once its last window lies within 0.1 % of that estimate and the estimate within 0.02 % of the one before, or after 300 ms of circuit time. The CPU per period is that of the fine runs after the start.

| Case | Corner | Commit | Sensor (kOhm) | Start | Result | Recovery (ms) | Settled duty (extrapolated) | Last window duty | Simulated (ms) | Periods | CPU (s) | CPU per period (s) | Note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| open_400k | tt | 7013cea | 400 | open sensor, held at duty 1.0000 | settled | 169.04 | 0.793721 | 0.794446 | 173.1 | 890 | 5093 | 5.75 |  |
| short_50k | tt | 7013cea | 50 | shorted sensor, held at duty 0.0030 | settled | 34.24 | 0.099250 | 0.099256 | 44.3 | 280 | 1599 | 5.83 |  |
| powerup_50k | tt | 7013cea | 50 | supply ramp | settled | 36.50 | 0.099246 | 0.099256 | 46.2 | 228 | 1293 | 5.73 |  |
| powerup_200k | tt | 7013cea | 200 | supply ramp | settled | 80.78 | 0.396874 | 0.397209 | 86.4 | 428 | 2371 | 5.56 |  |
| powerup_400k | tt | 7013cea | 400 | supply ramp | settled | 94.85 | 0.793686 | 0.792893 | 98.5 | 488 | 2629 | 5.41 |  |

## Corners

`make recovery-corners` runs power-up at 50 and 400 kOhm, the shorted sensor reconnected to 50 kOhm and the open sensor reconnected to 400 kOhm, at ss_cold and ff_hot. No case of that set has ended yet, so the sweep has written no row for it here. Its first run, on the circuit with 16:1 clamps, was stopped when the clamps changed, with open_400k at 32.9 and 19.5 ms and powerup_400k at 45.6 and 38.2 ms of circuit time (one of each at ss_cold and ff_hot, which the log does not name). Its second run, on the present circuit and with the 50 kOhm cases only, was stopped to free the cores for CI, with powerup_50k at 15.1 and 16.5 ms and short_50k at 9.7 and 9.9 ms of circuit time, at 13 to 15 CPU-seconds a period on a machine shared with other sweeps. A 400 kOhm case needs about 900 periods, some 3 to 4 hours of CPU on such a machine.
