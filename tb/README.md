# Control logic and its testbench

The control logic (rtl/) starts the PLL, picks the ring's band and reports lock. It runs on clk_ctl, a quarter of the 400 MHz reference, which it divides from clk_ref itself. Only the band search's frequency counter runs on clk_div. Reset is asserted asynchronously and released by a two-stage synchroniser in each of the three clock domains (clk_ref, clk_ctl and clk_div).

## Operation

After reset the sequencer raises enable and holds the loop (hold high, vctrl at vmid) for 200 ns while the bias and regulator start. The band search then runs a binary search over the eight bands. For each trial band it waits 50 ns and counts clk_div rising edges over 32 reference cycles, and it keeps the trial bit when the count is 32 or less. The count window is opened and closed by a gate that is synchronised into clk_div, and clk_ctl reads the count only after a done flag has come back through its own synchroniser.

The band check then releases hold and waits 500 ns. While vctrl is below vlow the band is stepped down by one, and while it is above vhigh the band is stepped up by one. Each step holds the loop for 50 ns and settles for another 500 ns. The search fails at band 0 with vctrl below vlow, at band 7 with vctrl above vhigh, or when the step direction reverses twice. A failed search leaves lock low and the loop held until you restart it.

With vctrl inside the window the lock detector takes over. Lock is asserted after 128 consecutive reference cycles with no wide PFD pulse, vctrl inside the window and a running count difference within one. The running difference is the sum of (count - 32) over back-to-back windows of 32 reference cycles, and it restarts at lock. Lock is lost on a run of four wide pulses, on vctrl leaving the window or on a running difference of two. The sequencer then returns to the band check. Every counter saturates.

With the stated parameter sets a cold start locks 1.58 µs after reset release, and 2.15 µs when the band check has to take one step. The limit is 3 µs.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 400 MHz reference |
| clk_div | in | 1 | divider output |
| reset_n | in | 1 | asynchronous reset, active low |
| wide | in | 1 | PFD pulse wider than its threshold, sampled on clk_ref |
| below, above | in | 1 each | vctrl_monitor flags, synchronised into clk_ctl |
| clk_ctl | out | 1 | bus clock, clk_ref / 4 |
| address | in | 2 | register address |
| write_data | in | 8 | write data |
| write_enable | in | 1 | write strobe, sampled on clk_ctl |
| read_data | out | 8 | registered read data, valid one clk_ctl cycle after the address |
| enable | out | 1 | bias, regulator, pump and ring enable |
| hold | out | 1 | pump off, vctrl held at vmid |
| band | out | 3 | ring band, 0 is the slowest |
| swallow | out | 2 | divider swallow count S, N = 6 + S |
| lock | out | 1 | lock flag |

## Registers

clk_ctl starts after reset_n rises, and the bus accepts writes from the third rising edge of clk_ctl; a write sampled on either of the first two edges is ignored and sets no flag.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | control | 0 run, 1 restart, 2 manual | 0x01 | Run low disables the PLL. Writing restart as 1 starts a new search. With manual set, a restart skips the search and uses the band register's manual band. |
| 1 | divide | 1:0 S | 0x02 | A write of S = 3 is refused and flagged. Any other write is kept in a shadow register, which reaches swallow only while hold is high, and starts a new search. |
| 2 | band | 2:0 band (read), 6:4 manual band | 0x00 | Reads the band in use and the manual band. A write sets the manual band from bits 2:0. |
| 3 | status | 0 lock, 1 lost, 2 failed, 3 refused, 7:4 state | 0x00 | Lost and refused are sticky and are cleared by writing 1 to them. |

## Running the bench

You run the whole bench with `make logic` or `python3 -m riolock.bench_logic`. It works in `$SIGNOFF_DIR` when that is set and in build/logic otherwise. It prints `failures` (failed checks), `unknown_outputs` (from the reset test) and `cpu_s`, and it exits non-zero when a simulation cannot run. It takes about 40 CPU-seconds.

The cocotb testbench (closed_loop.py) closes the loop around the edge-by-edge model riolock.model.Loop. At every reference edge it hands the logic's outputs to the model, advances the model to the next edge and drives clk_div, wide, below and above at the event times that the model returns. All cases of a run share one Icarus simulation, and each case starts from reset on a whole reference period.

The reset test (reset_test.sv) runs the logic in Icarus with both clocks running, the ring clock only after enable. Every output must be 0 or 1 within 4 reference cycles of reset being asserted, and at every reference edge after that through two resets and 4000 reference cycles. It prints the number of output bits that were ever unknown.

`riolock.logic_run.lock_times(params, workdir)` runs the cold starts to N = 6, 7 and 8 with any parameter file, which is how the blocks bench reads the lock time with the fitted model.

## Cases

The parameter sets in tests/cases/logic_*.toml are stated, not fitted, and tb/logic_cases.py writes them. Every lock case also checks the band that the search picked against the counts at vmid (within one count), that the final band reaches the target inside the window, that lock holds afterwards, and that vctrl lies within 5 mV of the tuning table's value 300 ns or more after lock, which is over ten time constants of the slowest closed-loop pole.

| Case | Parameter set | Checks | Lock (µs) |
|---|---|---|---|
| cold_typical_n6, n7, n8 | typical | lock within 3 µs | 1.58 |
| cold_slow_n6, n7, n8 | slow | lock within 3 µs | 1.58 |
| cold_fast_n6, n7, n8 | fast | lock within 3 µs | 1.58 |
| band0_n6 | band0 | lock in band 0, the only band that reaches 2.4 GHz although it counts 34 at vmid | 1.58 |
| band7_n8 | band7 | lock in band 7, the only band that reaches 3.2 GHz although it counts 30.5 at vmid | 1.59 |
| band_step_n7 | step | the search stops one band low, and the band check takes exactly one step | 2.15 |
| unreachable_n8 | unreachable | search failed at an end band, lock never asserted, loop held | |
| held_off_n8 | held | a loop held 0.25 % off its target is flagged wide and never locks in 8 µs | |
| lost_lock_n8 | typical | the pump stopped for 300 ns loses lock within 100 ns, sets lost, and locks again | 1.58 |
| manual_band_n7 | typical | a restart with a manual band locks in that band | 1.02 |
| divide_while_locked_n6 | typical | a write of S = 0 while locked at N = 8 drops lock, moves swallow only under hold and never through 3, and locks at N = 6 | 1.38 |
| refused_divide_n8 | typical | S = 3 is refused and flagged, the loop stays locked, and the flag clears | 1.58 |
| reset_in_search_n7 | typical | reset in the search gives the reset values, and the logic locks again | 1.58 |

The lock times are model runs with the stated sets, measured from reset release, from the restart or from the divide write. In held_off_n8 the testbench keeps the model's hold high, so the pump never corrects the ring.
