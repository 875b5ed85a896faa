# PFD drive and reset delay

The PFD has two dynamic flip-flops. Each one's q_b falls on its own input edge and rises again on reset, and each side turns q_b into the two pump gate signals: an inverter gives up (or dn), and a pass gate gives up_b (or dn_b) a matched delay. The pump's up switch and its dummy are 24 pmos fins each and its down switch and dummy 8 nmos fins each, so the up side drives about three times the gate area of the down side. Each side's drive is sized for its own load, so that at zero lag both switches conduct for the same time at every corner and the loop locks with next to no static phase error.

The reset loop runs from q_b_up and q_b_dn through a NOR (rst_0), an inverter into gate loads (rst_1) and a second inverter (rst), which pulls x_up and x_dn low, so that q_b rises and the drivers fall. The reset delay is the shorter of the two pulses at zero lag, now dn. It must stay within 30 to 50 ps at every corner and on every die, so that both outputs reach the rail before reset and the pump has no dead zone.

## Design

| Device | Units (fins) | Role and reason |
|---|---|---|
| NU7, ND7 | 24, 8 | pull up and dn low, three to one like the switch loads |
| NU7p, ND7p | 9, 3 | pull up and dn high. A sharp dn rise moves the down switch's turn-on less over the corners |
| NU8 and NU8p, ND8 and ND8p | 3, 2 | pass gates to up_b and dn_b. At 6 fins the zero-lag charge spread 0.03 fC more from ff to ff_hot_low |
| NU4, ND4 | 24, 8 | pull q_b high on reset, three to one like the loads on q_b |
| NU5 and NU6, ND5 and ND6 | 18, 8 | pull q_b low on the input edge (2-stacks) |
| NU3, ND3 | 4 | pull x low on reset |
| NR3, NR3p | 8 each | drive rst into the four x resets |
| NR1a, NR1b, NR1pa, NR1pb | 2, 2, 4, 4 | NOR of q_b_up and q_b_dn |
| NR2, NR2p | 4, 2 | drive rst_1 |
| NR2c | 12 units of 9 fins | nmos gate load on rst_1, which sets most of the reset delay |

Every transistor of the reset loop and of the up and dn drivers is built from unit instances, so that a die's threshold shifts average out. The pass gates are single devices, as before.

The 2-stacks that pull q_b low set how early each switch turns on. With them at 6 and 2 units (three to one), the zero-lag charge moved from -0.073 fC at ff to +0.226 fC at ss. A q_b pull-down that is strong against its load keeps the turn-on of both switches close to the input edge, where the pmos and nmos switches' different thresholds matter least. At 18 and 8 units the charge spans -0.051 to +0.063 fC over the five corners. The up pull-down is 2.25 times the dn one rather than three times, because part of each q_b load (the NOR, the wide logic and the q copy) is the same on both sides.

The reset delay is set by NR2 (4 units of one fin) discharging rst_1 into nmos gates whose channels sit at vss. Such a load takes less charge as the threshold rises and the supply falls, so its delay spreads less from ff to ss than a pmos load or a stage's own drain. The heavier q_b loads of the new drivers lengthened the loop, so the load fell from 176 to 108 fins to bring the reset delay back to the middle of 30 to 50 ps.

## Figures

The nominal figures come from `signoff sim signoff/riolock.toml blocks --corner C -j 1` on the schematic of commit f2cafed (schematic). The charge is that of a whole reference cycle at zero lag: the PFD and pump deck runs to 0.4 of the period, and the pump's idle current over the rest of the period and the remainder beyond it, read from a zero-lag deck of the whole period, are added (blocks.pfd_pump and blocks.pfd_tail). The static error is that charge over the gain of the side whose pulse moves. The window is the lag at which wide sets, read between flag cases 5 ps apart, and the pulse difference there.

| Corner | Zero-lag charge (fC) | Static error (ps) | Reset delay (ps) | Window, lag (ps) | Window, pulse difference (ps) | Gain up, dn (uA) |
|---|---|---|---|---|---|---|
| tt | -0.052 | +0.92 | 37.8 | 37.5 (35 to 40) | 39.2 | 56.5, 53.1 |
| ss | +0.043 | -1.03 | 45.1 | 47.5 (45 to 50) | 49.6 | 40.9, 41.8 |
| ff | -0.052 | +0.73 | 32.1 | 32.5 (30 to 35) | 33.7 | 70.7, 76.4 |
| ff_hot_low | +0.089 | -1.38 | 36.5 | 37.5 (35 to 40) | 39.1 | 64.9, 64.1 |
| ss_rc_low | +0.047 | -0.88 | 45.1 | 47.5 (45 to 50) | 49.7 | 52.4, 53.8 |

Before the drivers were balanced, the same bench read -0.759, -0.586 and -0.914 fC at tt, ss and ff (CI run at d600820), about +13 ps of static error, with a reset delay of 37.4, 42.4 and 33.5 ps and a window of 37.5, 45.2 and 29.2 ps of pulse difference. The window now sits above the worst static error under mismatch plus 10 ps (WINDOW_FLOOR) and below the 70 ps of lag of a slipping loop at every corner.

The PFD has not been run over seeds 1 to 10 on its own on these sizes. The mismatch bench of the clean-clone signoff run at commit d5d1021 (five corners) ran every die and met lock_phase_mismatch, lock_phase_3sigma and lock_flag_mismatch at every corner; its figures are in that run's report.

The sizing steps below were run on the nominal die alone.

## Steps taken

Each row below is one zero-lag PFD and pump case (blocks.pfd_pump at 2 ps, the other cells merged) on the nominal die, run on variants of the netlist of commit dbedc2c, with the charge over the whole cycle (fC). The reset delay is the shorter pulse (ps). Rows build on the ones above them.

| Change | tt | ss | ff | ff_hot_low | ss_rc_low | Reset delay at tt, ss, ff |
|---|---|---|---|---|---|---|
| As built at dbedc2c | -0.726 | | | | | 37.9 (up) at tt |
| Up side three times: NU4 24, NU5 and NU6 6, NU7 24, NU7p 6, NU8 and NU8p 6 | +0.023 | +0.226 | -0.073 | | | 41.2, 48.3, 36.4 |
| NU7p 18 and ND7p 6 | -0.065 | +0.077 | -0.112 | +0.132 | | 48.8, 59.1, 41.9 |
| ND5 and ND6 4, NU5 and NU6 12 | -0.055 | +0.063 | -0.096 | +0.108 | +0.073 | 49.0, 58.7, 42.1 |
| NU7p 9 and ND7p 3, NU5 and NU6 10, NU8 and NU8p 3, load 110 fins | -0.049 | +0.071 | -0.074 | +0.102 | | 36.1, 43.2, 30.8 |
| Load 126 fins | -0.055 | +0.060 | -0.097 | +0.084 | +0.096 | 38.6, 45.8, 33.0 |
| ND5 and ND6 6, NU5 and NU6 15 | -0.043 | +0.062 | -0.065 | +0.097 | +0.084 | 39.5, 47.0, 33.7 |
| ND5 and ND6 8, NU5 and NU6 19 | -0.043 | +0.050 | -0.052 | +0.083 | +0.059 | 40.3, 47.9, 34.8 |
| NU5 and NU6 18, load 108 fins (built) | -0.051 | +0.042 | -0.048 | +0.063 | +0.047 | 37.8, 45.1, 32.4 |

The hot corners read more up charge than the cold ones. Part of it is the pump's idle current, +25 nA at ss and +36 nA at ff_hot_low against -3 nA at tt, which adds +0.04 and +0.05 fC over the rest of the cycle. Larger pass gates (6 or 9 fins), a stronger q_b pull-up on the up side (32 units) and a stronger dn pull-down (12 units) each widened the spread from ff to ff_hot_low.

## Effect on the rest of the loop

In the clean-clone signoff run of the merged circuits (five corners, 3628 s of wall time) every row of the integer loop was met at every corner, the loop bench's lock rows among them. The per-corner figures of that run have not yet been copied into this page.
