# PFD reset delay

The PFD clears both flip-flops once up and dn are both high. The reset loop runs from q_b_up and q_b_dn through a NOR (rst_0), an inverter into gate loads (rst_1) and a second inverter (rst), which pulls x_up and x_dn low, so that q_b rises and the up and dn drivers fall. The reset delay is the shorter of the two pulses at zero lag, which is up, since the up driver rises more slowly into the pump's 24 switch fins than dn does into its 8. It must stay within 30 to 50 ps at every corner and on every die, so that both outputs reach the rail before reset and the pump sees no dead zone.

## Design

Most of the delay is set by NR2 (4 units of one fin) discharging rst_1 into 16 nmos units of 11 fins each, whose channels sit at vss. Such a load takes less charge as the threshold rises and the supply falls, so its delay spreads less from ff to ss than that of any other stage. In a one-stage deck on the kit's models, a 2-fin inverter into 19 fins of nmos load fell 1.31 times slower at ss than at ff, against 1.71 times into a pmos load with its channel at vdd and 1.72 times into its own drain alone. The stages around it whose delay spreads most were made fast, so that the loaded stage sets more of the pulse:

| Device | Units | Role |
|---|---|---|
| NU3, ND3 | 4 | pull x low on reset |
| NU4, ND4 | 8 | pull q_b high |
| NU7, ND7 | 8 | pull up and dn low |
| NR3, NR3p | 8 each | drive rst into the four x resets |
| NR1a, NR1b, NR1pa, NR1pb | 2, 2, 4, 4 | NOR of q_b_up and q_b_dn |
| NU5, NU6, NU7p and their dn copies | 2 each | set path and driver rise |

Every transistor of the reset loop and of the up and dn drivers is built from unit instances, so that a die's threshold shifts average out. The up driver's pull-up (NU7p) stays at 2 units: its slow rise into the pump is subtracted from the pulse and spreads more over the corners than the pulse itself, so making it faster raised the ss to ff ratio (table below). It is the largest single source of the spread between seeds.

## Figures

The nominal figures come from `signoff sim signoff/riolock.toml blocks --corner C` on the schematic of 88a5010, run at commits b98b9b5 (tt), 216088f (ss) and b7712ac (ff), which differ only in code that no blocks figure reads. The seeds come from `python3 -m riolock.pfd_window --corner C --vctrl VMID --flags 25,70 --seed 1 2 3 4 5 6 7 8 9 10` at commit b7712ac, with VMID at 0.3999, 0.3796 and 0.4200 V at tt, ss and ff, 15 mV on every PFD transistor and the other cells merged and nominal.

| Corner | Reset delay, nominal (ps) | Over seeds 1 to 10 (ps) | Lowest peak of up or dn (of vdd) |
|---|---|---|---|
| tt | 37.4 | 35.8 (seed 9) to 41.8 (seed 7) | 1.016 |
| ss | 42.4 | 39.4 (seed 9) to 47.4 (seed 7) | 1.017 |
| ff | 33.5 | 32.4 (seed 9) to 36.8 (seed 7) | 1.014 |

The least margins are 2.4 ps at ff (seed 9) and 2.6 ps at ss (seed 7). With the wire load doubled (c_wire = 3e-16) the nominal die reads 45.2 ps at ss (pfd_window at b7712ac), where the PFD before read 59.3 ps. The ratio from ff to ss fell from 1.58 to 1.27 on the blocks bench's deck.

## Steps taken

Each row below is one zero-lag PFD and pump case (blocks.pfd_pump, the other cells merged) on the nominal die, run on variants of the netlist of commit 9f4a388. Rows build on the ones above them unless marked as dropped.

| Change | ss (ps) | tt (ps) | ff (ps) | ss over ff |
|---|---|---|---|---|
| As built at 9f4a388 | 48.80 | | 31.44 | 1.55 |
| pmos load on rst_1 made an nmos load (19 fins each) | 50.82 | 41.20 | 33.99 | 1.50 |
| NU4 and ND4 at 4 fins | 41.14 | 34.19 | 28.82 | 1.43 |
| NU4 and ND4 at 8 fins, NU3 and ND3 at 4 | 35.00 | 29.73 | 25.50 | 1.37 |
| rst_1 loads at 30 fins each | 43.39 | 36.90 | 31.91 | 1.36 |
| NR2 at 4 fins, loads at 68 fins each | 45.58 | 38.79 | 33.67 | 1.35 |
| NU7 and ND7 at 8 fins, NR3 at 8 fins | 35.30 | 31.79 | 28.76 | 1.23 |
| loads at 88 fins each (built, as 16 units of 11) | 42.26 | 37.88 | 34.20 | 1.24 |
| dropped: a pmos load on rst_0 or on rst | 58.66 | 47.19 | 38.72 | 1.51 |
| dropped: NU7p and ND7p at 4 fins | 55.94 | 45.92 | 38.78 | 1.44 |
| dropped: NR2 as a 2-stack of 4-fin devices | 47.44 | 39.62 | 33.86 | 1.40 |
| dropped: NU7p as a 2-stack of 4-fin devices | 45.83 | 37.64 | 32.40 | 1.41 |

## Effect on the rest of the loop

The faster up and dn falls lower the PFD and pump gain around zero lag, which the model takes as the pump gain: 57.9, 44.5 and 76.8 uA on the up side at tt, ss and ff against 63.0, 48.5 and 85.2 uA in the CI run at 80f8446. The least PLL bandwidth falls with it to 15.34, 14.95 and 14.56 MHz, against 12 MHz. The PFD's share of the random jitter at ff fell from 1.60 to 0.10 ps, and the worst jitter there from 3.41 to 3.14 ps. Every blocks row is met at every corner.

Under mismatch the lower gain raises the static phase error. `signoff sim signoff/riolock.toml mismatch` reads 21.15, 18.67 and 19.49 ps at tt, ss and ff (at b7712ac, 216088f and b7712ac), against 18.28, 18.49 and 16.98 ps in the CI run of 80f8446, with the limit at 25 ps. These are read over the whole cycle now (doc/mismatch_bench.md). Read at the stop as before, the same dies give 20.63 ps at tt and 20.47 ps at ss. No die's wide flag is set at its static error plus 10 ps at any corner, and every mismatch row is met. At ff the nominal die's gain ratio places five first flag cases more than 1 ps off, so those dies need a third PFD run, and the bench took 1413 CPU-s there against 1196 s in the CI run. At tt and ss it took 1180 and 1280 CPU-s.

The loop bench at tt (`signoff sim signoff/riolock.toml loop --corner tt` at b535e8b) meets every row: 13.89 ps of residual phase error, 21.6 ppm, the phase and frequency steps within 12.44 and 2.77 % of the model and 1.558 mW, against 13.71 ps, 27.3 ppm, 10.20 and 7.56 % and 1.556 mW in the CI run of 80f8446, in 945 CPU-s. At ff (the same command at e4816f2) it reads 11.58 ps, 20.2 ppm, 10.04 and 4.07 % and 1.916 mW, against 12.11 ps, 12.6 ppm, 8.18 and 8.84 % and 1.914 mW, in 990 CPU-s. The loop bench has not been run at ss.
