# Blocks bench at the crossings on the rebuilt circuits

The blocks bench runs through at five of the six crossings of doc/crossings.md. At ff with the passives at 1.2 (`signoff sim signoff/riolock.toml blocks -j 1 --corner ff --at r_scale=1.2 --at c_scale=1.2`) it prints every block, model, lock and jitter figure and then stops in the spur deck, so signoff counts that crossing's rows as not measured and ref_spur has no figure there. Every figure below is from the schematic through that command.

| Attempt | Change | Commit | Result |
|---|---|---|---|
| 1 | none, the bench as at the locked corners | 619fa1f | stopped in the first ring tuning runs: band 7 at vreg 0.5848 V, period still moving by 0.022 % across the first window (0.02 % allowed), after 47 s |
| 2 | a ring run whose window drifts runs again with its first level 20 periods longer | caf638e | tuning, regulator, supply, PFD, divider, cold start, model and jitter all read (pll_bw_high 31.71 MHz, jitter 3.65 ps); stopped in the spur deck: fundamental on vreg 32.430 uV moving by 2.559 uV between periods (0.70 uV allowed), read 3.75 ns after the first edge, 692 s |
| 3 | attempt 2, and a spur deck that has not settled runs again with its read twice as late | c2cd3cd | at 7.5 ns the fundamental read 19.161 uV moving by 1.266 uV (0.43 uV allowed), stopped, 806 s; the change was taken out |
| 4 | the same with the read four times as late | d42f431 | at 15 ns the fundamental read 19.530 uV moving by 1.266 uV, stopped, 703 s; the change was taken out |

The two lag cases' own fundamentals hardly move after 3.75 ns (43.14 and 24.65 uV at 3.75 ns, 42.96 and 24.92 uV at 15 ns). What moved between the first two reads is vctrl's drift in each case (-1.55 and -0.16 mV/us at 3.75 ns, -0.62 and +1.18 mV/us from 7.5 ns on), and with it the share at which the two cases are combined. From 7.5 ns the spread between periods stays at 1.266 uV, so it is steady rather than unsettled. The two cases 4 ps apart differ by 1.7 times in ripple at this crossing, and the cause of the period-to-period difference of their combination has not been traced.

## Spur deck on the rebuilt PFD

With the PFD's rebuilt reset path the ff crossing with the passives at 1.2 runs through. At tt, 105 °C, 0.665 V (`signoff sim signoff/riolock.toml blocks -j 1 --corner tt --at temp=105 --at vdd=0.665`) the spur deck then stopped in the same way. Every figure below is from the schematic through the named command, on a machine shared with other simulations (load average 5 to 7 on 8 cores), so the CPU figures are about twice those of an idle machine.

| Attempt | Change | Commit | Result |
|---|---|---|---|
| 5 | none, ff with the passives at 1.2 | dbedc2c | every row read and met, spur settled at the first read (2.626 and 2.649 uV, 0.022 uV apart), -82.5 dBc, 699 CPU-s |
| 6 | none, tt, 105 °C, 0.665 V | dbedc2c | stopped in the spur deck: fundamental 26.944 uV moving by 1.260 uV between periods (0.589 uV allowed), read 3.75 ns after the first edge, 369 CPU-s |
| 7 | attempt 6's spur deck run by hand to 40 ns, each period read on its own | dbedc2c | each case's fundamental holds within 0.01 uV from 7.6 ns on (58.97 and 41.84 uV), and the combination reads 29.09 uV within 0.001 uV from 7.6 to 27.6 ns |
| 8 | a read that still moves runs again 4 and then 12 periods later, and one that still moves after that gives the spur at its bound | 66dadad | tt, 105 °C, 0.665 V: the read 4 periods later (13.75 ns) gives 29.084 uV within 0.000 uV, -63.4 dBc, 419 CPU-s; ff_hot_low (`--corner ff_hot_low`) settles at the first read, -61.0 dBc, 392 CPU-s |
| 9 | attempt 8, ff with the passives at 1.2 | cb4f8d3 | every row read and met, spur settled at the first read (0.022 uV apart), -82.5 dBc, 635 CPU-s |

The cause is vctrl's drift in each case, which is still changing when the first read starts. In the case with the divider 9.62 ps late it runs -0.74, -2.30 and -0.79 mV/us over the periods from 2.6, 5.1 and 7.6 ns, and it holds from there on. The read removes one straight line through the two periods' means, so each period keeps a ramp of its own drift less the window's mean drift, and a ramp of slope s adds s·T/π to a period's fundamental. About 1.6 mV/us of change in the drift between the two periods gives the 1.26 uV. This does not explain the steady 1.266 uV of attempts 3 and 4, read 7.5 and 15 ns after the first edge, and the circuits of those commits were not run again here.

The deck now moves its read later by a count of reference periods (4, then 12) while the fundamental still moves, so the CPU of a settled read is unchanged (one deck of about 10 s) and a late one adds about 17 s. Where the fundamental still moves after the last delay, each harmonic is taken at its magnitude plus the spread between the periods, which bounds the spur from above, and the bench prints `spur_bounded = 1` with the spread (`spur_spread_uv`) and the read time (`spur_read_ns`). No crossing run so far has needed the bound. supply_sensitivity is missed at both hot, low-supply crossings run (0.2541 %/% at tt and 0.2563 %/% at ff_hot_low), as doc/crossings.md gives for the ff crossing, and every other row of these runs is met.

## Outcome

On the final circuits at 1ce543a the blocks bench runs through at every crossing of doc/crossings.md, and each spur deck settles at its first window (0.065 uV apart at most), so none gives its spur at the bound.
