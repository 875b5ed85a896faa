# Settling of the buffer bench

The output buffer's correction loop has two time scales. Its fast pole (0.05 to 0.64 ns over the corners and the cold crossing) sets how soon the detector's input follows a move of vctl. Its slowest pole (6.3 to 23 ns) is the doublet of the Miller zero, R3 with C3, and decays as the current in R3 dies away. The buffer bench does not wait five slow time constants on each die, which would take many times the bench's budget of 300 CPU-s a corner. It starts each run from the die's own DC balance, moves the Miller zero's node to cancel the drive left on it, and reads the duty after five fast time constants. A reading passes when the slow pole still owes at most 0.1 % of duty, estimated as the drive on R3 times the detector's gain to it.

## Checking the estimate

`python3 -m riolock.buffer_settling --corner C --seed N` checks that estimate on one die. It runs the bench's own steps through seed N, seeds 1 to N - 1 included, because each seed's first move takes the median answer of the seeds before it. It then runs each of the die's two points on from the end of its read window for five slow time constants (`--taus` changes the count) and reads the duty over five cycles at every slow time constant. The duty at the end, less the bench's reading, is what the bench still owed. The check writes its runs to `build/buffer_settling/C_seedN/`.

## Results

The check ran with the command above on the worst die of two corners: seed 2 at tt at commit 801137a (269 CPU-s) and seed 3 at ss at commit 0e913d4 (315 CPU-s). Both used transistor decks of the schematic with mismatch on a loaded machine. The bench's readings in these runs equal those of the whole bench at 801137a, since none of these points needed a fourth run, the only step in which the two commits differ.

| Corner, seed | Point | Bench reading (%) | Slow pole (ns) | Run on for (ns) | Duty at the end (%) | Owed at the reading (%) | Bench's estimate (%) |
|---|---|---|---|---|---|---|---|
| tt, 2 | 2.4 GHz | 49.308 | 19.30 | 96.5 | 49.303 | -0.004 | 0.035 |
| tt, 2 | 3.2 GHz | 49.244 | 10.31 | 51.6 | 49.241 | -0.002 | 0.011 |
| ss, 3 | 2.4 GHz | 50.565 | 22.99 | 115.0 | 50.543 | -0.023 | 0.031 |
| ss, 3 | 3.2 GHz | 50.717 | 11.95 | 59.8 | 50.742 | +0.025 | 0.005 |

What the slow pole still owed at the bench's reading is at most 0.025 % of duty, a quarter of the bench's 0.1 % limit. The duty read over five cycles wanders by up to 0.036 % from one slow time constant to the next (50.714 to 50.750 % at 3.2 GHz at ss), and that wander, not the slow pole, sets the size of the owed figures at ss. The Miller zero's drive at the end of the runs is at most 0.27 mV.
