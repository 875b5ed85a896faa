# Settling of the buffer bench

The output buffer's correction loop has two time scales. Its fast pole (0.05 to 0.64 ns over the corners and the cold crossing) sets how soon the detector's input follows a move of vctl. Its slowest pole (6.3 to 23 ns) is the doublet of the Miller zero, R3 with C3, and decays as the current in R3 dies away. The buffer bench does not wait five slow time constants on each die, which would take many times the bench's budget of 300 CPU-s a corner. It starts each run from the die's own DC balance, moves the Miller zero's node to cancel the drive left on it, and reads the duty after five fast time constants. A reading passes when the slow pole still owes at most 0.1 % of duty, estimated as the drive on R3 times the detector's gain to it.

## Checking the estimate

`python3 -m riolock.buffer_settling --corner C --seed N` checks that estimate on one die. It runs the bench's own steps through seed N, seeds 1 to N - 1 included, because each seed's first move takes the median answer of the seeds before it. It then runs each of the die's two points on from the end of its read window for five slow time constants (`--taus` changes the count) and reads the duty over five cycles at every slow time constant. The duty at the end, less the bench's reading, is what the bench still owed. The check writes its runs to `build/buffer_settling/C_seedN/`.

## Results

The check ran at tt on seed 2, the worst die at tt, at commit 801137a (transistor decks of the schematic with mismatch, on a loaded machine). It took 269 CPU-s.

| Point | Bench reading (%) | Slow pole (ns) | Run on for (ns) | Duty at the end (%) | Owed at the reading (%) | Bench's estimate (%) |
|---|---|---|---|---|---|---|
| 2.4 GHz | 49.308 | 19.30 | 96.5 | 49.303 | -0.004 | 0.035 |
| 3.2 GHz | 49.244 | 10.31 | 51.6 | 49.241 | -0.002 | 0.011 |

What the slow pole still owed at the bench's reading is below 0.01 % of duty at both points, within the bench's own estimate and well below its 0.1 % limit. The duty read over five cycles wanders by up to 0.02 % from one slow time constant to the next (49.289 to 49.317 % at 2.4 GHz), which bounds how finely the check can resolve what is owed. The Miller zero's drive at the end of the runs is under 0.03 mV.
