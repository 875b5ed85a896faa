# Buffer bench CPU at ff

With the 3-fin vctl devices of the output buffer (N1 and N4), the buffer bench at ff takes 312 CPU-s at 47c90fa against its budget of 300 s a corner. With 2-fin devices it took 245 s in the clean-clone CI run of 80f8446. The extra time goes to dies that need more than two runs to settle at 2.4 GHz. After the Miller zero's node is moved, the drive on R3 settles through a mode of about 1 ns (on the nominal die at 2.4 GHz it falls from -11.3 to -6.9 mV over 2 ns while the slow pole is 15.7 ns), slower than the fast pole of 0.163 ns that sets the run length, so the drive read at the end of a run is not yet the settled one and the next move overshoots.

Every run below is `signoff sim signoff/riolock.toml buffer --corner ff` on the transistor decks of the schematic with mismatch, seeds 1 to 10, on a loaded machine.

| Attempt | Commit | Result | Seed runs simulated (ns) | CPU (s) |
|---|---|---|---|---|
| Four runs a point, each of five fast time constants and the read cycles | 801137a | seed 4 at 3.2 GHz still owed 0.117 % by the slow pole after four runs, so the bench stopped. Seven of twenty points needed four runs | 183.0 | 305 |
| A fifth run allowed | 493e755 | the same die owed 0.167 % after five runs, its drive swinging from +2.83 to -1.46 to +2.08 mV | 186.1 | 308 |
| The fourth and fifth runs wait two and four times five fast time constants | f3f60b9 | every point settled by its fourth run, worst duty 49.090 %, highest 50.560 % | 206.3 | 325 |
| Each die's runs start from the median fast pole that the dies before read on their own, where that is longer than the nominal die's | 47c90fa | nine points needed a third run and two a fourth, against eleven and eight before, worst duty 49.068 %, highest 50.552 % | 181.9 | 312 |

The CPU figures move with the load on the machine by more than these changes do, so the simulated time of the seed runs is the better measure. At ss the decks of 801137a and 47c90fa simulate the same 169.8 ns, yet took 259 and 329 CPU-s. The last change leaves tt and ss with the same runs and duties as before. What has not been tried is to read the intermediate mode on the nominal die, from the drive's own decay after the nominal move, and to size every run from it. That lengthens the first runs of every die, so it may not save time overall.
