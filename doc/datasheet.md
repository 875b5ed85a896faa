# riolock datasheet

riolock is the clock source of a DRAM PHY. It is an integer-N charge-pump PLL on the ASAP7 low-threshold FinFETs that multiplies a 400 MHz reference by 6, 7 or 8 and delivers 2.4, 2.8 or 3.2 GHz at clk_out with a corrected 50 % duty cycle. The oscillator is a five-stage inverter ring with eight switched-load bands. It runs from its own rail, vreg, which an on-chip regulator drives to follow the loop-filter voltage vctrl, so supply noise reaches the ring only through the regulator's rejection. The pump current follows vctrl through a replica of the ring's devices, which holds the loop bandwidth near 20 MHz over the tuning span and the corners. A small block of SystemVerilog logic, clocked at a quarter of the reference, starts the IP, picks the band and reports lock.

This is a pre-layout design on predictive models. Nothing analog is drawn, so every analog figure in this datasheet comes from schematic netlists with a stated wire load on every net, or from the loop model fitted to them. Each figure names the run that made it and whether it comes from the schematic, the transistor loop, the model, the logic bench against the model or the logic's flow.

## Block diagram

```
ref_in -> ref buffer -> PFD -> charge pump -> loop filter -> vctrl -> regulator -> vreg
                         ^                                                          |
                         |                                            ring (band[2:0], on vreg)
                         |                                                          |
                      clk_div <- divider (3/4 prescaler, P = 2, S = 0..2) <- level shifter -> output buffer (DCC) -> clk_out

control logic on clk_ref / 4: sequencer, band search (counter on clk_div), band check, lock detector, registers
        -> enable, hold, band[2:0], swallow[1:0]        <- wide, below, above, clk_div
```

The analog top level (the `riolock` subcircuit in spice/riolock.sp) holds the reference buffer (two kit inverters), the bias cell, the PFD, the charge pump, the loop filter, the regulator, the ring, the level shifter, the divider, the output buffer and the control monitor. The control logic (`riolock_logic` in rtl/) sits beside it and is connected as the ports below show.

## Ports

### Analog top level

| Port | Direction | Function |
|---|---|---|
| ref_in | in | 400 MHz reference, buffered by two kit inverters (INVx2_ASAP7_75t_L) |
| enable | in | starts the bias cell, regulator, pump, output buffer and monitor, from the logic |
| hold | in | turns the pump off and ties vctrl to vmid, from the logic |
| band0, band1, band2 | in | ring band, 0 is the slowest, from the logic |
| swallow0, swallow1 | in | divider swallow count S, N = 6 + S, from the logic |
| clk_out | out | output clock, 2.4, 2.8 or 3.2 GHz, sized for the 20 fF root of the PHY clock tree |
| clk_div | out | divider output, to the logic's clk_div |
| wide | out | PFD flag, set for a reference cycle in which one PFD pulse ran alone for longer than the flag's window, to the logic |
| below, above | out | control monitor flags, vctrl under 20 % or over 80 % of the control span, to the logic |
| vdd, vss | supply | one rail, 0.7 V ± 5 % |

### Control logic

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 400 MHz reference |
| clk_div | in | 1 | divider output, clocks the band search's frequency counter |
| reset_n | in | 1 | asynchronous reset, active low |
| wide | in | 1 | PFD flag, sampled on clk_ref |
| below, above | in | 1 each | monitor flags, synchronised into clk_ctl |
| clk_ctl | out | 1 | register bus clock, clk_ref / 4 (100 MHz) |
| address | in | 2 | register address |
| write_data | in | 8 | write data |
| write_enable | in | 1 | write strobe, sampled on clk_ctl |
| read_data | out | 8 | registered read data, valid one clk_ctl cycle after the address |
| enable | out | 1 | to the analog enable |
| hold | out | 1 | to the analog hold |
| band | out | 3 | to band2 to band0 |
| swallow | out | 2 | to swallow1 and swallow0 |
| lock | out | 1 | lock flag |

Reset is asserted asynchronously and released through a two-stage synchroniser in each of the three clock domains (clk_ref, clk_ctl and clk_div). Every logic output is 0 or 1 within four reference cycles of reset.

## Registers

The register bus is 8 bits wide on clk_ctl. clk_ctl starts after reset_n rises, and the bus accepts writes from the third rising edge of clk_ctl; a write sampled on either of the first two edges is ignored and sets no flag. A write takes effect on the clk_ctl edge that samples write_enable, and a read returns the addressed register one clk_ctl cycle later.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | control | 0 run, 1 restart, 2 manual | 0x01 | Run low stops the IP (enable low, hold high, lock low). Writing restart as 1 starts a new band search. With manual set, a restart skips the search and uses the manual band. |
| 1 | divide | 1:0 S | 0x02 | Divide select, N = 6 + S. A write of S = 3 is refused and sets the refused flag. Any other write is kept in a shadow register and starts a new search. |
| 2 | band | 2:0 band in use (read), 6:4 manual band (read) | 0x00 | A write sets the manual band from bits 2:0. |
| 3 | status | 0 lock, 1 lost, 2 failed, 3 refused, 7:4 state | 0x00 | Lost and refused are sticky. Write 1 to bit 1 or bit 3 to clear them. |

The state field reads the sequencer's state.

| State | Code | Meaning |
|---|---|---|
| IDLE | 0 | run low, or the cycle after reset |
| START | 1 | bias and regulator starting, loop held |
| SEARCH_WAIT, SEARCH_COUNT, SEARCH_READ | 2, 3, 4 | band search: settle, count window, result |
| STEP | 5 | band check: band stepped, loop held |
| SETTLE | 6 | loop closed, settling |
| CHECK | 7 | vctrl compared with the monitor window |
| DETECT | 8 | lock detector counting |
| LOCKED | 9 | lock asserted |
| FAILED | 10 | band search failed, loop held until a restart |

## Start-up and calibration

After reset is released the sequencer raises enable and holds the loop (hold high, vctrl at vmid) for 200 ns while the bias cell and the regulator start. The blocks bench reads vreg settled 65.8, 108.9, 38.7, 65.1 and 73.5 ns after enable at tt, ss, ff, ff_hot_low and ss_rc_low (schematic, cold start in the clean-clone CI run at dd5e44c), well inside that time.

The supply current peaks while the regulator starts, because its first stage saturates and turns the pass device fully on. The same run reads peaks of 13.69, 9.00, 20.41, 14.38 and 8.22 mA after a cold enable and 13.80, 9.32, 20.47, 14.52 and 9.56 mA after an enable that follows a stop, at the same five corners (schematic). The aim for the start is 3 mA, which is not met, and the item stands open in signoff/pending. At ff_hot_low the supply current settles at 3.20 mA, so no start can meet the aim there while the steady current stays as it is. A start limit was built and then withdrawn, because it cost regulator bandwidth, supply rejection, settling and jitter (doc/attempts/soft_start.md).

The band search then runs a binary search over the eight bands with the loop held, starting at band 4. For each trial it waits 50 ns, then counts rising edges of clk_div over a window of 32 reference cycles, and keeps the trial bit when the count is 32 or less (the ring is not too fast). The window is opened and closed by a gate that is synchronised into clk_div, and the count is read on clk_ctl only after a done flag has come back through its own synchroniser. A count that never arrives is read as too slow. Three trials pick the band.

The band check then releases hold and lets the loop settle for 500 ns. While vctrl is below vlow (20 % of the span) the band is stepped down by one, and while it is above vhigh (80 %) the band is stepped up by one, each step holding the loop for 50 ns and settling again for 500 ns. The search fails at band 0 with vctrl below vlow, at band 7 with vctrl above vhigh, or when the step direction reverses twice. A failed search sets the failed bit, keeps lock low and holds the loop until you restart it.

With vctrl inside the window the lock detector takes over. Lock is asserted after 128 consecutive reference cycles with no wide pulse, vctrl inside the window and a running count difference within one. The running difference is the sum of (count - 32) over back-to-back windows of 32 reference cycles, and it restarts at lock. Lock is lost on a run of four wide pulses, on vctrl leaving the window or on a running difference of two, and the sequencer then returns to the band check. The lost bit of the status register holds the event until you clear it.

The wide flag compares the PFD's two pulses, not their length, so the PFD's reset delay drops out of its window. The window must lie above the worst static phase error under mismatch plus 10 ps and below the 70 ps lag of a slipping loop. The blocks bench reads its edge, in 5 ps steps of lag, at 37.5, 47.5, 32.5, 37.5 and 47.5 ps of lag (39.2, 49.6, 33.7, 39.1 and 49.7 ps of pulse difference) at tt, ss, ff, ff_hot_low and ss_rc_low (schematic, clean-clone CI run at dd5e44c). In the same run the worst static error under mismatch is 4.9 ps (ss), and the mismatch bench finds no die of the ten whose flag is set at its own static error plus 10 ps at any of the five corners.

The lock time from reset release to the lock flag, band search included, is the `lock_time` row below (logic bench against the model fitted at each corner). When the band check has to take one step, the stated typical parameter set of the logic bench locks in 2.15 µs (logic bench in the clean-clone CI run at dd5e44c).

## Output frequency

The divider is a TSPC 3/4 prescaler with a program count of 2 and a swallow count S of 0 to 2, so N = 6 + S.

| N | S | divide register | clk_out | Select |
|---|---|---|---|---|
| 6 | 0 | 0x00 | 2.4 GHz | write 0x00 to address 1 |
| 7 | 1 | 0x01 | 2.8 GHz | write 0x01 to address 1 |
| 8 | 2 | 0x02 | 3.2 GHz | the reset value, or write 0x02 to address 1 |

A write to the divide register starts a new band search. The new S reaches swallow only while hold is high, so the divide ratio never changes under a running loop, and lock is asserted again after the search, the band check and the lock detector have run. To change the output frequency you therefore only write the divide register and wait for lock. A write of 0x03 is refused, leaves the ratio as it was and sets the refused bit.

## Operating conditions

The specification's rows hold at five corners. Resistors and capacitors are ideal and scaled by the corner's passive spread (r_scale and c_scale), and every net of a leaf schematic carries a wire load of 0.15 fF to ground.

| Corner | Process | vdd (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| tt | typical | 0.700 | 25 | × 1.0 |
| ss | slow | 0.665 | 105 | × 1.2 |
| ff | fast | 0.735 | -40 | × 0.8 |
| ff_hot_low | fast | 0.665 | 105 | × 0.8 |
| ss_rc_low | slow | 0.665 | 105 | × 0.8 |

Mismatch is a threshold shift of 15 mV sigma on every transistor, drawn from a fixed seed and the device's name (seeds 1 to 10). Every device whose matching sets a row is built from repeated unit instances, so its shift averages over the units.

| Quantity | Value |
|---|---|
| Reference | 400 MHz, from a kit inverter with 20 ps edges |
| Output load | 20 fF, the root of the PHY clock tree |
| Supply | one rail, 0.7 V ± 5 % |
| Temperature | -40 to 105 °C |

ff_hot_low and ss_rc_low are crossings of these ranges that tt, ss and ff never visit. The other crossings (ss at -40 °C, ff with the passives at 1.2, tt at 105 °C and 0.665 V, and tt with the passives at 0.8 and at 1.2) were run through the blocks bench on the final circuits at 1ce543a, and every row of that bench is met at each of them (doc/crossings.md). The least margins there are the PLL bandwidth at ff with the passives at 1.2 (13.66 MHz against at least 12 MHz) and the PLL phase margin at tt with the passives at 0.8 (55.9 deg against at least 50 deg). The loop and mismatch benches were not run at these crossings.

## Specification

Every row of the specification is listed below at each corner with its limit. The figure of a mismatch row is the worst of the ten seeds, and that of a three-sigma row the mean and three standard deviations over them. The stretch rows and the reported area gate nothing, and `ip_power_mw` is the goal that adds the transistor circuit's power and the logic's. The margin of every row with the wire loads doubled is given in doc/wire_loads.md, from runs made before the PFD's reset path and the regulator's first stage were rebuilt. What is not yet met or measured stands in signoff/pending.

In the clean-clone CI run at dd5e44c every row that was measured is met at every corner that judges it, and each of the four planted faults is caught. The run ended SIGNOFF OPEN because the mismatch bench does not print supply_sensitivity_3sigma yet and the eight fractional-N rows have no bench yet.

<!-- specification table: begin (generated by python3 -m riolock.datasheet, do not edit) -->

This table is generated by `python3 -m riolock.datasheet` from the report of the clean-clone CI run at dd5e44c, which ended with SIGNOFF OPEN. Each corner's figure is the one that its bench printed there, and the margin is the least distance inside the limit over the corners, negative outside it.

| Row | Limit | tt | ss | ff | ff_hot_low | ss_rc_low | Least margin | Source | Bench |
|---|---|---|---|---|---|---|---|---|---|
| Lowest band at the bottom of the middle 80% of the control span (`band_low`) | at most 2.4 GHz | 0.7452 | 0.5628 | 0.9905 | 1.02 | 0.7146 | +1.38 GHz (ff_hot_low) | schematic | blocks |
| Highest band at the top of the middle 80% of the control span (`band_high`) | at least 3.2 GHz | 6.514 | 4.34 | 9.438 | 6.497 | 4.527 | +1.14 GHz (ss) | schematic | blocks |
| Least overlap of adjacent bands, in % of a band's range (`band_overlap`) | at least 20 % | 90.8 | 88.5 | 93.2 | 92.3 | 90.6 | +68.5 % (ss) | schematic | blocks |
| Regulator loop phase margin, every band and the tuning span (`reg_phase_margin`) | at least 50 deg | 69.4 | 75.7 | 60.9 | 66 | 68.7 | +10.9 deg (ff) | schematic, .ac | blocks |
| Regulator closed-loop bandwidth, every band and the tuning span (`reg_bandwidth`) | at least 100 MHz | 272.7 | 163.2 | 502.6 | 351.5 | 356.2 | +63.2 MHz (ss) | schematic, .ac | blocks |
| Period shift per 1% supply ripple, DC to 100 MHz (`supply_sensitivity`) | at most 0.25 %/% | 0.1723 | 0.1403 | 0.2133 | 0.1576 | 0.1499 | +0.0367 %/% (ff) | schematic, .ac and ring runs | blocks |
| Least PLL bandwidth over bands and divide ratios (`pll_bw_low`) | at least 12 MHz | 15 | 14.77 | 13.6 | 14.63 | 14.53 | +1.6 MHz (ff) | model | blocks |
| Greatest PLL bandwidth over bands and divide ratios (`pll_bw_high`) | at most 35 MHz | 21.34 | 17.68 | 23.94 | 18.02 | 16.64 | +11.06 MHz (ff) | model | blocks |
| Least PLL phase margin, regulator pole included (`pll_phase_margin`) | at least 50 deg | 61.7 | 63.3 | 54.9 | 55.5 | 55.1 | +4.9 deg (ff) | model | blocks |
| Integrated random jitter, 100 kHz to 200 MHz, estimated from .noise and the ISF (`jitter`) | at most 5 ps | 3.07 | 2.95 | 3.34 | 3.01 | 2.9 | +1.66 ps (ff) | model, estimate from .noise and the ISF | blocks |
| Integrated random jitter, stretch goal (`jitter_stretch`) | at most 4 ps (stretch) | 3.07 | 2.95 | 3.34 | 3.01 | 2.9 | +0.66 ps (ff) | model, estimate from .noise and the ISF | blocks |
| Reset release to lock flag, band search included (RTL against the model) (`lock_time`) | at most 3 us | 1.579 | 1.579 | 1.579 | 1.579 | 1.579 | +1.421 us (tt) | logic bench against the model | blocks |
| Reference spur at the output (`ref_spur`) | at most -35 dBc (stretch) | -74.4 | -70.4 | -72 | -61.3 | -64.6 | +26.3 dBc (ff_hot_low) | schematic, model Kvreg | blocks |
| Area of devices and passives, reported only (`active_area`) | reported | 17236 | 17236 | 17236 | 17236 | 17236 | reported | schematic, count of the netlist | blocks |
| Output duty cycle under mismatch, correction loop closed, no trim (`duty_cycle`) | 48 to 52 % | 49.22 | 50.72 | 49.07 | 49.15 | 49.22 | +1.069 % (ff) | schematic with mismatch | buffer |
| Output duty cycle under mismatch at the mean and three standard deviations over the seeds, each point on its own, the farther side from 50 % (`duty_cycle_3sigma`) | 48 to 52 % | 48.68 | 51.43 | 48.06 | 48.54 | 48.69 | +0.063 % (ff) | schematic with mismatch | buffer |
| Static phase error of the PFD and pump at lock, worst of the mismatch seeds (`lock_phase_mismatch`) | at most 25 ps | 4.4 | 4.9 | 4.06 | 4.22 | 3.62 | +20.1 ps (ss) | schematic with mismatch | mismatch |
| Mismatch seeds whose wide flag is set at their own static phase error plus 10 ps, about three times the estimated rms jitter (`lock_flag_mismatch`) | at most 0 | 0 | 0 | 0 | 0 | 0 | +0 (tt) | schematic with mismatch | mismatch |
| Regulator loop phase margin at the span's ends, worst of the mismatch seeds (`reg_phase_margin_mismatch`) | at least 50 deg | 66.9 | 74.3 | 56.7 | 63.8 | 69.4 | +6.7 deg (ff) | schematic with mismatch, .ac | mismatch |
| Regulator closed-loop bandwidth at the span's ends, worst of the mismatch seeds (`reg_bandwidth_mismatch`) | at least 100 MHz | 210.2 | 133.1 | 405.6 | 260.4 | 289.5 | +33.1 MHz (ss) | schematic with mismatch, .ac | mismatch |
| Least PLL bandwidth with each seed's pump gain, over bands and the span (`pll_bw_low_mismatch`) | at least 12 MHz | 15.28 | 15.43 | 14.06 | 15.11 | 14.81 | +2.06 MHz (ff) | model with each die's pump and regulator | mismatch |
| Greatest PLL bandwidth with each seed's pump gain, over bands and the span (`pll_bw_high_mismatch`) | at most 35 MHz | 22.27 | 18.52 | 25.67 | 19.95 | 17.2 | +9.33 MHz (ff) | model with each die's pump and regulator | mismatch |
| Least PLL phase margin with each seed's pump gain and regulator, regulator pole included (`pll_phase_margin_mismatch`) | at least 50 deg | 59.8 | 60.6 | 54.7 | 54.9 | 54.7 | +4.7 deg (ff) | model with each die's pump and regulator | mismatch |
| Static phase error of the PFD and pump at lock, largest magnitude of the mean and three standard deviations over the seeds (`lock_phase_3sigma`) | at most 25 ps | 6.87 | 7.59 | 6.54 | 6.07 | 5.71 | +17.41 ps (ss) | schematic with mismatch | mismatch |
| Regulator loop phase margin at the span's ends, mean less three standard deviations over the seeds (`reg_phase_margin_3sigma`) | at least 50 deg | 62.8 | 71.5 | 50.8 | 59.9 | 66.6 | +0.8 deg (ff) | schematic with mismatch, .ac | mismatch |
| Regulator closed-loop bandwidth at the span's ends, mean less three standard deviations over the seeds (`reg_bandwidth_3sigma`) | at least 100 MHz | 140.7 | 102.4 | 241 | 181.4 | 279.7 | +2.4 MHz (ss) | schematic with mismatch, .ac | mismatch |
| Period shift per 1% supply ripple, DC to 100 MHz, with each seed's regulator, mean plus three standard deviations over the seeds (`supply_sensitivity_3sigma`) | at most 0.25 %/% | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | schematic with mismatch, .ac and ring runs | mismatch |
| Least PLL bandwidth over bands and the span, mean less three standard deviations over the seeds (`pll_bw_low_3sigma`) | at least 12 MHz | 14.83 | 14.36 | 12.58 | 14.46 | 13.77 | +0.58 MHz (ff) | model with each die's pump and regulator | mismatch |
| Greatest PLL bandwidth over bands and the span, mean and three standard deviations over the seeds (`pll_bw_high_3sigma`) | at most 35 MHz | 24.2 | 19.51 | 28.62 | 21.88 | 18.12 | +6.38 MHz (ff) | model with each die's pump and regulator | mismatch |
| Least PLL phase margin, regulator pole included, mean less three standard deviations over the seeds (`pll_phase_margin_3sigma`) | at least 50 deg | 59 | 59.6 | 53.4 | 54.2 | 54.3 | +3.4 deg (ff) | model with each die's pump and regulator | mismatch |
| DTC delay range beyond its least delay, at least one VCO period at 2.4 GHz (`dtc_range`) | at least 417 ps | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | schematic | dtc |
| DTC integral nonlinearity over the codes used, after a straight-line fit or the correction that the logic applies (`dtc_inl`) | at most 0.8 ps | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | schematic | dtc |
| Fractional mode at N = 6.875: mean phase error at the PFD over the last 64 reference cycles (transistor loop) (`frac_lock_phase`) | at most 25 ps | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | transistor loop | frac |
| Fractional mode at N = 6.875: output frequency over the last 64 reference cycles against 2.75 GHz (transistor loop) (`frac_lock_freq`) | at most 20 ppm | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | transistor loop | frac |
| Fractional mode at N = 6.875: peak-to-peak phase error at the PFD over the last 64 reference cycles, noiseless (transistor loop) (`frac_residual`) | at most 10 ps | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | transistor loop | frac |
| Worst fractional spur over N = 6 + k/8, from the DTC's measured INL through the loop (model) (`frac_spur`) | at most -40 dBc | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | model with the DTC's INL | frac |
| Integrated random jitter in fractional mode, 100 kHz to 200 MHz, DTC noise and quantisation included (model) (`frac_jitter`) | at most 5 ps | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | model, estimate from .noise and the ISF | frac |
| Fractional mode: reset release to the lock flag, band search and DTC gain calibration included (logic against the model) (`frac_lock_time`) | at most 5 us | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | not measured in this run | logic bench against the model | frac |
| Residual phase error after settling, typical corner (`lock_typical`) | at most 25 ps | 0.26 | not judged | not judged | not judged | not judged | +24.74 ps (tt) | transistor loop | loop |
| Output frequency error after settling, typical corner (`lock_typical_freq`) | at most 500 ppm | 4.1 | not judged | not judged | not judged | not judged | +495.9 ppm (tt) | transistor loop | loop |
| Residual phase error after settling, every corner (`lock_phase`) | at most 25 ps | 0.26 | 1.4 | 0.18 | 2.6 | 2.44 | +22.4 ps (ff_hot_low) | transistor loop | loop |
| Output frequency error after settling, every corner (`lock_freq`) | at most 500 ppm | 4.1 | 3 | 13.6 | 7.3 | 36.3 | +463.7 ppm (ss_rc_low) | transistor loop | loop |
| Model against transistors, response to a reference phase step (`model_phase_step`) | at most 20 % | 9 | 10.62 | 8.44 | 14.73 | 10.59 | +5.27 % (ff_hot_low) | transistor loop against the model | loop |
| Model against transistors, response to a reference frequency step (`model_freq_step`) | at most 20 % | 2.11 | 2.39 | 5.23 | 4.04 | 6.54 | +13.46 % (ss_rc_low) | transistor loop against the model | loop |
| Supply power of the transistor circuit, locked at 3.2 GHz (`power_analog`) | at most 12 mW | 1.558 | not judged | not judged | not judged | not judged | +10.44 mW (tt) | transistor loop | loop |
| Failed checks of the self-checking logic bench (`logic_bench`) | at most 0 | 0 | not judged | not judged | not judged | not judged | +0 (tt) | logic bench against the model | logic |
| Outputs unknown after reset in Icarus (`logic_reset`) | at most 0 | 0 | not judged | not judged | not judged | not judged | +0 (tt) | logic bench, Icarus | logic |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate (`setup_slack`) | at least 0 ns | 0.0192 | not judged | not judged | not judged | not judged | +0.0192 ns (tt) | flow | flow |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate (`hold_slack`) | at least 0 ns | 0.0296 | not judged | not judged | not judged | not judged | +0.0296 ns (tt) | flow | flow |
| Routing violations of the logic layout (`route_violations`) | at most 0 | 0 | not judged | not judged | not judged | not judged | +0 (tt) | flow | flow |
| Power of the routed logic (`power_logic`) | reported | 0.0263 | not judged | not judged | not judged | not judged | reported | flow | flow |
| Goal: spec.power_analog + spec.power_logic (`ip_power_mw`) | at most 12 mW | 1.584 | not judged | not judged | not judged | not judged | +10.42 mW (tt) | transistor loop and flow | loop and flow |

The report gives these reasons for the rows not measured in this run:

- `supply_sensitivity_3sigma`: 5 of 5 runs gave no value: at tt, no line 'supply_sens_3sigma_pct = number' was printed (only: static_phase_ps, wide_at_lock, reg_pm_deg, reg_bw_mhz, pll_bw_min_mhz, pll_bw_max_mhz, pll_pm_deg, pump_mismatch_pct and 21 more)
- `dtc_range`: there is no [[bench]] named dtc yet
- `dtc_inl`: there is no [[bench]] named dtc yet
- `frac_lock_phase`: there is no [[bench]] named frac yet
- `frac_lock_freq`: there is no [[bench]] named frac yet
- `frac_residual`: there is no [[bench]] named frac yet
- `frac_spur`: there is no [[bench]] named frac yet
- `frac_jitter`: there is no [[bench]] named frac yet
- `frac_lock_time`: there is no [[bench]] named frac yet

<!-- specification table: end -->

You can regenerate the table from any whole sign-off run with `python3 -m riolock.datasheet build/signoff/riolock/report.json`, which rewrites only the region between its two markers and names the run from the report's commit (or from `--run`). The table has a column for each corner of the limits file, in its order. The table above was written with `--run`, because the report's commit alone does not say that the run came from a clean clone in CI.

## Regulator

The regulator drives vreg, the ring's rail, to follow vctrl at unity gain. It is a two-stage error amplifier with a PMOS pass device. The first stage is an NMOS pair, each side a 3-stack of 24 unit instances, with a PMOS mirror load (3-stacks of 24, 24 and 6 fins, 16 units on the diode side and 19 on the output side). It ends in an NMOS diode, a 3-stack of 5 one-fin units a position, which the second stage mirrors 6:1. Both drains of the pair sit high enough that each input stack stays in saturation at the top of the control span on 0.665 V. The second stage drives the gate of the pass device (48 units of 30 fins) through a diode-connected mirror of 48 one-fin units (30:1), so the pass gate follows vdd at high frequency. vreg carries a 180 pF decap (scaled by c_scale) and a constant bleed current, so the pass device carries the bleed current as well as the ring's, even at the bottom of the span, where the ring draws least. The amplifier senses vreg through a 10 ohm resistor (Rsense), where the benches break the loop for its .ac. The tail and its reference (32 units each) and the bleed (24 units) are mirrors of the bias cell's ibias_reg. With enable low the pass gate is pulled to vdd and the bias current is cut, so the pass device is off.

| Port | Direction | Function |
|---|---|---|
| vctrl | in | loop-filter voltage, the set point |
| vreg | out | ring supply |
| enable | in | starts the regulator |
| ibias_reg | in | bias current from the bias cell |
| vdd, vss | supply | |

Note that the pass device only sources current. After a fall of vctrl, vreg falls only as fast as the ring and the bleed discharge the decap, at 8.6, 6.5, 13.1, 14.6 and 14.2 mV/ns at tt, ss, ff, ff_hot_low and ss_rc_low (band 3, middle of the span, 40 mV fall of vctrl). These come from the blocks bench of the clean-clone CI run at dd5e44c (schematic). The loop model holds vreg to that rate.

### Loop gain and phase margin

The blocks bench runs the regulator's .ac at nine points: bands 0, 3 and 7 at 10, 50 and 90 % of the control span. Its load is a kit device fitted to the running ring's average current and incremental conductance at that point, read from two ring transients a few millivolts apart, because the DC solution of a ring sits at its inverters' thresholds and would give the wrong load. The loop is broken at the sense input. The table gives each band's figures at the three span points, from the blocks bench of the clean-clone CI run at dd5e44c (schematic, .ac). The limit of the specification is at least 50 deg of phase margin at every band and span point.

| Corner | vctrl at 10, 50, 90 % (V) | Unity gain (MHz) | Phase margin (deg) | DC loop gain (dB) |
|---|---|---|---|---|
| tt | 0.297, 0.413, 0.529 | 220, 246, 202 to 203 | 69.4 to 69.5, 72.6, 81.0 to 81.1 | 36.3 to 36.5, 31.6 to 31.7, 25.7 to 25.9 |
| ss | 0.270, 0.376, 0.482 | 134, 161, 129 | 75.7, 76.1, 83.2 | 36.1 to 36.2, 32.9, 26.4 to 26.6 |
| ff | 0.316, 0.444, 0.572 | 368, 394 to 395, 341 to 342 | 60.9 to 61.0, 68.0 to 68.1, 77.2 to 77.3 | 36.1 to 36.3, 30.1 to 30.3, 25.1 to 25.3 |
| ff_hot_low | 0.258, 0.368, 0.478 | 291, 338, 251 to 252 | 66.0, 67.9, 80.0 to 80.1 | not run |
| ss_rc_low | 0.272, 0.369, 0.466 | 228, 298, 258 | 71.3, 68.7, 75.3 | not run |

Where a cell gives a range, it spans the three bands, whose fitted loads at a given vreg are nearly the same. The DC loop gain comes from the regulator figures, `python3 -m riolock.regulator_sheet --corner C --seeds 1-10` at 393fb1a, whose circuits are those of dd5e44c (schematic, .ac). It repeats the bench's nine points and reproduces the bench's margins and bandwidths to the digits that the bench prints. It was run at tt, ss and ff only. The least margin sits at the bottom of the span at ff (60.9 deg in bands 0 and 3), where the DC loop gain is highest. At ss_rc_low the least margin is at the middle of the span (68.7 deg). At the top of the span the larger ring current lowers the load's resistance, which lowers the gain and raises the margin at every corner.

Under mismatch, the mismatch bench runs the same .ac on every one of ten dies (seeds 1 to 10, 15 mV sigma on every transistor of the bias, regulator and the loop's other cells) at 10 and 90 % of the span in band 0, on the nominal ring's stand-ins. Its worst figures are the rows `reg_phase_margin_mismatch` and `reg_bandwidth_mismatch` of the specification. The mean less three standard deviations over the ten dies gives the rows `reg_phase_margin_3sigma` and `reg_bandwidth_3sigma`. In the clean-clone CI run at dd5e44c the worst margins were 66.9, 74.3, 56.7, 63.8 and 69.4 deg at tt, ss, ff, ff_hot_low and ss_rc_low (seed 4, and seed 5 at ss_rc_low), and the least bandwidths 210.2, 133.1, 405.6, 260.4 and 289.5 MHz (seed 5, seed 6 at ff and seed 2 at ss_rc_low). The three-sigma figures hold the regulator's smallest margins to a limit, 50.8 deg at ff against at least 50 deg and 102.4 MHz at ss against at least 100 MHz. The regulator figures below add the ten dies at 10 % of the span in band 3. There the least margin is 66.9, 74.3 and 56.7 deg at tt, ss and ff (seed 4 at each) and the least bandwidth 276, 152 and 509 MHz (seed 2 at each), and vreg differs from vctrl by -8.4 to +15.1 mV over the dies at tt.

### Closed-loop bandwidth

The closed-loop bandwidth is the frequency where vreg/vctrl first falls 3 dB below its low-frequency value. The specification asks for at least 100 MHz at every band and span point. It is least at the top of the span, where the loop gain is lowest, at every corner but ss_rc_low, where the bottom of the span is lowest (356 MHz against 388 MHz at the top).

| Corner | Bandwidth at 10, 50, 90 % of the span (MHz) | Slowest closed-loop time constant (ns) |
|---|---|---|
| tt | 356, 380 to 381, 273 | 0.41 |
| ss | 189, 230, 163 to 164 | 0.51 |
| ff | 656, 662 to 663, 503 to 504 | 0.30 |
| ff_hot_low | 497, 570 to 571, 352 to 353 | 0.33 |
| ss_rc_low | 356, 492, 388 | 0.36 |

The figures come from the blocks bench of the clean-clone CI run at dd5e44c (schematic, .ac). The time constant is that of the fit that the loop model uses, from band 3 at the middle of the span. In the regulator figures at 393fb1a the closed loop peaks by 0.19 dB at 10 % of the span at ff and by less than 0.01 dB at every other point of tt, ss and ff (schematic, .ac).

### Step on the running ring

The blocks bench steps vctrl up by 10 mV in band 0 at 10 % of the span, where the margin is least at every corner but ss_rc_low, with the regulator driving the running ring and level shifter on transistors. vreg moves from 291.0 to 301.2 mV at tt, and 10 ns after the step the part still unsettled reads 0.00 % of the step at all five corners (blocks bench, clean-clone CI run at dd5e44c, schematic). The ring then runs at 0.7455 GHz against 0.7452 GHz from the tuning runs at tt. No slow pole-zero doublet is seen, so the regulator adds no slow tail to the lock.

### Supply rejection

vdd reaches the ring through the regulator's rejection (vreg/vdd) and through the ring's own sensitivity to vdd, since the band switches and the level shifter's output stage sit on vdd. The regulator's .ac rejection on the running ring's stand-in moves by at most 1.2 dB from 1 to 100 MHz.

| Corner | vreg/vdd at 10, 50, 90 % of the span, worst of 1, 10, 30 and 100 MHz (dB) |
|---|---|
| tt | -36.0, -34.4, -28.6 |
| ss | -36.1, -34.2, -27.8 |
| ff | -36.2, -34.1, -28.7 |

These come from the regulator figures at 393fb1a in band 3 (schematic, .ac). The `supply_sensitivity` row in the table above combines that rejection with the ring's sensitivities as (Sv·|vreg/vdd| + |Svdd|)·vdd at the nine points, which bounds the period shift from above. The ripple sweep (`make ripple`) checks it on transistors with a 1 % sine on vdd at 1, 10, 30 and 100 MHz, and doc/ripple.md gives its results and the runs that made them. Those runs were made before the regulator's first stage was rebuilt for the low supply, and the sweep has not been run on the present regulator.

### Output noise

The blocks bench reads the regulator's output noise at every lock point for the jitter estimate, with `.noise` on the regulator and the bias cell at the running ring's stand-in, and prints its density at 1 MHz. In the clean-clone CI run at dd5e44c it reads 4.44 to 4.60 nV/√Hz at tt, 5.41 to 5.55 at ss, 3.65 to 3.76 at ff, 4.60 to 4.86 at ff_hot_low and 4.78 to 5.05 at ss_rc_low (schematic, `.noise`). At the jitter's worst point (N = 6, band 7, and band 5 at ff_hot_low) the regulator's noise gives 2.26, 2.06, 2.51, 2.20 and 2.08 ps rms of the estimated jitter at the same corners, the largest of the sources.

The integrated figure below comes from the regulator figures at 393fb1a in band 3, over 100 kHz to 200 MHz, with the regulator and the bias cell as sources and the stand-in's own noise left out, since it belongs to the ring (schematic, `.noise`).

| Corner | Output noise at 10, 50, 90 % of the span (µV rms) | Density at 1 MHz (nV/√Hz) |
|---|---|---|
| tt | 68.3, 60.6, 57.1 | 5.0, 4.5, 4.4 |
| ss | 82.1, 70.0, 63.6 | 6.7, 5.5, 5.4 |
| ff | 55.0, 50.6, 50.1 | 3.9, 3.6, 3.7 |

You can repeat the tt figure at the middle of the span with the plain deck benches/regulator_noise.sp (`python3 -m riolock.sim benches/regulator_noise.sp --corner tt --merged`). Its stand-in is the band-3 fit of an earlier run of the regulator figures at 24b7c31, and it reads 60.5 µV rms at 393fb1a, the stand-in's noise included.

### Power

The regulator draws from vdd the ring's current through the pass device, the bleed and the amplifier's currents. The table gives its supply current at tt in band 3 with the regulator on a supply of its own, and the part that does not reach the ring (regulator figures at 393fb1a, schematic, operating point).

| Corner | vctrl (V) | Supply current (mA) | Into the ring's stand-in (mA) | Bleed and amplifier (mA) |
|---|---|---|---|---|
| tt | 0.297 | 1.344 | 0.130 | 1.214 |
| tt | 0.413 | 1.946 | 0.602 | 1.344 |
| tt | 0.529 | 2.853 | 1.397 | 1.456 |

At 0.7 V the bleed and amplifier cost 0.85 to 1.02 mW, which is most of the IP's power at tt (the `power_analog` row). Over the corners the same part is 1.23 to 1.45 mA at ss and 1.26 to 1.59 mA at ff.

### Regulator figures

| Figure | tt | ss | ff | ff_hot_low | ss_rc_low | Limit | Source |
|---|---|---|---|---|---|---|---|
| Phase margin, worst of nine points (deg) | 69.4 | 75.7 | 60.9 | 66.0 | 68.7 | at least 50 | schematic, .ac |
| Closed-loop bandwidth, worst of nine points (MHz) | 273 | 163 | 503 | 352 | 356 | at least 100 | schematic, .ac |
| Phase margin over ten dies, band 3 at 10 % (deg) | 66.9 | 74.3 | 56.7 | not run | not run | | schematic with mismatch, .ac |
| Step unsettled 10 ns after it (% of the step) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | | schematic |
| vreg/vdd, worst of four tones at three points in band 3 (dB) | -28.6 | -27.8 | -28.7 | not run | not run | | schematic, .ac |
| Output noise, 100 kHz to 200 MHz, band 3, worst point (µV rms) | 68.3 | 82.1 | 55.0 | not run | not run | | schematic, .noise |
| Supply current at the middle of the span, band 3 (mA) | 1.946 | 1.740 | 2.395 | not run | not run | | schematic, operating point |

The first two rows are the specification's `reg_phase_margin` and `reg_bandwidth` and the step row is the step of the same blocks bench, all from the clean-clone CI run at dd5e44c. The other rows are the regulator figures at 393fb1a, whose circuits are those of dd5e44c. The regulator figures are made by `make regulator-sheet CORNER=C`, which runs `python3 -m riolock.regulator_sheet --corner C --seeds 1-10` and draws the loop-gain plot below, and they were run at tt, ss and ff only. They took 126, 119 and 165 CPU-s at tt, ss and ff, two corners at a time on an 8-core machine that was otherwise used only for editing documents.

## Plots

![Regulator loop gain at tt](plots/regulator_loop_gain.png)

The regulator's loop gain and phase at tt in band 3, at 10, 50 and 90 % of the control span, with the phase margin marked as a bar from -180 deg at each unity-gain frequency. The grey curves are the ten mismatch dies at 10 % of the span. The table comes from `python3 -m riolock.regulator_sheet --corner tt --seeds 1-10` at 393fb1a (schematic, .ac), and `make regulator-sheet CORNER=tt` draws the plot from it in build/regulator_sheet/tt/regulator_loop_gain.png.

![Tuning curves](plots/tuning.png)

The ring's frequency in every band over vctrl at tt, ss and ff, through the regulator's static tracking. Dots are the measured points, lines the model's interpolation, and the dashed lines the ends of the middle 80 % of the span, inside which the bands must cover 2.4 to 3.2 GHz. It is drawn by `python3 -m riolock.plots` from the parameters that the blocks bench fitted at tt, ss and ff in the clean-clone CI run at dd5e44c (schematic).

![Lock transient at tt](plots/lock_tt.png)

The transistor loop at tt locked at 3.2 GHz, with the model beside it: a 200 ps phase step on the left and a 0.5 % frequency step on the right. The plots of ss and ff are plots/lock_ss.png and plots/lock_ff.png. They come from the loop bench of the clean-clone CI run at dd5e44c (transistor loop and model), which draws the same plot at ff_hot_low and ss_rc_low in its run folders.

![Phase noise by source at tt](plots/phase_noise_tt.png)

The estimated phase noise of each source at the jitter's worst point at tt (N = 6, band 7), drawn by the blocks bench of the clean-clone CI run at dd5e44c from its own table. It is an estimate from `.noise` of each block and the ring's impulse sensitivity function, shaped by the model's loop, because ngspice has no periodic noise analysis.

![Routed control logic](plots/logic_layout.png)

The control logic after the kit's stock OpenROAD flow. doc/flow.md describes the flow, its constraints and the run that made the plot, and the rows `setup_slack`, `hold_slack`, `route_violations` and `power_logic` in the table above come from it.
