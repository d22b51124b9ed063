# Recovery and start-up

Time from the event (the sensor connected, or the start of the supply ramp) to the start of the first ten-period window from which every later window stays within 0.1 % of the settled duty. The settled duty is extrapolated by Aitken's method from the last three windows, not simulated to the end. A run stops once its last window lies within 0.1 % of that estimate and the estimate within 0.02 % of the one before, or after 25 ms of circuit time. The CPU per period is that of the fine runs after the start.

| Case | Corner | Commit | Sensor (kOhm) | Start | Result | Recovery (ms) | Settled duty (extrapolated) | Last window duty | Simulated (ms) | Periods | CPU (s) | CPU per period (s) | Note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| open_400k | tt | 4f1afda with uncommitted changes | 400 | open sensor, held at duty 1.0000 | not settled |  |  | 0.867390 | 24.9 | 154 | 2516 | 17.56 | last estimate 0.756252, last window +14.6959 % off it |
| short_50k | tt | 4f1afda with uncommitted changes | 50 | shorted sensor, held at duty 0.0028 | not settled |  |  | 0.098446 | 25.0 | 184 | 2917 | 17.16 | last estimate 0.098912, last window -0.4718 % off it |
| powerup_50k | tt | 4f1afda with uncommitted changes | 50 | supply ramp | not settled |  |  | 0.098434 | 24.8 | 122 | 2150 | 17.82 | last estimate 0.099205, last window -0.7768 % off it |
| powerup_200k | tt | 4f1afda with uncommitted changes | 200 | supply ramp | not settled |  |  | 0.421578 | 24.8 | 122 | 2180 | 18.08 | no geometric convergence in the last three windows |
| powerup_400k | tt | 4f1afda with uncommitted changes | 400 | supply ramp | not settled |  |  | 0.783048 | 24.8 | 122 | 2193 | 18.20 | last estimate 0.784037, last window -0.1261 % off it |
