# Loop deck step size

The loop deck of the `loop` bench (`riolock/bench_loop.py`) simulates the loop's blocks on transistors in ngspice. Like every ring deck here it takes each time step at its maximum, so the maximum step sets its cost. The bench runs its tuning, open-loop and loop decks at 3 ps. This page records the comparison with a 1 ps run that chose that step.

## Comparison run

Each run is a short stretch of the loop made by the bench's own flow at one step: the band search and preset, the open-loop run that gives the settled state, and then the closed loop started from that state. The reference carries two cycles at the lock point and then the 200 ps phase step, and the stretch runs 12 reference cycles after the step. You can repeat it with these commands (each takes its own folder):

```
python3 -m riolock.bench_loop --corner tt --step 1 --stretch 30 --folder build/loop/step1
python3 -m riolock.bench_loop --corner tt --step 3 --stretch 30 --folder build/loop/step3
python3 -m riolock.bench_loop --compare build/loop/step1/stretch_1ps.csv build/loop/step3/stretch_3ps.csv
```

A step passes when, at every reference edge of the stretch, its phase error is within 1 ps of the 1 ps run, and the mean clk_vco period within every reference cycle is within 0.02 % of the 1 ps run.

## Results

The runs were made at tt on the deck of the loop's own blocks (reference buffer, bias, PFD, pump, filter, regulator, ring, level shifter and divider, with the output buffer's input gates as the load on clk_vco), both in band 6. The output buffer and the monitor run outside the loop deck, as the loop bench describes.

| Step | Phase error, worst difference (ps) | Period, worst difference (%) | CPU of the loop run, 34.9 ns (s) | Result |
|---|---|---|---|---|
| 1 ps | reference | reference | 382 | |
| 3 ps | 0.70 | 0.0181 | 144 | pass |
| 4 ps | not compared | not compared | | open-loop deck stopped |
| 5 ps | not compared | not compared | | open-loop deck stopped |
| 6 ps | not compared | not compared | | open-loop deck stopped |

The 1 ps and 3 ps rows are the runs of the commands above, on the bench of commit efaa198. The 4, 5 and 6 ps rows come from the first comparison, made on the whole IP at commit b983870: at those steps the open-loop deck stopped with "timestep too small" between 1 and 31 ns into its run. The same deck without the divider ran through at 5 ps, so the TSPC prescaler sets the limit. A damped trapezoid (`xmu=0.4`) and `trtol=1` did not give a usable step either: the first still stopped at 5 ps in a 60 ns run, and the second cut the step to about 1.7 ps on average. The two CPU times were taken while other simulations shared the machine, so only their ratio is meaningful.

At ff the open-loop deck also stops at 3 ps. When ngspice stops a deck with "timestep too small", the bench therefore runs that deck again at half the step, down to 1 ps, and says so in its log. The open-loop run then reads the ring at a finer step than the loop deck uses, which starts the loop about 0.02 % off in frequency, and the start segment takes that up. The finer steps have not been compared with the 1 ps run.

## Phase trajectory

The table lists the phase error (clk_div edge minus reference edge at the PFD), the mean clk_vco period within each reference cycle and the cycle average of vctrl at each reference edge. The phase step arrives at the third edge.

| Edge (ns, 1 ps run) | Phase error, 1 ps (ps) | Phase error, 3 ps (ps) | Difference (ps) | Output period, 1 ps (ps) | Output period, 3 ps (ps) | vctrl, 1 ps (mV) |
|---|---|---|---|---|---|---|
| 0.999 | 11.84 | 11.14 | -0.70 | 312.488 | 312.544 | 395.352 |
| 3.499 | 11.70 | 11.29 | -0.41 | 312.483 | 312.507 | 394.674 |
| 6.199 | -188.50 | -188.59 | -0.08 | 318.418 | 318.429 | 391.850 |
| 8.699 | -146.69 | -146.60 | 0.10 | 318.250 | 318.250 | 392.274 |
| 11.199 | -105.31 | -105.40 | -0.09 | 317.831 | 317.843 | 392.742 |
| 13.699 | -66.39 | -66.39 | 0.00 | 317.156 | 317.165 | 393.224 |
| 16.199 | -31.89 | -31.56 | 0.33 | 316.150 | 316.138 | 393.701 |
| 18.699 | -4.28 | -4.45 | -0.18 | 315.095 | 315.102 | 394.163 |
| 21.199 | 15.90 | 15.56 | -0.34 | 314.182 | 314.190 | 394.557 |
| 23.699 | 29.42 | 29.21 | -0.21 | 313.528 | 313.551 | 394.839 |
| 26.199 | 38.08 | 38.07 | -0.01 | 313.067 | 313.060 | 395.042 |
| 28.699 | 43.32 | 43.82 | 0.50 | 312.489 | 312.464 | 395.190 |
| 31.199 | 45.95 | 46.23 | 0.28 | 312.396 | 312.424 | 395.295 |

The loop starts with 11.8 ps of phase error. The stretch starts from the open-loop preset without the bench's correction for the static offset, so the first cycles carry the pump's answer to that offset as well as the phase step. In the first whole cycle after the step, vctrl falls about 3 mV below its settled value. That is the proportional path's answer to the step (Icp·R·200 ps/Tref), not a drift of the circuit.

Note that each run reads its own preset and settled state at its own step, so a step's constant period error is taken up in the preset and does not show in the trajectory.
