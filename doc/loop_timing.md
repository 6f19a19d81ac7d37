# Loop run time

The whole-loop transient sets the length of CI, so one run is timed here. The loop bench
(`tb/loop.sp`) simulates 1.73 us: PD falls at 20 ns, CLAMP releases at 435 ns, READY rises at
1.076 us, and 64 clocks follow.

## Timed runs

| Run | Options | Timepoints | Newton iterations | Wall time |
| --- | --- | --- | --- | --- |
| `signoff sim signoff/norsigma.toml loop --corner tt --at vin=0.5 --samples 0` | SPARSE, 20 ps print step | 29,737 saved | not printed | 39 min 38 s |
| `signoff sim signoff/norsigma.toml loop --corner tt --at vin=-0.5,0 --samples 0` | KLU, bypass, 1 ns step | 41,691 and 39,270 | 176,973 and 166,061 | 19 min 10 s for both, run side by side |

Both runs used the schematic netlist of norsigma_core (1,597 MOSFETs, `python3
scripts/netlist_count.py norsigma_core cells/*.spice`), one ngspice thread each, on a machine
where up to eight other ngspice runs were going at the same time. The first run's print step of
20 ps also capped the time step, so it spent most of its time on points that no edge needed.

A 300 ns slice of the same deck (plain ngspice, tt, from the clamp phase) gave the split of the
time: 64 s of subcircuit expansion before the transient, then 5.5 ms of device evaluation and
2.6 ms of matrix factoring per Newton iteration with SPARSE. KLU cut the factoring to 0.7 ms,
and bypass took another quarter off the evaluation.

## What it means for CI

A loop run costs about 19 minutes of one core, against the 15 minutes budgeted for it.
A whole `signoff run` has 13 loop transients (three corners at three inputs, and four mismatch
samples at tt) and three overload transients, so about 300 core-minutes. On 8 cores that is
about 40 minutes of loop runs, and CI takes longer than the 30 minutes it aims at. The measured
CI time is recorded in the README with the results.
