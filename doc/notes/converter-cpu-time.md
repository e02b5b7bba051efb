# Whole-converter runs take longer than the CI budget

The Motnull architecture (section Budgets) allows 5 CPU-minutes for each whole-converter run at tt. The first complete run of `benches/staircase.sp` at tt (schematic netlists, sequencer in d_cosim, 4.02 us simulated) took 14.7 CPU-minutes through `signoff sim`, and converted all eight levels to their ideal codes.

The cost is in the transistors and in the time steps. Each Newton iteration loads about 575 MOSFETs (about 4 ms), a time point takes about 3.3 iterations, and every cycle has 100 or more time points, about 25 of them at each clock edge even in quiet cycles. A pulse source puts four breakpoints into every clock cycle, and each breakpoint restarts the time step from a small value.

What was changed, each measured on 300 to 600 ns windows of the same deck:

| Change | Effect |
|---|---|
| tanh-shaped clock edges (100 ps, 10% to 90%) in place of the pulse source | 22% fewer time points |
| `.option klu` | about 10% less time (matrix factor halved) |
| `.option bypass=1` | about 15% less load time a point |
| 5 ns maximum step, RST_N at 2 ns, codes read at R8 | a few percent |
| `trtol`, `itl4` | no effect |
| `method=gear`, looser `abstol`/`vntol`/`chgtol` | slower |

With these the staircase run at tt took 11.1 CPU-minutes (3.9 us simulated, `signoff sim` while five other runs shared the machine), still about twice the budget. The run is left at this cost for now and the CI time is recorded with each run.

Most of the remaining cost comes from ngspice itself. In a deck with XSPICE devices it lowers the truncation tolerance trtol from 7 to 1 (the run log says "Reducing trtol to 1 for xspice 'A' devices"), and `.option trtol` cannot raise it again; only `set xtrtol=N` in the control block does. Full staircase runs at tt with the tolerance raised gave:

| Setting | CPU time | Codes | Power |
|---|---|---|---|
| 1, as ngspice sets it | 12.8 min (`signoff sim`), 536 s (ngspice alone) | 64 to 960, no error | 0.7881 mW |
| `xtrtol=2` | 8.6 min (`signoff sim`), 398 s (ngspice alone) | 64 to 960, no error | 0.7890 mW |
| `xtrtol=7` | 4.1 min (`signoff sim`) | worst error -49 LSB | 0.7952 mW |

At 7 the residue and top-plate voltages carry about 1 mV of integration error and the converter misconverts, so that setting is wrong for this circuit. At 2 the codes and power agree, but an offset run of mismatch sample 1 at tt ended its comp1 trim search five steps away from the run at 1 (both met the offset row). The decks therefore keep the tolerance that ngspice sets.

The trim bench later found the cause of that spread (doc/notes/comp-trim-repeatability.md): the tanh clock has no breakpoints, so a time step could run across comp1's 60 ps evaluation, and with trtol 2 small inputs were decided by integration error. The converter decks now drive CLK from a pulse source, whose breakpoints put time points on every evaluation, and take back the 20% that the tanh clock saved. `xtrtol=2` has not been tried again on the pulse clock: the rule for adopting it is that every code, trim code and OFFSET of all 18 offset and staircase runs stays the same, and that comparison (36 whole-converter runs) did not fit in this revision's CPU time. The decks keep trtol 1.

The whole `.ci/run` on a clean clone took about 30 and 40 minutes in two runs on this 8-core machine, 27 and 36 of them in the sign-off's spec check (18 whole-converter runs side by side). On a 2-core machine the same check would take about four times as long.

## This revision (resamp and comp2 extracted)

| Run | Simulated | CPU time |
|---|---|---|
| `staircase` at tt, tanh clock, before the pulse clock | 3.9 us | 13.9 min (`signoff sim`) |
| `powerup` at ss_cold, pulse clock | 4.8 us | 9.8 min (`make powerup`) |
| `powerup` at ff_hot, pulse clock | 4.8 us | 13.3 min (`make powerup`) |

The clean-clone `.ci/run` of commit 2bfbd9e took 57.8 minutes of wall time and 309 CPU-minutes on 8 cores, of which 49.5 minutes were the converter configuration's spec check; crossed-corner runs of up to four processes shared the machine for most of it. The trim rows at every corner, added after that run, cost about 16 more trim runs of about 1.5 CPU-minutes each.

## Residue amplifier with replica cascode bias

The clean-clone `.ci/run` of commit 9f7cc1f, with an empty HOME, printed 7280 s of wall time and 739 minutes of user and 4 minutes of system CPU time on 8 cores; 6540 s of the wall time were the converter configuration's spec check. Crossed-corner and power-up runs used two of the cores for most of that time, so the wall time is longer than CI alone would take. The model bench's 66 runs took 306 CPU-minutes, 142 of them for the two rows at 1.62 V and 85 C, which this revision added.

A second clean-clone `.ci/run`, of commit 1611858 (whose changes since 9f7cc1f are documents only), ran alone on the machine with an empty HOME and exited 0. It printed 5909 s of wall time and 697 minutes of user and 3 minutes of system CPU time on 8 cores.

## Same runs on another machine

Two later clean-clone `.ci/run`s, of commits 9b75870 and 409d922 (documents and the pending list only since 1611858), ran alone with an empty HOME on a machine that reports 8 AMD EPYC cores, and exited 0 with the same run folders (66 model, 15 offset, 24 trim runs). They printed 2914 s of wall time with 343 minutes of user and 3 minutes of system CPU time, and 2994 s with 344 and 3 minutes. Nothing in the runs changed, so the halving is the machine. In the run of 409d922 the converter configuration's spec check took 2502 s, and the 66 model runs took 149 CPU-minutes together, 108 to 168 CPU-s each (`cpu_total_s` of each run's command log), of which at most 0.32 s is Python. On two cores of this machine the CI would take at least 173 minutes.
