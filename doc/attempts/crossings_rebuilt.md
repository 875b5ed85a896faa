# Blocks bench at the crossings on the rebuilt circuits

The blocks bench runs through at five of the six crossings of doc/crossings.md. At ff with the passives at 1.2 (`signoff sim signoff/riolock.toml blocks -j 1 --corner ff --at r_scale=1.2 --at c_scale=1.2`) it prints every block, model, lock and jitter figure and then stops in the spur deck, so signoff counts that crossing's rows as not measured and ref_spur has no figure there. Every figure below is from the schematic through that command.

| Attempt | Change | Commit | Result |
|---|---|---|---|
| 1 | none, the bench as at the locked corners | 619fa1f | stopped in the first ring tuning runs: band 7 at vreg 0.5848 V, period still moving by 0.022 % across the first window (0.02 % allowed), after 47 s |
| 2 | a ring run whose window drifts runs again with its first level 20 periods longer | caf638e | tuning, regulator, supply, PFD, divider, cold start, model and jitter all read (pll_bw_high 31.71 MHz, jitter 3.65 ps); stopped in the spur deck: fundamental on vreg 32.430 uV moving by 2.559 uV between periods (0.70 uV allowed), read 3.75 ns after the first edge, 692 s |
| 3 | attempt 2, and a spur deck that has not settled runs again with its read twice as late | c2cd3cd | at 7.5 ns the fundamental read 19.161 uV moving by 1.266 uV (0.43 uV allowed), stopped, 806 s; the change was taken out |
| 4 | the same with the read four times as late | d42f431 | at 15 ns the fundamental read 19.530 uV moving by 1.266 uV, stopped, 703 s; the change was taken out |

The two lag cases' own fundamentals hardly move after 3.75 ns (43.14 and 24.65 uV at 3.75 ns, 42.96 and 24.92 uV at 15 ns). What moved between the first two reads is vctrl's drift in each case (-1.55 and -0.16 mV/us at 3.75 ns, -0.62 and +1.18 mV/us from 7.5 ns on), and with it the share at which the two cases are combined. From 7.5 ns the spread between periods stays at 1.266 uV, so it is steady rather than unsettled. The two cases 4 ps apart differ by 1.7 times in ripple at this crossing, and the cause of the period-to-period difference of their combination has not been traced.
