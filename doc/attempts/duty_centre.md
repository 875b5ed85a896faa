# Duty centre of the output buffer

The correction loop holds the cycle means of avg_out and avg_outb together. The duty of out at vdd/2 then lies off 50 % by half the sum of three terms:

| Term | What sets it |
|---|---|
| Detector offset | the cycle mean of avg_out less avg_outb at rest, as a share of vdd: the pair's DC offset, the offset that the ripple of the averages leaves in the detector, and what the Miller zero's drive still holds |
| Complement skew | the duty of outb and that of out, less 100 %: the two delays of the outb inverter differ, because it trips off vdd/2 on the edge of out |
| Edge shape | each mean less the duty at vdd/2, outb's less out's: the edges are not straight ramps |

`python3 -m riolock.duty_centre --corner C` settles the nominal die (no mismatch) with the buffer bench's own steps, runs each point on for 10 ns, and prints the three terms over the last 20 cycles. It also prints the duty at rest, which takes out what the Miller zero's drive still holds on the detector at the end of the run (the drive times the detector's gain to it, read in the bench's pole run), because the slow pole outlasts the run. All figures below are on transistor decks of the schematic, on a shared machine.

## Where the offset came from

Before any change, the same steps were run from a script at 9261f4a (nominal die, run on for 20 ns at ff and ss and 12 ns at the other corners). Each figure is in % of duty. They are not corrected for the Miller zero's drive, which was at most 0.44 mV at the end of the runs at ff, worth up to 0.04 % of duty.

| Corner | Point | Bench reading | Duty after the run | Detector offset | Complement skew | Edge shape |
|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 49.926 | 49.898 | -0.071 | -0.038 | +0.006 |
| tt | 3.2 GHz | 49.925 | 49.931 | -0.012 | -0.046 | +0.003 |
| ss | 2.4 GHz | 50.101 | 50.084 | -0.045 | +0.105 | +0.024 |
| ss | 3.2 GHz | 50.171 | 50.154 | -0.033 | +0.141 | +0.048 |
| ff | 2.4 GHz | 49.835 | 49.767 | -0.148 | -0.074 | -0.012 |
| ff | 3.2 GHz | 49.910 | 49.792 | -0.116 | -0.068 | -0.025 |
| ff_hot_low | 2.4 GHz | 49.796 | 49.782 | -0.224 | +0.021 | -0.016 |
| ff_hot_low | 3.2 GHz | 49.874 | 49.834 | -0.159 | -0.009 | +0.012 |
| ss_rc_low | 2.4 GHz | 49.896 | 49.904 | -0.149 | +0.074 | -0.021 |
| ss_rc_low | 3.2 GHz | 50.006 | 50.019 | -0.073 | +0.106 | -0.014 |

The candidates were checked one at a time:

- The detector's DC balance is centred. In the detector_reference runs of the CI run at dd5e44c, avg_out less avg_outb at balance is -0.02 to -0.25 mV, at most 0.02 % of duty. In the transient the same mean sits at -0.2 to -3.0 mV. The ripple on the averages is 27 to 103 mV peak to peak (largest at ff, where the filter's RC is 0.64 ns), and the mirror node swung 27 to 82 mV with it while amp, held by the Miller capacitor, stayed still. The two halves of the pair and the two mirror devices therefore saw different drain ripple and rectified the ripple unequally. This is the largest term at ff, ff_hot_low and ss_rc_low.
- The complement inverter (N11, N12) trips up to about 2 % of vdd off vdd/2, high at ss and low at ff, and its skew grows with the edge of out, which took 55 ps (10 to 90 %) at ss, 34 ps at tt and 21 ps at ff. This is the largest term at ss.
- The level shifter's duty (50.4 to 51.2 % on clk_vco) only moves vctl, since the three terms add up to the duty whatever the input duty is. The shifter stayed within 0.5 mV of its rest point in every run.
- The slow pole owed 0.002 to 0.085 % of duty at the bench's reading on the nominal die. The duty after the run no longer carries most of that, and it lies about as far from 50 % as the reading or farther, so the owed share does not explain the offset.
- The bench's reading agrees with the duty after the run within 0.04 % at tt, ss, ff_hot_low and ss_rc_low. At ff it reads 0.07 and 0.12 % high, so the read makes the low mean look better, not worse.

Over thirty dies the mean at ff sat a further 0.03 to 0.06 % below the nominal die (49.71 to 49.74 % at 2.4 GHz against 49.77 %).

## Changes

| Device | Before | Now | Why |
|---|---|---|---|
| Ncap[1:2], mirror node to vdd | none | 20 fF at tt, two pmos_lvt units of 333 fins | holds the mirror node still, so that both halves of the pair see a quiet drain |
| N9, N10 (driver) | 14 and 10 fins | 28 and 20 fins | halves the edge of out (32 ps at ss, 14 ps at ff), so the complement's trip point costs half the skew |

The pair, the mirror and their unit counts are unchanged, so every group whose matching sets a row keeps its instances. The mirror capacitor was first drawn as an ideal 20 fF capacitor (C4), which the area count takes as a metal-finger capacitor of 10 um2 (17 236 to 17 246 um2, a count of the netlist at 4eaa66b). It is now a PMOS capacitor (PMOS capacitor on the mirror node, below). The planted fault of the detector's swapped inputs applies to the new schematic as it stands. With it applied, the buffer bench at tt (`python3 -m riolock.bench_buffer --corner tt --seeds 1 --workers 1` on the schematic of 4eaa66b, 96 CPU-s) follows the runaway loop to vctl near vdd and reads 0.000 % at both points, so duty_cycle fails as it should.

## Tries

| Try | Runs | Result |
|---|---|---|
| C4 of 50 fF | nominal die at ff, the netlist of 9261f4a with the capacitor added | 49.875 and 49.880 %, detector offset -0.81 and -0.50 mV, fast pole 0.695 and 0.487 ns |
| C4 of 20 fF | same at ff and ff_hot_low | ff 49.835 and 49.879 %, ff_hot_low 49.891 and 49.963 %, fast pole 0.653 and 0.320 ns at ff |
| C4 of 20 fF alone, buffer bench | `python3 -m riolock.bench_buffer --corner ff --seeds 1 2 3 4 5 6 7 8 9 10 --workers 2` at e139e7a | mean 49.830 and 49.787 %, sigma 0.599 and 0.491 %, three-sigma 48.033 %, 336 CPU-s |
| C4 of 50 fF and the driver doubled | nominal die at ss and ff | ss 50.034 and 50.068 %, ff 49.933 and 49.937 %, but the fast pole at ss grew to 1.508 and 1.688 ns, which would about double the bench's CPU there |
| C4 of 20 fF, the driver doubled and C1, C2 of 30 fF | nominal die at ss and ff | ss 50.035 and 50.077 %, ff 49.943 and 49.931 %, fast pole at ss 1.092 and 0.978 ns |

The figures of the tries with the capacitor or driver changed were read after 12 or 20 ns of running on, without the correction for the Miller zero's drive.

## Result

The figures of this section come from the schematic of 4eaa66b, with the mirror capacitor still the ideal C4. Later commits up to 48d47c6 change only documents, the duty_centre module and a comment in the schematic. The nominal die, from `python3 -m riolock.duty_centre --corner C` at e86b53d (about 90 CPU-s a corner), reads as follows, in % of duty:

| Corner | Point | Bench reading | After 10 ns | At rest | Detector offset | Complement skew | Edge shape | Before, after the run |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 49.967 | 49.946 | 49.952 | -0.036 | -0.028 | +0.007 | 49.898 |
| tt | 3.2 GHz | 49.924 | 49.914 | 49.976 | -0.078 | +0.003 | -0.011 | 49.931 |
| ss | 2.4 GHz | 50.029 | 50.031 | 50.031 | -0.021 | +0.056 | -0.004 | 50.084 |
| ss | 3.2 GHz | 50.075 | 50.069 | 50.074 | -0.020 | +0.077 | +0.012 | 50.154 |
| ff | 2.4 GHz | 49.851 | 49.881 | 49.888 | -0.098 | -0.026 | +0.004 | 49.767 |
| ff | 3.2 GHz | 50.020 | 49.943 | 49.926 | -0.041 | -0.027 | +0.006 | 49.792 |
| ff_hot_low | 2.4 GHz | 49.906 | 49.901 | 49.904 | -0.123 | +0.029 | -0.004 | 49.782 |
| ff_hot_low | 3.2 GHz | 49.871 | 49.982 | 49.974 | -0.062 | +0.037 | +0.004 | 49.834 |
| ss_rc_low | 2.4 GHz | 49.932 | 49.934 | 49.934 | -0.069 | +0.041 | -0.039 | 49.904 |
| ss_rc_low | 3.2 GHz | 49.996 | 49.988 | 49.990 | -0.036 | +0.062 | -0.037 | 50.019 |

The target of 50.00 ± 0.05 % is met at rest at five of the ten points (one before), and is not met at ff (49.888 and 49.926 %), at 2.4 GHz at ff_hot_low (49.904 %) and ss_rc_low (49.934 %), and at 3.2 GHz at ss (50.074 %). What is left at ff and ff_hot_low is the detector's offset under ripple, which a larger C4 or larger averaging capacitors would cut further only at the cost of the fast pole at ss, and what is left at ss is the complement's skew.

The buffer bench on the final circuit (`python3 -m riolock.bench_buffer --corner C --seeds ... --workers N`, schematic with mismatch, shared machine) against the CI run at dd5e44c, which used two workers:

| Corner | Seeds, workers | Worst (%) | Mean 2.4, 3.2 GHz (%) | Sigma 2.4, 3.2 GHz (%) | Three-sigma (%) | CPU (s) | Before: worst, means, three-sigma, CPU |
|---|---|---|---|---|---|---|---|
| tt | 1 to 10, 1 | 49.413 | 49.912, 49.901 | 0.371, 0.361 | 48.800 | 256 | 49.221, 49.852 and 49.825, 48.682, 302 |
| ss | 1 to 10, 1 | 49.418 | 49.983, 50.008 | 0.343, 0.355 | 51.074 | 318 | 50.717, 50.036 and 50.085, 51.430, 320 |
| ff | 1 to 10, 1 | 49.139 | 49.862, 49.872 | 0.602, 0.512 | 48.056 | 325 | 49.069, 49.707 and 49.712, 48.063, 364 |
| ff_hot_low | 1 to 10, 1 | 49.363 | 49.856, 49.868 | 0.396, 0.361 | 48.667 | 262 | 49.154, 49.735 and 49.807, 48.540, 342 |
| ss_rc_low | 1 to 10, 1 | 49.348 | 49.894, 49.930 | 0.373, 0.361 | 48.774 | 200 | 49.222, 49.846 and 49.942, 48.690, 230 |
| ff | 1 to 30, 1 | 48.927 | 49.863, 49.913 | 0.535, 0.450 | 48.258 | 893 | R51: mean 49.71 to 49.74 % at 2.4 GHz, three-sigma 48.06 % on ten and 48.20 % on twenty others |
| ss | 1 to 30, 1 | 50.871 | 50.061, 50.093 | 0.366, 0.375 | 51.218 | 932 | thirty dies not run before |

Every point settled and every duty lies within 48 to 52 %. At ff the means moved up by 0.15 and 0.16 %, but the spread over the ten seeds grew (0.548 to 0.602 % at 2.4 GHz), because the dies moved by -0.16 to +0.33 % each and those with the lowest duty moved least, so the ten-seed three-sigma figure stayed at 48.06 %. Over thirty dies it reads 48.258 % at ff and 51.218 % at ss, where the means of 50.061 and 50.093 % lie further from 50 % than the ten-seed means, by about the error of a mean of ten. The CPU of each corner stayed under the 400 CPU-s plan. The power of the larger driver was not measured (the loop bench was not run), and the area grows by 10 um2.

## PMOS capacitor on the mirror node

The mirror capacitor is Ncap[1:2], two pmos_lvt units of 333 fins with the gate on mirror and source, drain and bulk on vdd. The mirror node balances at about 0.50 V, only 0.15 to 0.24 V below vdd, so the device sits near its threshold and gives far less capacitance per fin than in inversion. Its size comes from one unit's gate capacitance at the node's bias, which `python3 -m riolock.sim benches/mirror_cap_ac.sp --corner C --param vmirror=V` reads from a 1 GHz .ac on transistor decks (f1a1944, shared machine). The bias V is the nominal die's mirror node in the buffer bench's detector_reference deck, from the duty centre runs below.

| Corner | Mirror node (V) | One fin (fF) | Ncap[1:2] (fF) | Ideal C4 with c_scale (fF) |
|---|---|---|---|---|
| tt | 0.5015 | 0.0301 | 20.04 | 20 |
| ss | 0.5127 | 0.0290 | 19.33 | 24 |
| ff | 0.4984 | 0.0314 | 20.93 | 16 |

Note that c_scale scales the ideal capacitors but not the device, so at ss Ncap is about 20 % below the ideal C4 and at ff 31 % above it.

The duty centre of the nominal die holds within 0.02 % of the ideal capacitor's at every point. The figures below are at rest, in % of duty, from `python3 -m riolock.duty_centre --corner C` on the buffer bench's transistor decks, on a shared machine. The ideal C4's come from e86b53d (Result, above) and the device's from aae2acf.

| Corner | Point | Ideal C4 | Ncap[1:2] | Difference | Detector offset | Complement skew | Edge shape | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 49.952 | 49.943 | -0.009 | -0.035 | -0.030 | +0.006 | 95 |
| tt | 3.2 GHz | 49.976 | 49.959 | -0.017 | -0.057 | -0.015 | -0.003 | |
| ss | 2.4 GHz | 50.031 | 50.030 | -0.001 | -0.023 | +0.059 | -0.005 | 95 |
| ss | 3.2 GHz | 50.074 | 50.074 | 0.000 | -0.024 | +0.077 | +0.012 | |
| ff | 2.4 GHz | 49.888 | 49.906 | +0.018 | -0.084 | -0.022 | +0.006 | 100 |
| ff | 3.2 GHz | 49.926 | 49.926 | 0.000 | -0.022 | -0.032 | +0.006 | |

The buffer bench at ff (`python3 -m riolock.bench_buffer --corner ff --seeds 1 2 3 4 5 6 7 8 9 10 --workers 2`, schematic with mismatch, shared machine) ran on both circuits one after the other. The ideal C4 is the schematic of 48d47c6, and its figures differ from the one-worker run in Result because the split over workers moves each die within the settling criterion.

| Figure | Ideal C4 (48d47c6) | Ncap[1:2] (aae2acf) |
|---|---|---|
| Worst (%) | 49.091 | 49.110 |
| Mean 2.4, 3.2 GHz (%) | 49.866, 49.863 | 49.879, 49.872 |
| Sigma 2.4, 3.2 GHz (%) | 0.602, 0.523 | 0.606, 0.508 |
| Three-sigma (%) | 48.059 | 48.062 |
| Slow and fast pole (ns) | 13.37, 0.582 | 13.18, 0.614 |
| CPU (s) | 406 | 388 |

The count of the netlist at aae2acf gives 17 237.6 um2, of which the output buffer takes 529.1 um2. Ncap adds 1.65 um2 to the 17 235.9 um2 without a mirror capacitor, 8.4 um2 less than the ideal C4 did, but the total still lies 1.6 um2 above 17 236 um2. The planted fault of the detector's swapped inputs still applies to the schematic of aae2acf (`git apply --check`).
