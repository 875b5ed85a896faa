# Loop deck step size

The loop deck of the `loop` bench (`riolock/bench_loop.py`) simulates the whole transistor IP in ngspice. Like every ring deck here it takes each time step at its maximum, so the maximum step sets its cost. The bench runs its tuning, open-loop and loop decks at 3 ps. This page records the comparison with a 1 ps run that chose that step.

## Comparison run

Each run is a short stretch of the loop made by the bench's own flow at one step: the band search and preset, the open-loop run that gives the settled state, and then the closed loop started from that state. The reference carries two cycles at the lock point and then the 200 ps phase step, and the stretch runs 12 reference cycles after the step. You can repeat it with these commands (each takes its own folder):

```
python3 -m riolock.bench_loop --corner tt --step 1 --stretch 30 --folder build/loop/step1
python3 -m riolock.bench_loop --corner tt --step 3 --stretch 30 --folder build/loop/step3
python3 -m riolock.bench_loop --compare build/loop/step1/stretch_1ps.csv build/loop/step3/stretch_3ps.csv
```

A step passes when, at every reference edge of the stretch, its phase error is within 1 ps of the 1 ps run, and the mean clk_out period within every reference cycle is within 0.02 % of the 1 ps run.

## Results

The runs were made at tt on the circuits of commit b983870, both in band 6.

| Step | Phase error, worst difference (ps) | Period, worst difference (%) | CPU of the loop run, 34.9 ns (s) | Result |
|---|---|---|---|---|
| 1 ps | reference | reference | 695 | |
| 3 ps | 0.70 | 0.0167 | 339 | pass |
| 4 ps | not compared | not compared | | open-loop deck stopped |
| 5 ps | not compared | not compared | | open-loop deck stopped |
| 6 ps | not compared | not compared | | open-loop deck stopped |

At 4, 5 and 6 ps the open-loop deck stopped with "timestep too small" between 1 and 31 ns into its run. The same deck without the divider ran through at 5 ps, so the TSPC prescaler sets the limit. A damped trapezoid (`xmu=0.4`) and `trtol=1` did not give a usable step either: the first still stopped at 5 ps in a 60 ns run, and the second cut the step to about 1.7 ps on average. The two CPU times were taken while other simulations shared the machine, so only their ratio is meaningful.

At ff the open-loop deck also stopped at 3 ps, 40 ns into its run. When ngspice stops a deck with "timestep too small", the bench therefore runs that deck again at half the step, down to 1 ps, and says so in its log. The open-loop run then reads the ring at a finer step than the loop deck uses, which starts the loop about 0.02 % off in frequency (the period difference above), and the first segment takes that up. The finer steps have not been compared with the 1 ps run.

## Phase trajectory

The table lists the phase error (clk_div edge minus reference edge at the PFD) and the cycle average of vctrl at each reference edge. The phase step arrives at the third edge.

| Edge (ns, 1 ps run) | Phase error, 1 ps (ps) | Phase error, 3 ps (ps) | Difference (ps) | Output period, 1 ps (ps) | Output period, 3 ps (ps) | vctrl, 1 ps (mV) |
|---|---|---|---|---|---|---|
| 0.999 | 8.61 | 7.92 | -0.70 | 312.582 | 312.634 | 397.219 |
| 3.499 | 8.88 | 8.42 | -0.46 | 312.576 | 312.603 | 396.628 |
| 6.199 | -190.80 | -190.64 | 0.16 | 318.512 | 318.525 | 394.254 |
| 8.699 | -150.92 | -150.55 | 0.37 | 318.039 | 318.021 | 394.580 |
| 11.199 | -111.16 | -110.76 | 0.40 | 317.622 | 317.617 | 394.948 |
| 13.699 | -73.94 | -73.92 | 0.01 | 317.002 | 317.009 | 395.328 |
| 16.199 | -40.77 | -40.55 | 0.22 | 316.234 | 316.230 | 395.701 |
| 18.699 | -12.84 | -13.04 | -0.20 | 315.397 | 315.412 | 396.075 |
| 21.199 | 9.31 | 8.81 | -0.50 | 314.549 | 314.573 | 396.429 |
| 23.699 | 25.48 | 25.08 | -0.40 | 313.840 | 313.871 | 396.708 |
| 26.199 | 36.61 | 36.57 | -0.04 | 313.299 | 313.317 | 396.917 |
| 28.699 | 43.84 | 44.03 | 0.19 | 312.896 | 312.908 | 397.074 |
| 31.199 | 48.10 | 48.16 | 0.06 | 312.603 | 312.631 | 397.190 |

The loop starts with 8.6 ps of phase error, and vctrl's first cycle average sits 0.03 mV below its starting value of 397.25 mV. The second cycle already holds the start of the pump-down pulse, because the divider edge leads the delayed reference edge by 200 ps. In the first whole cycle after the step, vctrl falls 3.0 mV below its settled value. That is the proportional path's answer to the step (Icp·R·200 ps/Tref is 3.2 mV for 40 µA and 1 kohm), not a drift of the circuit.

Note that each run reads its own preset and settled state at its own step, so a step's constant period error is taken up in the preset and does not show in the trajectory.
