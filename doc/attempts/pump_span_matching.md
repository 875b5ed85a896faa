# Pump matching over the span

The pump's own up and down mismatch over the control span is 9.42, 11.03 and 8.35 % at tt, ss and ff (CI run at 80f8446), against the 5 % that the plan sets for it. At vmid, where the loop locks, the two sides agree within 1 %.

## Cause

The down source mirrors the tracking current, and the replica loop sets the up source's gate so that a replica of the up source matches a replica of the down source. At the top of the span the up source's 3-stack and its switch have only vdd - vctrl across them (0.14 V at 0.558 V, tt), so the up current leaves its law first. The replica amplifier is diode loaded, and its low gain leaves the replica's output 23 mV under vctrl at 0.45 V and 39 mV under at 0.55 V, so the replica keeps its law where the pump's up source does not. In the pump sweep of `blocks.pump_sweep` at tt on the netlist of b518880, the up current is 7.2 % under its law at 0.550 V and the down current 1.0 %.

The control span ends where either pump current leaves its own law by 10 %, and at every corner the up current does so first (the regulator tracks to 0.630 V at tt). The mismatch at the span's top is therefore close to 10 % by construction, whatever headroom the up source has. More headroom only moves the top of the span, and supply_sensitivity is read at 90 % of the span, where the ring's sensitivity rises steeply. The mismatch can fall under 5 % at the span's top only if the down current leaves its law together with the up current.

## Attempts

| Attempt | What was changed | Run | Figure |
|---|---|---|---|
| 1 | A 2-stack up source of 64 fins in place of the 3-stack (doc/failures.md) | `bench_blocks` at tt on merged units, design of 55b63e6 | The up current held its law to 0.584 V, so the span ended there, and supply_sensitivity read 0.262 %/% at band 0, 90 % of the span (0.552 V), over the 0.25 limit |
| 2 | The replica amplifier's load made a mirror (NAM gates from ad1 instead of vbp), so the replica follows vctrl | `blocks.pump_sweep` and `blocks.pump_span` at tt on the merged netlist of b518880 with that edit, then `python3 -m riolock.bench_blocks` on the same netlist (SIGNOFF_NETLIST set to it, tt) | The replica now sits within 1 mV of vctrl up to 0.47 V and the mismatch inside the span falls to 0.01 % at vmid, but the up source holds its law to 0.568 V, so the span grows to 0.268 to 0.568 V and the mismatch at its top is 7.88 %. supply_sensitivity reads 0.224 %/% at tt against 0.188, and the bench then stopped in its spur run (the fundamental on vreg moved 3.9 % from period to period against 2 %) |
| 3 | The down side slaved to the up side: the up and replica sources take their gate from the tracking diode, the replica sink and the down source from the replica amplifier through a PMOS mirror and a 3-stack NMOS diode | pump sweep at tt, ss and ff and benches/charge_pump_tran.sp at tt (commit 0064eba) on the merged netlist of b518880 with those edits | With the diode-loaded amplifier the replica stays 60 to 90 mV under vctrl and the mismatch is 8.91 % at tt. With the mirror-loaded amplifier and the up and replica sources at 100 units a position, the DC mismatch over the pump's span is 2.17, 1.85 and 2.41 % at tt, ss and ff, over 0.258 to 0.562, 0.228 to 0.508 and 0.272 to 0.610 V, at the present currents. The drift deck then reads a static offset of -18.0 ps (against -0.01 ps) and a 6.4 mV dip of vctrl each cycle, because the replica loop runs in a limit cycle, its amplifier output swinging from 0.28 to 0.68 V with every pulse. An 8 times stiffer NMOS diode made it -34 ps |
| 4 | Attempt 3 drawn in xschem/charge_pump.sch with a dominant pole at the amplifier output (CCOMP, 1 pF) and a 20 kohm zero in series with CREP (commit f35ab5b, reverted by 7ffa9fe) | `signoff sim signoff/riolock.toml blocks --corner tt` at f35ab5b, and the pump decks at tt | The limit cycle is gone (drift offset +0.74 ps, vctrl dip 0.7 mV), and the bench printed a mismatch of 2.17 % over a span of 0.258 to 0.562 V, supply_sensitivity 0.197 %/%, pump currents of 22.2, 50.3 and 76.1 uA at 10, 50 and 90 % of the span and a least PLL bandwidth of 15.82 MHz. It then stopped in the spur run: the fundamental on vreg moved 5.4 % from one reference period to the next against the 2 % that the spur read allows, so every row at tt went unmeasured. The same read on copies of the netlist moved 5.6 to 31.5 % with CCOMP of 0.1 pF (and a 50 kohm zero), 5 pF and 10 pF, against 0.2 % on the present pump |

Attempts 2 and 3 edited copies of the merged netlist, not the schematic. Attempt 4 was drawn and reverted, so the design is unchanged.

## Open

The slaved pump is the one arrangement that met 5 % at all three corners on the DC sweep. Its replica loop has two high-impedance nodes, the replica's output on CREP and the amplifier's output, and the compensation of attempt 4 leaves a slow movement of the pump's charge from one reference period to the next at the lock point. A loop whose slow pole lies at the replica's output, as in the present pump, with the gain taken from a stage that adds no second high-impedance node, is the next thing to try. The blocks bench at ss and ff and the mismatch bench at ss were not run on any attempt.
