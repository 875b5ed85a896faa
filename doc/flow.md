# Logic flow

The control logic (rtl/, top riolock_logic) is placed and routed with the stock OpenROAD flow scripts (ORFS) on the ASAP7 standard cells of regular threshold. The configuration is in flow/: `config.mk`, the constraints `riolock_logic.sdc` (ps and fF), the post-CTS repair `post_cts.tcl`, a floorplan hook `keep_clock_buffer.tcl` and `run.sh`, which runs ORFS's Makefile from `$FLOW_HOME` on one thread with its logs, reports and results under build/flow/. Nothing is written into `$FLOW_HOME`.

## Clocks

| Clock | Source | Period | Clocks |
|---|---|---|---|
| clk_ref | port clk_ref | 2500 ps (400 MHz) | divide-by-four, its reset synchroniser, wide-pulse monitor |
| clk_ctl | output of the buffer ctl_buffer.driver, clk_ref divided by 4 | 10 ns | sequencer, registers, flag synchronisers, count window's control side |
| clk_div | port clk_div | 500 ps (2 GHz) | band-search frequency counter and its reset synchroniser |
| async_inputs | virtual | 2500 ps | launches reset_n, below and above |

clk_ctl is created on a kit buffer that the RTL instantiates after the divider flop (rtl/clock_buffer.sv, a plain assignment in simulation), because the tree builder crashes on a generated clock on the flop's own output. The floorplan hook marks that buffer dont_touch so that buffer removal keeps it.

clk_div is constrained at the fastest divider output that the band search can produce, not at the reference frequency. The divider must count the ring up to 10.35 GHz at ff (divider range row of the blocks bench, CI run at 80f8446), which over the smallest modulus N = 6 gives 1.725 GHz. The 500 ps period leaves 16 % margin. During the search vctrl sits at vmid, below the rail that sets the 10.35 GHz figure.

clk_ref and clk_ctl form one synchronous group, so the crossings between the wide-pulse monitor and the sequencer are timed normally. clk_div is asynchronous to both. The count window's gate and done flags cross through two-flop synchronisers, and the 7-bit result is read by clk_ctl only after done has crossed, so it is stable for at least two clk_ctl cycles. The clock groups leave that result path untimed. Clock uncertainty is 50 ps for setup and 20 ps for hold.

## Ports

| Ports | Constraint |
|---|---|
| address, write_data, write_enable | input delay 0 to 4000 ps from the clk_ctl port |
| read_data, enable, hold, band, swallow, lock | output delay 0 to 4000 ps from the clk_ctl port, 4 fF load |
| wide | input delay 0 to 500 ps from clk_ref (the PFD's flag flop switches after the reference edge) |
| reset_n, below, above | at most 2500 ps to their synchronisers, ignoring clock latency, and no hold check |

The bus and the analog controls are clocked by the clk_ctl output port, so their delays count from the clock's arrival at that port (-reference_pin). Inputs are driven by BUFx2_ASAP7_75t_R.

## Corners and repair

Synthesis (Yosys with its built-in slang reader) maps to the slow library (CORNER = WC). Placement, the clock tree and routing repair timing at two corners at once, slow (SS) and fast (FF), with a hold margin of 30 ps. The SDC sets a 5 % derate, early 0.95 and late 1.05. ORFS's own repair after the clock tree is skipped (SKIP_CTS_REPAIR_TIMING = 1). In its place, `post_cts.tcl` reads the SDC again with the tree built, so that clocks are propagated, then repairs setup and hold and legalises. That repair may add buffers up to 60 % of the instances, because with both corners in one session clk_ctl takes the slow corner's latency up to its divider at the fast corner too, which inflates the hold misses that the tool sees there.

Most of the hold buffers sit on the clk_ref to clk_ctl paths. clk_ctl arrives behind clk_ref by the divider flop, the buffer and its own tree, so the monitor's burst and quiet flags reach the sequencer before the edge that must not capture them. Without hold repair those paths miss hold by 182 ps at the slow corner and 96 ps at the fast one (fault below).

## Running it

```
make flow                    # the bench: flow, timing, power (python3 -m riolock.bench_flow)
flow/run.sh                  # ORFS alone, to its last step; flow/run.sh cts stops after the tree
make layout-plot             # doc/plots/logic_layout.png from the final GDS
```

The bench deletes build/flow/, runs the whole flow, and then times the routed netlist (6_final.v with the extracted 6_final.spef) in OpenSTA, one session for the slow and one for the fast Liberty, each with the SDC and the 5 % derate. It prints the worst setup and hold slack of the two, the violations left by the detailed router (its DRC report, checked against the router's log), and the power of the routed netlist at the typical library. For power, clk_div runs at 400 MHz, as at lock, and OpenSTA's default activity drives the inputs. The bench exits non-zero when the flow fails or a report is missing or can't be read. It needs openroad, yosys, sta, `$FLOW_HOME` and `$PYTHON_EXE` (the ORFS scripts and the plot use its klayout module), and CI checks for all of them.

ORFS's `make lvs` fails as installed (the ASAP7 platform sets no CDL_FILE, so cdl.tcl stops), and nothing here relies on it.

## Results

From `signoff sim signoff/riolock.toml flow --out build/flow_sim` at commit 7786d09, on a machine shared with other simulations. The figures come from the routed layout.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack (ns) | 0.0192 | 0.2489 | at least 0 |
| Worst hold slack (ns) | 0.0846 | 0.0296 | at least 0 |

| Figure | Value |
|---|---|
| Routing violations | 0 |
| Power at the typical library (mW) | 0.0263 |
| Standard cells (without fill and taps) | 1075, of which 103 flip-flops and 262 hold buffers |
| Cell area (um2) | 119.25 |
| Die | 19.24 um square, core utilisation 40 % at the floorplan |
| CPU of the bench, children included (s) | 265 |
| Wall time of the bench (s) | 285 |

The worst setup path is the band-search counter at 2 GHz at the slow corner.

![Routed logic](plots/logic_layout.png)

The plot shows metals M1 to M6 of the final GDS, drawn by `flow/plot_layout.py` from the same run.

## Planted fault

tests/faults/no_hold_repair.patch sets the hold margin of every repair to -100 ns, which leaves every hold miss unrepaired. On a patched copy of commit cebb589 (`signoff sim signoff/riolock.toml flow --corner tt`), the bench read a hold slack of -0.1819 ns at the slow corner and -0.0955 ns at the fast one, with 813 cells, so hold_slack fails as it must.
