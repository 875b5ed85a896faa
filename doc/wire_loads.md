# Wire loads doubled

Nothing analog is drawn for riolock, so every net of a leaf schematic carries a stated wire load of 0.15 fF to ground (`c_wire = 1.5e-16`), and the rows are judged at that load. The wire-load study stands in for the layout step: every bench runs again at every corner with the load doubled (`c_wire = 3e-16`), and the table below gives each row's figure and margin at both loads. The margin is the distance to the nearest limit, positive inside it. A row that fails at twice the load is a finding of the study, and the row itself is still judged at the stated load.

## Running the study

```
make wire-loads                               # both loads, every bench and corner, 3 cores each
make wire-loads WIRE_LOAD_OPTIONS="-j 4"
python3 -m riolock.wire_loads --stated DIR... --doubled DIR... --label "words"
```

`make wire-loads` starts `signoff sim signoff/riolock.toml blocks loop buffer --at c_wire=...` once at each load, with its runs in `build/wire_loads/stated` and `build/wire_loads/doubled`, and then writes `build/wire_loads/table.md` from the figures that each bench printed in its own log. The last form builds the table from runs made elsewhere, several at each load. It exits with 1 when a figure exists at one load only. Both loads together take about 250 CPU-minutes, most of it in the loop bench.

## Runs

| Load | Bench | Run |
|---|---|---|
| stated | blocks, buffer | `signoff sim ... blocks buffer -j 3 --at c_wire=1.5e-16` at commit 236c180 |
| stated | loop | `signoff sim ... loop -j 3 --at c_wire=1.5e-16` at commit 4b21030 |
| doubled | blocks, buffer | `signoff sim ... blocks buffer -j 3 --at c_wire=3e-16` at commit 236c180, blocks at ff again at ab79cca |
| doubled | loop | `signoff sim ... loop -j 3 --at c_wire=3e-16` at commit 4b21030, ff again at ab79cca |

The blocks bench at ff with the doubled load first stopped in a ring tuning deck that ngspice stopped at its 1 ps floor, and ab79cca lets such a deck run once more at 0.8 ps (doc/failures.md). The loop runs at 4b21030 hold the output buffer as it was before its detector grew to 32 unit instances. The loop deck sees the buffer only through its input gates and a diode on ibias_buf (2 fins there, 16 at ab79cca), and the open-loop run reads the buffer's power on a supply of its own, so the loop's rows do not depend on the detector. The figures come from transistor decks of the schematics, and the PLL bandwidth, phase margin, lock time and jitter shaping from the model fitted to them at each corner and load.

## Margins

TABLE

## Findings

**The PFD at ss.** With the doubled load the PFD's reset delay at ss grows from 55.9 to 80.3 ps, and its wide flag stays clear at a 70 ps lag, where the up pulse is 143 ps long. The blocks and loop benches check that the flag separates the 0 and 10 ps lags from the 40 and 70 ps ones, so both benches stop at ss with "the wide flag does not separate the narrow pulses from the wide ones", and no blocks or loop row has a figure there. The duty cycle at ss, from the buffer bench, moves by 0.02 %. The PFD's reset path, kit flip-flops and the delay that follows them, carries the wire load on every net, so its delay follows the load (43.7 to 62.2 ps at tt, 33.5 to 46.4 ps at ff). The wide flag is the lock detector's input, so with twice the wire load at ss a 70 ps error would not be flagged.

**Residual phase error.** The longer reset lets the mismatched pump put more net charge into each cycle at zero lag (-0.64 fC against -0.55 fC at tt), so the static phase error grows from 9.84 to 11.94 ps at tt and lock_phase moves by 1.5 ps. It keeps 13 ps of margin.

**Reference spur.** The spur falls by about 7 dB at tt and ff. The larger wire load on the regulator's and filter's nets filters the 400 MHz ripple on vreg further.

Every other row moves by less than 1 % of its margin: the band edges by under 1 %, the regulator's margin and bandwidth by a fraction of a degree and a few MHz, the supply sensitivity by 0.0005 %/%, the jitter by 0.02 ps and the duty cycle by under 0.1 %.
