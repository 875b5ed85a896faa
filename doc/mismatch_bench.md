# Mismatch bench on unit instances

The mismatch bench keeps every transistor instance of each die, because the shifts of the units are what it measures. The nominal die carries no shift, so it runs on the merged netlist, whose unit nodes carry the same names as in the drawn netlist. Its pump, regulator and PFD operating points then start every die's decks as `.nodeset` values, with `itl1=500`.

## Three-sigma figures

Ten dies bound the ten dies, not the population, because the worst of ten sits about 1.5 standard deviations from the mean. Each row of the table is therefore also judged at the mean and three sample standard deviations (n - 1) over the seeds, on the side that faces its limit. The statistic is `measure.three_sigma`, and the bench prints it only when every seed asked for has run, with at least three seeds.

| Row | Figure | Each die's value | Side |
|---|---|---|---|
| lock_phase_3sigma | static_phase_3sigma_ps | static phase error | the larger magnitude of mean - 3 sigma and mean + 3 sigma |
| reg_phase_margin_3sigma | reg_pm_3sigma_deg | regulator phase margin, worse end of the span | mean - 3 sigma |
| reg_bandwidth_3sigma | reg_bw_3sigma_mhz | regulator bandwidth, worse end of the span | mean - 3 sigma |
| pll_bw_low_3sigma | pll_bw_min_3sigma_mhz | least PLL bandwidth of the die | mean - 3 sigma |
| pll_bw_high_3sigma | pll_bw_max_3sigma_mhz | greatest PLL bandwidth of the die | mean + 3 sigma |
| pll_phase_margin_3sigma | pll_pm_3sigma_deg | least PLL phase margin of the die | mean - 3 sigma |
| supply_sensitivity_3sigma | supply_sens_3sigma_pct | supply row of the die, worst of its points | mean + 3 sigma |

Each figure comes with its mean and deviation (for example `static_phase_mean_ps` and `static_phase_sigma_ps`) and a log line beside the worst die.

## Supply row on the dies

The regulator's rejection at 100 MHz is the remainder of two halves of its first-stage load that cancel to about 1 %, so it moves with each die's matching and the supply row is judged on the dies as well as on the nominal die. Each die's regulator deck runs its .ac from vdd to vreg at the row's worst points of the blocks bench:

| Band | Points |
|---|---|
| 0 | 10 % and 90 % of the span, the die's own regulator cases |
| 7 | 10 % and 90 % of the span |
| 0 and 7 | the top of the lock window |

The top of the lock window is the lower of the monitor's vhigh and the span's top, as in the blocks bench (`blocks.window_top`), because the band check steps the band while vctrl sits above vhigh. At each point the die's figure is (Sv·|vreg/vdd| + |Svdd|)·vdd up to 100 MHz (`blocks.worst_supply`), with Sv and Svdd from the nominal die's own ring runs at that band and vreg, and the die's figure is the largest over its points. The ring runs with the supply level at every point, and the window runs stay out of the tuning curve. Each die prints its figure with the point and frequency behind it (`seed 2: supply 0.2440 %/% at band 0 at 10 %, 100 MHz` at ff), and the bench prints the worst die, `supply_sens_mean_pct`, `supply_sens_sigma_pct` and `supply_sens_3sigma_pct`, the mean plus three sample standard deviations that signoff reads.

The ring is nominal on every die, so the figure carries the regulator's and bias cell's matching alone. The four extra regulator cases cost a die about 10 CPU-s, and the nominal die's extra ring runs and stand-ins about 40 CPU-s.

## Workers

The nominal die runs first, in the bench's own process. The seeds are then dealt in turn to forked workers (`--workers N`, 3 by default, so seeds 1, 4, 7 and 10 go to the first), each with its own folder (`worker1/` and so on under the bench's folder) and one ngspice run at a time. A worker writes its log (`worker.log`) and its figures (`results.json`) to its folder, and the bench copies each log into its own output and combines the figures in seed order. A die's decks depend on its seed and the nominal die alone, so the split does not move any figure. A seed that fails, or a worker that exits without its figures, fails the bench with the worker's log named. `cpu_s` counts the bench's own process and every worker with its ngspice runs, and `wall_s` is the bench's wall time. `--workers 1` runs the seeds in the bench's own process.

### Runs at the crossing corners

The bench ran once at each of the two crossing corners of the limits, with two workers, on the circuits of the tree at the time (`python3 -m riolock.bench_mismatch --corner C --folder build/mm_C --workers 2`, ff_hot_low at 66dadad and ss_rc_low at 0a8c9f5, schematic with mismatch). Every seed ran through. The machine was shared with other simulations (load average about 7 on 8 cores), so the CPU is about twice that of an idle machine.

| Figure | ff_hot_low | ss_rc_low | Limit |
|---|---|---|---|
| Static phase error, worst of ten (ps) | 13.88 (seed 4) | 16.45 (seed 4) | at most 25 |
| Static phase error, mean, sigma and three-sigma (ps) | 8.61, 3.52, 19.18 | 10.72, 3.82, 22.17 | at most 25 |
| Regulator phase margin, worst of ten (deg) | 62.4 (seed 3) | 69.3 (seed 3) | at least 50 |
| Regulator phase margin, mean, sigma and mean - 3 sigma (deg) | 65.4, 1.9, 59.7 | 71.2, 1.3, 67.4 | at least 50 |
| Regulator bandwidth, worst of ten (MHz) | 162.1 (seed 8) | 394.9 (seed 8) | at least 100 |
| Regulator bandwidth, mean, sigma and mean - 3 sigma (MHz) | 255.8, 60.8, 73.4 | 463.0, 38.8, 346.6 | at least 100 |
| Least PLL bandwidth, worst of ten (MHz) | 15.00 (seed 5) | 14.34 (seed 1) | at least 12 |
| Least PLL bandwidth, mean, sigma and mean - 3 sigma (MHz) | 15.87, 0.55, 14.21 | 15.14, 0.49, 13.68 | at least 12 |
| Greatest PLL bandwidth, worst of ten (MHz) | 20.63 (seed 7) | 17.92 (seed 7) | at most 35 |
| Greatest PLL bandwidth, mean, sigma and mean + 3 sigma (MHz) | 18.57, 0.96, 21.44 | 16.69, 0.65, 18.64 | at most 35 |
| Least PLL phase margin, worst of ten (deg) | 52.8 (seed 8) | 54.9 (seed 1) | at least 50 |
| Least PLL phase margin, mean, sigma and mean - 3 sigma (deg) | 54.6, 1.1, 51.2 | 55.7, 0.4, 54.4 | at least 50 |
| Dies with the wide flag set | 0 | 0 | 0 |
| CPU of the bench (s) | 1184 | 1439 | |
| Wall time of the bench (s) | 709 | 826 | |

The regulator's bandwidth at ff_hot_low misses its three-sigma limit at 73.4 MHz. At the top of the span the dies read 162 to 328 MHz, so the worst of ten meets the limit with 62 MHz to spare, while the spread puts the population's tail below it. This is the top-of-span bandwidth that the regulator's repair is to restore. Every other row is met at both corners. A die took 73 to 201 CPU-s at ff_hot_low and 114 to 187 CPU-s at ss_rc_low.

A short check of the split at tt (`--seeds 1 2 3 --workers 3` at 17fdbcc, three ngspice runs at once) took 418 CPU-s and 220 s of wall time: 39 s for the nominal die and 99, 148 and 132 s for the three dies, so the wall time is that of the nominal die and the slowest worker.

## Operating points

Each die's pump is read at three operating points (10 % of the span, vmid and 90 %), each in its own deck and from the nominal die's nodes at the same vctrl. The regulator cases start from the nominal regulator at vmid, and the PFD deck from the nominal PFD deck's operating point. The table shows why the DC sweep was dropped. Every figure is the CPU of one ngspice run of seed 1 at tt, taken on a loaded machine (load average 4 to 5 on 8 cores).

| Run of seed 1 at tt | Result | CPU (s) |
|---|---|---|
| DC sweep from 0.558 V down in 21 steps, nominal nodeset at the top | gmin stepping at every point below 0.471 V | 245 |
| The same sweep with itl1 and itl2 of 500 | stopped by hand, unfinished | over 600 |
| One operating point at 0.40 V, nominal nodeset at 0.558 V | gmin stepping, converged | 19.6 |
| One operating point at 0.40 V, nominal nodeset at 0.40 V | gmin stepping, converged | 19.4 |
| The same with itl1 of 500 | converged without gmin stepping | 8.3 |
| Three operating points in one deck (0.40, 0.529, 0.297 V), nodeset at 0.40 V, itl1 of 500 | gmin stepping at two of them | 156 |

The merged nominal die's whole pump sweep from 0.1 V in 2 mV steps takes 3.0 CPU-s.

### Fallback

On an unmerged die the operating point from the nominal die's nodes can fail although the circuit is sound: ngspice gives up after gmin and source stepping with "trouble with node xbias.enable_b" and every node NaN. Each operating point of a die (the three pump points, every PFD case and the regulator deck) therefore tries up to three starts in turn:

1. the nominal die's node set, as above,
2. no node set,
3. the node voltages at the last point of a transient of the same deck in which vdd and enable rise together from zero in 1 ns, run to 2 ns at a 5 ps step, as a node set.

A ramp in which enable follows the supply stopped at the enable edge on the dies tried, so both rise together. Every figure comes from the operating point and the analyses that follow it in the deck, never from the ramp itself. Each attempt keeps its own deck and log beside the first (`pump_point0_bare.log`, `pump_ramp0.log` and `pump_point0_ramp.log`, and the PFD case's and regulator's `bare` and `ramp` folders). A die prints the start of each deck that did not start from the nominal nodes (`seed 4: operating points from no node set in pump 90 % and the nominal die's nodes elsewhere`), and a deck that fails from all three starts fails its seed with the error of each. A failed ramp costs a pump point about 30 CPU-s.

## PFD and pump deck

Each die runs the PFD and pump at zero lag and then at its static error plus 10 ps on the moving side. The first flag case is placed with the nominal die's PFD gain over its DC current of the moving side (1.217 for up and 1.156 for dn at tt), times the die's own DC current of that side. The die's gain and static error then come from its own two cases, and a flag case more than 1 ps off its target runs again. The bench prints the predicted and the measured gain of every die.

The deck stops 0.12 of a reference period after the edge, starts the edge 50 ps after the operating point and runs at a largest step of 1 ps (`PFD_STEP`). The step was chosen against runs at 0.25 ps on the nominal die and seeds 1 to 3 at tt and ff, within 0.005 fC of charge and 1 % of gain, and the comparison is recorded in the document on the time step of the ring decks (section "PFD and pump decks"). At 1 ps every case read within 0.0021 fC and every gain within 0.32 %, and at 1.5 ps seed 3 at ff read its zero-lag charge 0.0176 fC low. The nominal die's gain over its DC current, which places each die's first flag case, reads 1.035 and 1.020 of DC for up and down at ff at 1 ps, against 0.815 and 1.234 at 3 ps.

The table below is the earlier choice of 3 ps, made on the charge of one case alone. It shows the pulse widths converging, but at 3 ps the switches' turn-off at the reset edge is not resolved, and the charges of two cases 10 ps apart were off by 0.02 to 0.07 fC each, which is up to 20 % of a die's gain (design review finding R49). The step was chosen on seed 1 at tt, zero lag, against the 2 ps deck of `blocks.pfd_pump` (`build/exp/t2.py` on the tree of commit d907600, one deck at a time on a loaded machine).

| Step, stop, lead | up (ps) | dn (ps) | Charge (fC) | CPU (s) |
|---|---|---|---|---|
| 2 ps, 0.4, 100 ps (reference) | 36.336 | 43.546 | -0.7909 | 60.0 |
| 2 ps, 0.2, 50 ps | 36.356 | 43.564 | -0.7827 | 46.7 |
| 3 ps, 0.2, 100 ps | 36.589 | 43.789 | -0.7853 | 27.4 |
| 3 ps, 0.3, 50 ps | 36.590 | 43.783 | -0.7884 | 38.4 |
| 4 ps, 0.2, 50 ps | 36.794 | 43.903 | -0.7806 | 21.8 |
| 6 ps, 0.4, 100 ps | 37.097 | 44.143 | -0.7940 | 19.0 |
| 12 ps, 0.2, 50 ps | timestep too small at 112 ps | | | |

At 3 ps both pulses read 0.25 ps long and the charge is within 0.7 % of the reference. At 4 ps the up pulse reads 0.46 ps long, and at 6 ps 0.76 ps. The charge that the stop leaves out is added as the next section describes.

## Charge of the whole cycle

At lock the loop balances the charge of a whole reference period, not that of the pulses alone. After the pulses the pump's output settles to its idle current, the difference of the off switches' leakage, which then flows for the rest of the period. When ref and div fall, halfway through the period, a little more charge couples into vctrl. Each die's deck still stops early (0.12 of a period after the edge), and two terms are added to the charge of each case. blocks.pfd_pump adds them to every case it runs (its charge is the whole cycle's, and stop_charge the charge to the stop), and blocks.pfd_tail reads the remainder, so the blocks, loop and spur benches take their static error over the whole cycle as this bench does:

- the die's idle current, read in the same deck before the first source edge, times the rest of the period
- the nominal die's remainder beyond its own idle current, from a zero-lag deck run to the next reference edge less the same deck stopped where the dies stop (+0.0019 fC at ss, +0.0029 fC at tt and +0.0042 fC at ff)

The idle current sets most of the difference. At tt it is -3.3 nA on the nominal die and -15.5 nA on seed 1. At ss it is +24.9 nA on the nominal die and +3.1 to +50.5 nA over the ten dies, so the stop left out up to 0.10 fC (seed 10 at ss), about a quarter of that die's zero-lag charge. Both cases of a die get the same idle current, so its gain stays as it was and its static error moves by the added charge over the gain. Read at the stop, the worst static error at ss would be 20.47 ps (seed 4), and over the whole cycle it is 18.67 ps (`signoff sim signoff/riolock.toml mismatch --corner ss` at 216088f).

The current beyond the idle one decays with a fast pole of about 26 ps and a slow one of 150 to 210 ps (fitted to the nominal die at tt). By the stop, about 400 ps after the pulses end, the slow pole has run about two time constants and owes 0.0001 fC, so most of the nominal remainder is the coupling at the falling edges. Its bound comes from decks that run the whole period on the dies themselves, compared with the stopped deck plus the two terms. Each row is a one-case deck of `blocks.pfd_pump` at 3 ps with a 50 ps lead, on the die's netlist and from the nominal die's nodes (schematic of 88a5010).

| Die and lag | Whole period (fC) | Stopped at 0.2 (fC) | Idle current (nA) | Stopped plus remainder (fC) | Difference (fC) |
|---|---|---|---|---|---|
| seed 1 at tt, zero lag | -0.6984 | -0.6716 | -15.50 | -0.6997 | 0.0014 |
| seed 1 at tt, +24 ps | +0.4193 | +0.4453 | -15.50 | +0.4172 | 0.0021 |
| seed 4 at ss, zero lag | -0.7830 | -0.8593 | +36.91 | -0.7836 | 0.0006 |

The remainder is therefore within 0.0021 fC of the whole period, about 0.05 ps of static error at the dies' gains of 40 to 61 uA. The two extra nominal decks cost 3.3 CPU-s at ss, and the dies' decks are as before. The bench at ss took 1280 CPU-s with dies of 111 to 144 s, on a machine shared with other simulations (load average 7 to 18 on 8 cores), against 1309 s in the CI run of 80f8446.

### Step and lead with the whole cycle

The step and lead were chosen on the stopped deck. On seed 1 at tt, with the PFD of 88a5010 and the charge of the whole cycle, the 3 ps step reads the zero-lag charge 3 % smaller than the 2 ps step does, and the gain by about the same share, so the static error agrees within 0.5 %. The 50 ps lead against 100 ps moves the charge by 0.2 %. Each static error comes from the zero-lag case and one at +24 ps, as the bench's do.

| Step, lead, read | Zero lag (fC) | +24 ps (fC) | Gain (uA) | Static error (ps) | CPU at zero lag (s) |
|---|---|---|---|---|---|
| 2 ps, 100 ps, whole period (reference) | -0.7210 | +0.4364 | 48.22 | 14.95 | 63.0 |
| 3 ps, 100 ps, whole period | -0.6996 | | | | 56.5 |
| 3 ps, 50 ps, whole period | -0.6984 | +0.4193 | 46.57 | 15.00 | 54.0 |
| 3 ps, 50 ps, stopped plus remainder (the bench) | -0.6997 | +0.4172 | 46.54 | 15.03 | 25.4 |
| 3 ps, 50 ps, stopped (before) | -0.6716 | +0.4453 | 46.54 | 14.43 | 25.4 |
| 2 ps, 100 ps, stopped | -0.6938 | +0.4631 | 48.20 | 14.39 | 30.1 |

### Stop at 0.12 of the period

The dies' decks stopped at 0.2 of the period until the step went from 3 to 1 ps, which would have cost each case about three times the CPU. The charge after the pulses is already read as the idle current and the nominal die's remainder, so the decks now stop at 0.12 of the period (350 ps into the deck, about 230 ps after the pulses end), and the nominal die's remainder is read from the stop at 0.12 as well. What that leaves out is the die's own charge beyond its idle current between 0.12 and 0.2 of the period, less the nominal die's. The 0.25 ps decks of the step comparison above (stopped at 0.2, on the tree of commit 9261f4a, schematic, on a shared machine) give it directly:

| Case | tt (fC) | ff (fC) |
|---|---|---|
| seed 1, zero lag | +0.00042 | +0.00041 |
| seed 1, +10 ps | +0.00065 | +0.00077 |
| seed 1, flag case | +0.00067 | +0.00078 |
| seed 1, -10 ps | +0.00018 | +0.00008 |
| seed 2, zero lag | +0.00037 | +0.00033 |
| seed 2, flag case | +0.00068 | +0.00083 |
| seed 3, zero lag | +0.00045 | +0.00048 |
| seed 3, flag case | +0.00015 | +0.00000 |

Every case moves by less than 0.001 fC, which shifts a gain by under 0.1 % and a static error by under 0.01 ps. The lock flag starts high and falls about 40 ps after the pulses end, 150 to 175 ps into the deck on these cases, 140 to 153 ps on the twenty cases of the ff run below and 187 to 201 ps on those of the ss run. `blocks.pfd_pump` therefore reads it over the last quarter of a deck as short as this, from 275 ps on (the last 0.1 of the period before, which the blocks bench's decks, stopped at 0.4, still use). A flag case whose flag fell later than about 310 ps into the deck would read the flag set.

## Predicted and measured PFD gain

The nominal die's gain over DC current, times the die's own DC current, reads every die's gain 3 to 8 % high at tt, so it is not close enough to stand in for the die's own slope. The bench uses it only to place the first flag case, and every figure comes from the die's own two cases. Two of the ten dies needed a third PFD run. The figures come from `python3 -m riolock.bench_mismatch --corner tt` at commit b179d33, seeds split over three processes.

| Seed | Measured gain (uA) | Predicted gain (uA) | Static error (ps) | PFD runs |
|---|---|---|---|---|
| 1 | 50.6 | 53.5 | +15.49 | 2 |
| 2 | 56.2 | 60.3 | +14.86 | 2 |
| 3 | 59.0 | 61.2 | +7.60 | 2 |
| 4 | 52.7 | 56.1 | +18.28 | 3 |
| 5 | 50.4 | 54.5 | +15.99 | 3 |
| 6 | 60.8 | 62.5 | +12.12 | 2 |
| 7 | 58.3 | 63.2 | +12.24 | 2 |
| 8 | 58.8 | 60.9 | +8.18 | 2 |
| 9 | 53.3 | 56.7 | +16.11 | 2 |
| 10 | 53.4 | 57.0 | +11.72 | 2 |

## CPU

A die costs 88 to 219 CPU-s at tt on a loaded machine (load average 4 to 6 on 8 cores). For seeds 8 to 10 the three pump points took 150 s in all, the seven PFD runs 213 s and the three regulator decks 27 s. Several pump points and PFD decks still fall back to gmin stepping from the nominal nodes, and each such operating point costs 10 to 20 s.

### Runs at 1 ps

The bench ran at ff and ss on seeds 1 to 10 with the PFD decks at 1 ps stopped at 0.12 of the period, the supply row and the fallback, at ff on commit 2910a91 and at ss on commit f55af0d, whose mismatch bench is the same (`python3 -m riolock.bench_mismatch --corner C --seeds 1 2 3 4 5 6 7 8 9 10 --workers W --folder build/mm_C`, schematic with mismatch, on a shared machine with a load average of about 8). The ff run had two workers, because a blocks bench ran beside it, and the ss run three. The baseline is the clean-clone CI run at dd5e44c (3 ps, stopped at 0.2, three workers, beside the rest of the sign-off run).

| Figure | ff at dd5e44c | ff at 1 ps | ss at dd5e44c | ss at 1 ps | Limit |
|---|---|---|---|---|---|
| Nominal die's PFD gain over DC, up and dn | 0.815, 1.234 | 1.035, 1.020 | 1.031, 1.020 | 1.020, 1.039 | |
| static_phase_3sigma_ps | 6.54 | 6.52 | 7.59 | 7.58 | at most 25 |
| pll_bw_min_3sigma_mhz | 12.58 | 14.59 | 14.36 | 14.91 | at least 12 |
| pll_bw_max_3sigma_mhz | 28.62 | 31.17 | 19.51 | 19.59 | at most 35 |
| pll_pm_3sigma_deg | 53.4 | 55.2 | 59.6 | 59.4 | at least 50 |
| reg_pm_3sigma_deg | 50.8 | 50.8 | 71.5 | 71.5 | at least 50 |
| reg_bw_3sigma_mhz | 241.0 | 241.0 | 102.4 | 102.4 | at least 100 |
| supply_sens_pct, worst die | not printed | 0.2440 (seed 2) | not printed | 0.1639 (seed 9) | |
| supply_sens mean, sigma | not printed | 0.2132, 0.0191 | not printed | 0.1481, 0.0110 | |
| supply_sens_3sigma_pct | not printed | 0.2704 | not printed | 0.1813 | at most 0.25 |
| PFD runs a die | 2 | 2 | 2 | 2 | |
| CPU of a PFD run (s) | 18.2 | 33.0 | 17.8 | 46.7 | |
| CPU of the regulator deck (s) | 6.3 | 13.3 | 5.4 | 11.8 | |
| CPU of a pump point (s) | 23.9 | 21.7 | 31.5 | 30.4 | |
| CPU of the bench (s) | 1195 | 1533 | 1400 | 2056 | |
| Wall time of the bench (s) | 1006 | 840 | 1133 | 894 | |

The supply row misses its limit at ff on the dies, 0.2704 %/% against 0.25, as design review finding R61 found with the same ten dies (0.270). The worst point is band 0 at 10 % of the span on seven of the ten dies at ff, and band 0 at 90 % below 1 MHz on eight at ss. Every die at both corners started every operating point from the nominal die's nodes. The pump points cost as much as in the CI run, so the machine's load moved the CPU little. The finer step costs each PFD run 1.8 times the CPU at ff and 2.6 times at ss, and the supply row 6 to 7 s of regulator cases, so a die costs about 60 CPU-s more at ss and the bench about 45 % more in all. The whole sign-off run was not timed with these benches. `minutes` is 60 in `signoff/riolock.toml`. That is more than twice the ss run's 894 s, and about twice the 1670 s that the CI run's ratio of wall time to CPU at ss (0.81 s a CPU-s, beside the rest of the sign-off run) gives for 2056 CPU-s.
