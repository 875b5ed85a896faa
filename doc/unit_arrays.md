# Unit arrays

Each group of parallel unit transistors in the charge pump, the regulator and the PFD is drawn as one instance of the kit symbol with a bus name, for example `name=NUSA[1:64] nfin=1` on `asap7/pmos_lvt.sym`. xschem expands the instance into one device a unit, so the netlist holds exactly the devices that 64 separate symbols gave, and every unit still draws its own threshold shift in the mismatch benches. The pump went from 8468 to 551 lines, the regulator from 2300 to 212 and the PFD from 1877 to 1067.

## Names

The array takes the units' common name without the unit number, and the unit number becomes the bus index.

| Units as drawn before | Array instance | Devices in the netlist |
|---|---|---|
| NUS1A to NUS64A | NUSA[1:64] | NUSA[1] to NUSA[64] |
| NU3_1 to NU3_4 | NU3[1:4] | NU3[1] to NU3[4] |
| Nina_1 to Nina_8 | Nina[1:8] | Nina[1] to Nina[8] |

A scalar net on a pin of the array reaches that pin of every unit. The up source's first stack level netlists as follows:

```
NUSA[1] nus_1 vbpm vdd vdd pmos_lvt l=20n nfin=1
NUSA[2] nus_1 vbpm vdd vdd pmos_lvt l=20n nfin=1
...
NUSA[64] nus_1 vbpm vdd vdd pmos_lvt l=20n nfin=1
NUSB[1] nus_2 vbpm nus_1 vdd pmos_lvt l=20n nfin=1
```

ngspice 45 takes the brackets in device names. Inside the pump deck the first unit is `n.xup.nusa[1]`, and its compact-model nodes are `n.xup.nusa[1]#di` and `n.xup.nusa[1]#t`. You cannot read a parameter of such a device with `@n.xup.nusa[1][gm]`, because ngspice reads the first bracket as the parameter. No bench reads transistor parameters that way.

## Stacks

The units of a stack level share their middle nodes (nus_1 and nus_2 above), as they did when each unit was its own symbol, so the middle nodes stay scalar nets and keep their names. A bus net on a pin, such as `lab=mid[1:64]`, would give each unit its own middle node. xschem pairs the bits of the net with the units of the array from left to right, so NB[3:0] on mid[1:4] joins NB[3] to mid[1], and ngspice names the node `xup.mid[1]`. A `.nodeset` on such a node works, but the control language reads `v(xup.mid[1])` as element 1 of a vector, so `print v(xup.mid[1])` finds no vector. The mismatch bench's node reader also skips node names with brackets. Separate middle nodes would also be a different circuit, and `riolock.merge` would keep those units apart on the nominal die, because the units of a level would no longer share all four nodes. Keep the nets of an array scalar.

## What the tools see

| Tool | Behaviour on array units |
|---|---|
| `riolock.merge` | merges the units of an array into its first unit (NUSA[1] with nfin=64) |
| `riolock.mismatch`, by name | draws one shift for each unit from the seed, the cell and the unit's name (charge_pump/nusa[12]) |
| `riolock.area` | counts every unit by its own fins |
| `riolock.netlist` | adds one wire load for each net, as before |
| mismatch bench `.nodeset` | reads the same node names as before, and leaves out the units' compact-model nodes |

Because the draw follows the device's name and every unit was renamed, every die of the mismatch benches carries a new draw in these three cells. The matching figures of earlier runs therefore do not carry over. Seeds 1 and 4 at tt are compared below.

## Verification

The netlist of each converted schematic holds the same transistors with the same model, sizes and nets as before, unit by unit under the renaming above. The merged netlists are equal up to the first unit's name (pump: 1491 units into 34 devices, regulator: 369 into 21, PFD: 102 into 21), and so are the area count and the wire loads. These checks compared the xschem netlists of commit dbedc2c and commit 6485de0.

The runs below were made at tt on the schematic, before (dbedc2c) and after (6485de0) the conversion, on a machine loaded by other runs.

| Run | Before | After |
|---|---|---|
| `python3 -m riolock.sim benches/charge_pump_dc.sp --corner tt` (the deck of `make sim`), as drawn | 61 printed figures, for example up and down 48.756 and 49.095 uA at 0.40 V | every figure the same |
| the same deck with `--merged` | the same 61 figures | every figure the same |
| `signoff sim signoff/riolock.toml blocks --corner tt` | 33 figures, for example span 0.268 to 0.558 V, reset delay 37.4 ps, jitter 2.95 ps, area 13899 um2 | every figure the same, CPU 396 and 393 s |
| `python3 -m riolock.bench_mismatch --corner tt --seeds 1 4` | nominal die and seeds 1 and 4 | nominal die the same, seeds changed (below) |

The blocks bench's log differs only in CPU and in the device name it prints for the PFD's largest edge-noise source (xpfd.nu6_1 before, xpfd.nu6[1] after).

The new names give each die a new draw in the pump, the regulator and the PFD, while the bias, ring and level shifter keep theirs.

| Figure, worst of seeds 1 and 4 | Before | After |
|---|---|---|
| Static phase error (ps) | 21.15 (seed 4) | 16.64 (seed 4) |
| Regulator phase margin at the span's ends (deg) | 66.2 (seed 4) | 65.3 (seed 4) |
| Regulator bandwidth at the span's ends (MHz) | 168.6 (seed 1) | 179.4 (seed 1) |
| Least PLL bandwidth (MHz) | 15.35 (seed 1) | 16.15 (seed 1) |
| Greatest PLL bandwidth (MHz) | 21.09 (seed 4) | 22.03 (seed 4) |
| Least PLL phase margin (deg) | 59.8 (seed 1) | 60.2 (seed 1) |
| Pump up and down mismatch over the span (%) | 12.86 (seed 1) | 5.50 (seed 4) |
| vreg - vctrl at the span's ends (mV) | 3.25 (seed 4) | 8.05 (seed 1) |

These are two new dies from the same distribution, not an improvement. The README's matching table comes from ten seeds drawn under the old names, so the mismatch bench must run again over all seeds and corners before its figures describe these schematics.

The whole bench then ran at tt on the converted schematics (`signoff sim signoff/riolock.toml mismatch --corner tt -j 1` at 2635e4b, seeds 1 to 10), and every mismatch row of the specification is met there. The three-sigma rows of the limits have no figure from this bench yet.

| Figure, worst of ten seeds at tt | Names of 82ba5c6 (README) | Array names |
|---|---|---|
| Static phase error (ps) | 21.15 (seed 4) | 16.64 (seed 4) |
| Dies with the wide flag set | 0 | 0 |
| Regulator phase margin at the span's ends (deg) | 65.2 (seed 3) | 64.9 (seed 9) |
| Regulator bandwidth at the span's ends (MHz) | 154.2 (seed 8) | 141.3 (seed 5) |
| Least PLL bandwidth (MHz) | 15.35 (seed 1) | 16.15 (seed 8) |
| Greatest PLL bandwidth (MHz) | 23.39 (seed 7) | 23.50 (seed 7) |
| Least PLL phase margin (deg) | 59.3 (seed 8) | 58.5 (seed 5) |
| Pump up and down mismatch, worst (%) | 12.86 (seed 1) | 7.23 (seed 10) |
| vreg - vctrl at the span's ends (mV) | 12.40 (seed 6) | 14.77 (seed 9) |

The bench took 1306 CPU-s on the loaded machine, against 1158 in the CI run. The other corners have not been run on the array names.
