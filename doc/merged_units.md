# Merged unit transistors

Devices whose matching sets a row are built from repeated unit instances, because every instance carries its own 15 mV threshold offset and only averaging over units brings the offset down. On the nominal die the units of a group have the same drain, gate, source and bulk, the same model and the same l and nfin, so they carry equal currents and act as one device of their summed nfin. The nominal benches merge each such group into one instance before they write a deck, which cuts the simulator's device count without changing the circuit.

`riolock.merge.merge_units` reads netlist text and, within each subcircuit, merges instances that agree in all four nodes, the model and every parameter other than nfin. The merged instance keeps the first unit's name and line and takes the summed nfin. A unit array drawn as one instance (doc/unit_arrays.md) netlists to units named NUSA[1] to NUSA[64], which merge into NUSA[1]. Everything else stays as it was: comments, resistors, capacitors, instances that differ in any node or parameter, instances continued on a `+` line, instances whose nfin is not a whole number, and lines outside a subcircuit. The function refuses a netlist that carries `delvtrand`, because a die with mismatch must keep every unit apart.

The wire loads of `riolock.netlist.add_wire_loads` are one capacitor from each net to vss, and merging removes no net, so the load on every node stays as it was. The comparison below shows that the merged device also loads its nodes as the units did together.

## Where it applies

| Bench or command | Netlist |
|---|---|
| blocks (`python3 -m riolock.bench_blocks`) | merged for every deck, noise and spur included, and drawn for the area count |
| loop (`python3 -m riolock.bench_loop`) | merged for every deck |
| buffer (`make buffer`) | as drawn, with mismatch |
| monitor offset (`make monitor-offset`) | as drawn, with mismatch |
| `python3 -m riolock.sim DECK` | as drawn, merged with `--merged` |

The area keeps the drawn netlist because it counts every instance by its own fins, and one device of 32 fins takes less area than 32 devices of one. Each bench prints how many unit instances it merged, for example `loop: netlist: merged 560 unit instances into 19`. At commit 699b19b those are the output buffer (176 instances into 7) and the control monitor (384 into 12). No cell of the loop deck has unit groups yet, so the merge changes only the loop bench's open-loop and monitor decks.

## Comparison

Two plain decks ran at tt through `python3 -m riolock.sim`, once on the netlist as drawn (commit 646aa3f) and once with `--merged` (commit 0787b0c), on the same leaf netlists. The machine was loaded (load average 6 to 10 on 8 cores, and the drawn output buffer deck ran beside the loop bench), so the CPU times are comparable only roughly.

benches/output_buffer_tran.sp runs the output buffer with its duty-cycle loop closed at 2.4 and 3.2 GHz, each at 42, 50 and 58 % input duty.

| Point | Duty drawn (%) | Duty merged (%) | Supply drawn (uA) | Supply merged (uA) |
|---|---|---|---|---|
| 2.4 GHz, 42 % in | 49.9082 | 49.9082 | 77.0865 | 77.0864 |
| 2.4 GHz, 50 % in | 49.9046 | 49.9046 | 77.2084 | 77.2084 |
| 2.4 GHz, 58 % in | 49.8939 | 49.8939 | 77.9085 | 77.9085 |
| 3.2 GHz, 42 % in | 49.9142 | 49.9142 | 90.7464 | 90.7464 |
| 3.2 GHz, 50 % in | 49.9019 | 49.9019 | 90.8322 | 90.8322 |
| 3.2 GHz, 58 % in | 49.8896 | 49.8896 | 91.2181 | 91.2181 |

The settling times agree at every point as well. The deck took 2231 CPU-s (2420 s wall) as drawn and 399 CPU-s (457 s wall) merged.

benches/vctrl_monitor_dc.sp sweeps vctrl up and down through the control monitor. Its trip points agree within 0.5 uV (above 479.917 mV, below 320.087 mV), its supply current at 0.4 V is 7.06032 uA drawn and 7.06026 uA merged, and its peak input current 9.884 pA on both. The deck took 38.8 CPU-s as drawn and 2.3 CPU-s merged.

The two benches also ran at tt before and after the merge on the same loaded machine. `python3 -m riolock.bench_blocks --corner tt` printed every figure the same at 646aa3f and at a3e1fa2 (616 and 619 CPU-s), area included, since no deck of that bench holds a cell with unit groups yet. `python3 -m riolock.bench_loop --corner tt` at 699b19b read the open-loop frequency 12 ppm higher (3.19558 against 3.19554 GHz), the output buffer's power at 0.057 mW on both, and the monitor's at 4.95 against 5.13 uW, a difference that the deck's rshunt makes on the drawn units' inner nodes (doc/failures.md). The README gives the loop figures of both runs.
