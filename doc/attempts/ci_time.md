# CI length

Issue 13 asks for a clean-clone `bash .ci/run` within 60 minutes on this 8-core machine, and CI
lands only within 120 minutes. This file keeps the analysis of where the floor lies and each
attempt at the length, with the run that measured it.

## Where the floor lies

The locked rows run the whole loop deck 22 times: 13 loop runs (three inputs at three corners
and four mismatch samples at tt), three agree runs and two trim runs a corner. The project's own
overload row adds three. Each simulates the 1.73 us (1.44 us for the trim runs) that the
architecture's wake sequence sets: two synchroniser clocks, N_BIAS = 40 clocks of clamp and
N_SETTLE = 64 clocks before READY, then the 64 clocks that the rows judge. A loop-deck run has
taken from 7.7 minutes (a fast day, beside five other runs) to 25 CPU minutes (a slow day, eight
runs side by side). So the 25 runs alone take about 24 minutes of the eight cores on a fast day
and 78 on a slow one, before the
model, vco, powerdown and quantizer benches and the fault group. On a slow day 60 minutes is out
of reach while the rows keep their runs; on a fast day it is within reach.

What holds the loop-deck runs in place:

- the number of runs, inputs and samples is the lock's;
- the run length is the sequencer's, whose counts are the plan's (a settling count of 48 was
  tried and broke ready_settled at ss_cold, doc/loop_timing.md);
- the trim bench's second run: one run with the code changed partway read the released count
  off by up to 2.9 %, because the trim step disturbs VP and VN for about 370 ns
  (doc/trim_timing.md);
- the loop deck's settings: reltol 2e-3 and 3e-3, a looser truncation tolerance under XSPICE,
  a larger charge tolerance and a larger vntol were each tried on the 0.75 us slice, and those
  that saved time moved f0 or the code (doc/loop_timing.md);
- the benches share no results (issue 8), so the agree bench's loop run at +0.5 FS and code 16
  is not taken from the loop bench's run of the same input.

## Attempt 1: commit 4a86e87

The model bench took the 27 C code from a table held to the production count by the row
trim_code_table (one loop run less in every model run, faults included), the vco deck's sweep
levels went from 120 to 80 ns, the model's figures came from one batched run, the agree bench ran
the vco deck at the settings that hold f0 and Kv, and trim_tail_double was aimed at the vco
bench. The CPU fell from 55 to 58 loop-run equivalents to about 37.7 (doc/loop_timing.md). The
spec group took 6,160 s on the landing machine and the fault group took the run past 7,200 s,
so it did not land.

## Attempt 2: commit 49f2c11

The vco deck ran at reltol 3e-5 with a 20 ps cap (half its iterations), the model's clock loop
ran about 1.8 times faster with equal figures, and pytest ran beside signoff. The CPU fell to
32.1 loop-run equivalents. The local clean-clone run took 2 h 24 min with other runs beside it.
On the landing machine the spec group took 6,059 s, and the fault group ran out the 7,200 s:
signoff gave each of the four faults two runs at a time (-j 2 each, read from the fault runs'
command lines), so each model fault ran its three corners in two rounds of about 14 minutes.

## Attempt 3: commit 3991675

- signoff runs with -j at one and a half times the cores (12 on eight), so each fault gets three
  runs at a time and runs its three corners in one round. The spec group then keeps twelve runs
  side by side on the eight cores, which spends about the same CPU.
- The vco, model and agree benches run VCO P alone at corners without mismatch, where VCO N is
  VCO P with its input on the other side of VCM (doc/vco_bench.md, VCO P alone): a vco deck run
  takes 42 to 46 % of the pair's CPU. This shortens the model runs of the fault group and the
  vco runs of trim_tail_double, whose fast ring made it the longest fault run.

The clean-clone run of this commit (doc/loop_timing.md) exited 0 in 8,158 s with two runs of
our own beside it. The fault group took 569 s against 1,682 s, and the whole run spent 29.75
loop-run equivalents against 32.1. The spec group took 7,549 s with about 6.4 of the eight cores;
alone it would have taken about 6,100 s and the whole run about 6,700 s, 7 % below the landing
limit on a slow day and still not within 60 minutes. The spec group is held by its 25 loop-deck
runs, as the analysis above says, so this attempt leaves the 60 minutes out of reach on a slow
day; ci_time stays listed with this figure.
