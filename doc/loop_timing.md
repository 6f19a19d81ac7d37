# Loop run time

The whole-loop transient sets the length of CI, so its cost and its accuracy are both recorded
here. The loop bench (`tb/loop.sp`) simulates 1.73 us. PD falls at 20 ns, EN rises two clocks
later, CLAMP releases at about 435 ns (N_BIAS = 40 clocks), READY rises at about 1.076 us
(N_SETTLE = 64 clocks) and 64 clocks follow. The same deck serves the overload bench.

## Where the time goes

A run is set by the ring edges. Two 15-stage rings at 25 MHz make 1.5 edges a nanosecond, and
each edge needs several short steps, so a run takes about 20 timepoints and 90 Newton iterations
per nanosecond. Each iteration evaluates about 1,600 BSIM4 devices (5.5 ms on an idle core, 8 ms
with eight runs side by side), and that is about 70 % of the time. KLU and bypass were already on in the
first cut. About a quarter of all timepoints are rejected steps.

## Accuracy check on a slice

Every setting was checked on the same slice: tb/loop.sp at tt, vin = +0.5, code 16, stopped at
0.75 us, which is 24 clocks after the clamp release. The deck is the one `signoff sim
signoff/norsigma.toml loop --corner tt --at vin=0.5 --at tstop=0.75u --samples 0` writes, run in
plain ngspice (one thread) with only its option or clock line edited. `python3
scripts/loop_slice.py FOLDER` prints the figures: f0 from the common count over the clamped clocks
from 200 to 430 ns, and the code mean and rms over the 24 clocks from 480 ns. The reference is
gear with reltol 1e-4 and a 50 ps step. Runs were side by side with up to seven other ngspice
runs, so CPU times are only comparable within the table.

| Settings | f0 (MHz) | code mean | code rms | timepoints | rejected | iterations | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| reference: gear, reltol 1e-4, 50 ps step | 25.435 | 5.292 | 0.538 | 66,861 | 17,877 | 228,056 | 2,141 |
| first-cut deck: trap, reltol 1e-3, 1 ns step, pulse clock | 25.362 | 5.250 | 0.661 | 16,448 | 4,443 | 68,848 | 554 |
| same, trtol 14 | 25.362 | 5.250 | 0.661 | 16,448 | 4,443 | 68,848 | 550 |
| same, itl4 25 | 25.362 | 5.250 | 0.661 | 16,448 | 4,443 | 68,848 | 685 |
| same, abstol 1e-10 | 25.290 | 5.250 | 0.661 | 16,502 | 4,489 | 68,678 | 542 |
| same, reltol 2e-3 | 25.362 | 5.208 | 0.763 | 11,657 | 2,912 | 50,652 | 405 |
| same, reltol 3e-3 | 25.072 | 5.250 | 0.520 | 9,023 | 1,960 | 41,460 | 393 |
| first-cut deck with a sine clock | 25.435 | 5.250 | 0.520 | 14,505 | 4,625 | 65,069 | 524 |
| same, newtrunc | 25.435 | 5.250 | 0.520 | 14,505 | 4,625 | 65,069 | 532 |
| **taken: sine clock, reltol 1.5e-3** | 25.435 | 5.292 | 0.611 | 11,669 | 3,671 | 55,246 | 441 |

The first-cut deck holds within 0.3 % in f0 and one count in 24 clocks (0.042 code) of the
reference. trtol and itl4 change nothing, so the steps are not limited by truncation error or by
Newton failures. A reltol of 2e-3 saves a quarter of the iterations but moves the mean by two
counts and the rms by 40 %, and 3e-3 moves f0 by 1.4 %, so neither was taken.

A pulse source puts four breakpoints in every clock period, and each one restarts the time step
from a tenth of the 100 ps ramp. A 100 MHz sine (as from a low-jitter clock generator) has no
breakpoints and is squared up by the ctrl cell's buffers. It saves 12 % of the timepoints and
5.5 % of the iterations, and its f0 equals the reference's. With the sine clock a reltol of
1.5e-3 gives the reference's f0 and code mean exactly, with 20 % fewer iterations than the
first-cut deck, so the loop deck now runs with both. The code rms of every run lies between
0.52 and 0.76, because a small numerical difference changes the bit pattern but not its
average.

The earlier trial of the first-cut deck against the same kind of reference, with four runs side
by side and its own code window, gave the same picture:

| Settings | f0 (MHz) | code mean | code rms | timepoints | iterations | wall (s) |
| --- | --- | --- | --- | --- | --- | --- |
| first-cut deck: trap, default reltol, 1 ns step | 25.69 | 5.250 | 0.595 | 16,885 | 70,894 | 660 |
| gear, default reltol | 25.69 | 5.250 | 0.661 | 26,301 | 106,308 | 987 |
| gear, reltol 1e-4, 1 ns step | 25.69 | 5.250 | 0.661 | 64,405 | 222,825 | 2,196 |
| gear, reltol 1e-4, 50 ps step | 25.62 | 5.292 | 0.676 | 65,606 | 222,867 | 2,169 |

Two more tolerances were tried on the present cells (third-cut VCO, drawn frontend) on the same
slice, written by `signoff sim signoff/norsigma.toml loop --corner tt --at vin=0.5 --at
tstop=0.75u --samples 0 -j 1` and run with only the `.option` line edited, four runs side by side
beside helpers' jobs:

| Settings | f0 (MHz) | code mean | code rms | timepoints | rejected | iterations | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| loop deck (reltol 1.5e-3) | 25.652 | 5.292 | 0.978 | 11,998 | 3,779 | 56,657 | 480 |
| same, vntol 1e-5 | 25.580 | 5.333 | 0.986 | 12,001 | 3,780 | 55,597 | 481 |
| same, chgtol 1e-13 | 24.420 | 5.417 | 2.120 | 4,307 | 1,288 | 45,769 | 388 |

A larger vntol changes nothing, and a charge tolerance ten times the default takes a third of
the timepoints but ten Newton iterations each, moves f0 by 4.8 % and doubles the code rms, as a
looser trtol does (below). Neither was taken, so the loop deck's cost stays where it is.

## The event-driven sequencer and the truncation tolerance

The loop deck runs the sequencer through d_cosim with its two bridges. When a deck holds any
XSPICE event-driven instance, ngspice lowers the truncation tolerance trtol from 7 to 1, and
`.option trtol` does not override it (a `trtol=30` run gave the same 25,258 iterations as the
deck itself over 0.4 us). The shell variable xtrtol does. A 0.4 us slice with the sequencer and
bridges replaced by sources took 9,855 iterations against 25,258, and a lone adc_bridge on PD
was enough to bring back the fine steps, so most of the loop's timepoints come from this rule.

It guards the result. The same 0.75 us slice as above (tt, vin = +0.5, code 16), run with
`set xtrtol=N` in the folder's .spiceinit, gave:

| Settings | f0, 300 to 430 ns (MHz) | code mean | code rms | timepoints | iterations | wall (s) |
| --- | --- | --- | --- | --- | --- | --- |
| reference: gear, reltol 1e-4, 50 ps step | 24.615 | 5.292 | 0.735 | 56,554 | 193,206 | 863 |
| loop deck (trtol 1 under XSPICE) | 24.872 | 5.333 | 0.745 | 11,087 | 53,310 | 213 |
| loop deck, xtrtol 3 | 19.203 (200 to 430 ns) | 5.208 | 1.581 | 4,608 | 37,144 | 145 |
| loop deck, xtrtol 7 | 12.029 (200 to 430 ns) | 4.792 | 2.217 | 2,204 | 24,333 | 88 |

With a looser tolerance the TSPC sampling flip-flops miss ring edges and the common count falls
to half, so the deck keeps ngspice's own rule. These runs used the second-cut VCO with the drawn
frontend, whose rings start near 217 ns, so the f0 window of `scripts/loop_slice.py` (200 to
430 ns) now holds the start of the ring. Over 300 to 430 ns (13 clocks, where one edge is about
1 %) the loop deck reads 1.0 % above the reference, and its code mean is one count in 24 clocks
above it. Each deck was written by `signoff sim signoff/norsigma.toml loop --corner tt --at
vin=0 --samples 0 -j 1` and edited by hand (vin, tstop, options), then run with `ngspice -b`
beside four to seven other jobs.

## Full runs

| Run | Deck | Timepoints | Iterations | Wall (min) |
| --- | --- | --- | --- | --- |
| first cut, tt, vin = -0.5 and 0, two side by side | pulse clock, reltol 1e-3, 1.73 us | 41,691 and 39,270 | 176,973 and 166,061 | 19.2 |
| tt, vin = +0.5 | sine clock, reltol 1e-3, settling count 48 (1.57 us), extracted frontend | 31,777 | 142,577 | 26.9 |
| ss_cold, vin = +0.5 | same | 29,492 | 128,007 | 22.5 |
| ff_hot, vin = -0.5 | same | 33,943 | 152,981 | 26.4 |

| tt, vin = 0 | sine clock, reltol 1.5e-3, 1.73 us, extracted frontend, second-cut VCO | 27,090 | 130,307 | 24.4 |
| ss_cold, vin = -0.5 | same | 26,184 | 120,285 | 22.9 |
| ff_hot, vin = +0.5 | same | 27,542 | 131,054 | 24.6 |
| tt, vin = 0, on a later day | same | 27,090 | 130,307 | 7.7 |

Each run of the six rows before the last was `signoff sim signoff/norsigma.toml loop --corner C --at vin=V
--samples 0 -j 1` on a copy of the tree, side by side with four to seven other ngspice, Magic
and KLayout jobs, so their wall times come to 10 to 11 ms an iteration against 5.5 ms on an idle
core. The final deck takes 26 % fewer iterations than the first cut's for the same 1.73 us, about
13 core-minutes on an idle core (5.5 ms an iteration and a minute of netlist expansion) against
the 10 aimed at. The last row is the same run on a later day beside five other single-thread
jobs, at 3.6 ms an iteration: the wall time of a loop run moves by a factor of three with the
load on the host, and the iteration count is the figure to compare.

A settling count of 48 clocks in place of 64 was tried in these runs, because the loop settles
within two clocks of the clamp release at tt. It would have saved 160 ns of every run. At ss_cold
and +0.5 FS the ready_settled figure rose from 0.94 to 3.9 % FS (limit 3 %): the pi network's
RB pole (about 300 ns, 30 clocks) is still settling 16 clocks after the release. N_SETTLE stays
at 64, and the sequencer was not changed.

## Packing in CI

signoff starts the runs of a configuration in the order of its rows, locked rows first, on all
cores. The 13 loop runs come first, then the powerdown, trim and short benches, and the three
overload runs (a row of the project's own) come after them. In the clean-clone run of commit
41e6cfd on 8 cores the first eight loop runs took about 26 minutes side by side, the spec group
took 69 minutes and the whole `.ci/run` 73 min 51 s, so a loop-deck run there costs about
25 minutes of wall time. The trim bench then ran a gear search of about seven codes, about
20 minutes a corner beside the loop runs; it now runs two to four short trap runs, 23 to 34 s of
CPU a corner alone (doc/trim_timing.md). The frontend's configuration (DRC, LVS, extraction and
the cmfb bench at three corners) takes about 10 s.

The clean-clone run of commit 20f2b0c (third-cut VCO) took 23 min 19 s on the same 8 cores, on
a day when a single loop run took 7.7 minutes: the spec group took 22.6 minutes, the loop runs
8.2 to 9.1 minutes each side by side and the three overload runs 6.3 to 7.6 minutes. The other
benches ran beside them.

## Settings on the ring's bend

The settings above were checked on f0 and the code mean only. A spectrum also needs each ring to
follow its own curve as the input swings, and that is checked here on the 4.6 us tone slice of
the spectrum gap study (tt, code 16, vin 0, a -3 dBFS tone at 292.97 kHz, 351 clocks after
READY). The deck is the one that `signoff sim tb/spectrum/spectrum.toml loop --corner tt --at
vin=0 --at tone=0.70795 --at ftone=292968.75 --at tstop=4.6u --samples 0 -j 1 --out
build/bend/slice_deck` writes (tb/loop.sp with VP, VN and VCM saved). Each setting is a copy of
its run.sp in build/bend/slice/NAME/ with only the .option and .tran lines edited, run there with
`ngspice -b run.sp` on one thread.

`python3 scripts/ring_stray.py build/bend/slice/NAME/loop.dat build/bend/vco_run/vco.dat` gives
the figure. It predicts each ring's count in each clock from the vco bench's curve (tb/vco.sp at
tt and code 16, the deck of `signoff sim signoff/norsigma.toml vco --corner tt --at
trim_code=16 --samples 0 -j 1 --out build/bend/vco_tt16`, run to its end in build/bend/vco_run
because the bench's 10-minute limit ran out under load) and the ring's input (VP - VCM or
VN - VCM) through one pole of the bench's V-to-F delay (2.54 ns), as the model does. The count
read at a clock covers the ring edges between the two clocks before it. The straying is the peak
to peak of the count minus the prediction, summed over the clocks after READY, with its mean per
clock taken out (a steady offset of f0 does not bend the spectrum, so it is printed apart). A
ring that follows its curve exactly stays within about 2 edges.

| Settings | Straying P (edges) | Straying N (edges) | Timepoints | Iterations | CPU (s) |
| --- | --- | --- | --- | --- | --- |
| loop deck: trap, reltol 1.5e-3, 1 ns step | 4.05 | 4.66 | 75,720 | 364,910 | about 3,900 (the second try) |
| trap, reltol 5e-4, 1 ns step | not measured | not measured | | | stopped after over 6,228 |
| gear, reltol 1e-3, 1 ns step | not measured | not measured | | | stopped after over 6,228 |
| reference: gear, reltol 1e-4, 50 ps step (spectrum gap study, other analysis) | 3.4 to 3.7 | 3.4 to 3.7 | | | |

None of the three slices ended. They ran from 05:07 on a day when a whole loop run took 44
minutes of wall time and 1,485 s of CPU beside eleven other jobs on the eight cores, and they
were stopped with the work session that started them, after 85 to 145 minutes of wall time and
before they wrote their tables. The reference was started with them and stopped after 12
minutes, because at three times the loop deck's cost it could not have ended that day. So the
table has no figure of its own yet, and the reference row is the spectrum gap study's figure,
made by an analysis that was not committed. The baseline row must read near that study's 6.3 to
6.8 edges before the two methods can be compared. A 4.6 us slice costs about 2.7 loop runs at
the deck's settings, so the next attempt runs the slices where nothing else competes for the
cores, in a process that outlives the session that starts it.

A second try of the baseline slice ran to its end: `ngspice -b run.sp` in build/bend/slice/baseline
(the deck as above, loop deck settings), started at 19:29 beside the clean-clone CI run of commit
3991675, ended at 20:39, about 93 % of a core throughout. `python3 scripts/ring_stray.py
build/bend/slice/baseline/loop.dat build/bend/vco_run/vco.dat` gives 4.05 edges of straying for
VCO P and 4.66 for VCO N over 352 clocks (V-to-F delay 2.54 ns, mean offsets -0.014 edges).
That is not near the 6.3 to 6.8 edges that the spectrum gap study's own analysis read for the
loop deck, so the two methods differ and the reference row of 3.4 to 3.7 edges cannot stand
beside it: the reference slice (gear, reltol 1e-4, 50 ps) must run through
scripts/ring_stray.py too. At about three times the loop deck's cost, about 3.3 CPU hours on
this day, it did not fit beside the CI run in this session, so no setting is yet shown to follow
the ring's bend more closely than the loop deck.

ngspice-45's `rusage` has no `elapsed`, `tranaccept` or `tranrej` keywords (they print nothing;
`time`, `accept` and `rejected` do), and it reports no CPU time of its own, so the decks print
their CPU through `scripts/bench_cpu.py --ngspice`.

The reltol of a spectrum run is set by the loop deck's `looptol` parameter and its step cap by
`loopstep` (1.5e-3 and 1 ns unless set), so the CI rows keep their settings and `make spectrum`
passes `--at looptol=5e-4`, a setting chosen by reading ngspice's step control and not yet
checked by a slice. A `[spice] options` line of a configuration does not serve here: signoff
writes it into the header, before the deck's own .option line, and ngspice keeps the last value
of each option (a two-line test deck read reltol from the later line), so it can add an option
but cannot override one that the deck sets.

## CPU of a CI run

A CI run is counted in loop-run equivalents: the CPU of each bench run over the mean CPU of the
loop-deck runs at tt in the same CI run, because the wall time of one loop run has ranged from
7.7 to 44 minutes on this kind of machine. Every deck prints its ngspice's CPU through
`scripts/bench_cpu.py --ngspice` (ngspice-45's `rusage` gives wall time only), and every command
bench prints its own and its children's CPU as cpu_s, so `python3 scripts/bench_cpu.py
build/signoff/norsigma` makes the whole table from a run's logs.

The "before" column is the landed commit 3f88a09, measured on the morning of this change with
single runs at tt beside eleven other jobs (one loop run at tt, +0.5 FS, took 1,485 s of CPU and
44 min 28 s of wall time). Its model, agree and trim runs hit their 60-minute time-outs, so they
were put together from their parts: the production count's loop run (1,123 to 1,229 s), the
tight vco deck (1,407 s at tt) and the model's Python run. The review's slow day gave 2.17 for
the model bench and 1.77 for the trim bench. The "after" column is the spec group of the
clean-clone CI run of commit 4a86e87, read from each run's cpu_s at 09:29, when every run but
the overload run at ff_hot had ended (the three loop runs at tt took 1,535 to 1,557 s, mean
1,547 s, the unit). The fault group had not started then, so its row is an estimate from the
spec runs of the same benches.

| Bench | Runs in CI | Before, each | After, each (CI run of 4a86e87) | After, all runs | What changed |
| --- | --- | --- | --- | --- | --- |
| loop | 13 | 1 | 0.90 to 1.01 | 12.60 | nothing |
| overload | 3 | 1 | 0.79, 0.85 (ff_hot not ended) | about 2.5 | nothing |
| model | 3 | about 2.1 | 1.04 to 1.06 | 3.14 | no production count; 80 ns vco levels; one batched model run |
| agree | 3 | about 1.9 | 1.04 to 1.11 | 3.24 | vco deck at the f0 and Kv settings |
| trim | 3 | about 1.55 | 1.55 to 1.70 | 4.95 | nothing (one run was tried and dropped) |
| vco | 3 | about 0.95 | 0.51 to 0.55 | 1.59 | 80 ns sweep levels |
| powerdown | 2 | 0.4 each | 0.46 | 0.92 | nothing |
| quantizer | 3 | 0.3 each | 0.19 to 0.23 | 0.60 | nothing |
| startup, cmfb, noise, logic, flow | 11 | small | 0.07 at most | 0.27 | nothing |
| faults: cdac_unit_tenfold, cc_tenth | 6 model runs | about 2.1 each | about 1.05 each (estimate) | about 6.3 | as the model bench |
| fault: trim_tail_double | 3 | trim, about 1.55 each | vco, about 0.53 each (estimate) | about 1.6 | aimed at vco_saturation |

The spec group spent 29.0 loop-run equivalents in the runs that had ended, about 29.8 with the
last overload run, and with the fault group about 37.7 in all. The landed commit spent 55 to 58
(55 from the "before" figures, 58 with the review's slow-day model and trim figures), so the cut
is 31 to 35 %. The model bench's nine runs carry most of it (about 19 down to 9.5), then the
trim fault (4.7 down to 1.6) and the vco bench. `python3 scripts/bench_cpu.py
build/signoff/norsigma` makes the same table from the logs of a run that has ended; it refuses
a folder whose run printed no cpu_s, as the overload run at ff_hot had not at 09:29.

On this day the whole run could not fit in 60 minutes. The spec group took about 1 h 58 min of
wall time with loop runs of 28 to 30 minutes, and the fault group (the model bench at three
corners for each model fault, about 35 minutes of wall time) had not started when the work
session ended. On the day of the c7dcf6f run (74 minutes for about 55 equivalents) the same 38
would take about 50 minutes.

### The CI run of commit 49f2c11

The vco deck now runs at reltol 3e-5 with a 20 ps cap in every bench that runs it at its own
settings, the model's clock loop is about 1.8 times faster, and the tests run beside signoff.
The table is `python3 scripts/bench_cpu.py build/signoff/norsigma` on the clean-clone CI run of
commit 49f2c11, started at 13:26 with one spectrum run beside it throughout and two or three of
a helper's ngspice runs for its first 50 minutes. Its unit, the mean loop run at tt, is 25.2
CPU minutes, the slow day's figure again.

| Group | Bench or fault | Runs | CPU (min) | Loop-run equivalents | 4a86e87 |
| --- | --- | --- | --- | --- | --- |
| spec | loop | 13 | 320.9 | 12.75 | 12.60 |
| spec | trim | 3 | 119.8 | 4.76 | 4.95 |
| spec | agree | 3 | 73.7 | 2.93 | 3.24 |
| spec | overload | 3 | 70.0 | 2.78 | about 2.5 |
| spec | powerdown | 2 | 27.0 | 1.07 | 0.92 |
| spec | model | 3 | 26.0 | 1.03 | 3.14 |
| spec | vco | 3 | 22.2 | 0.88 | 1.59 |
| spec | quantizer | 3 | 17.6 | 0.70 | 0.60 |
| spec | startup, flow, cmfb, noise, logic | 11 | 12.0 | 0.48 | 0.27 |
| fault | cdac_unit_tenfold (model) | 3 | 43.1 | 1.71 | about 3.15 |
| fault | cc_tenth (model) | 3 | 42.3 | 1.68 | about 3.15 |
| fault | trim_tail_double (vco) | 3 | 33.7 | 1.34 | about 1.6 |
| all | | 54 | 808.3 | 32.12 | about 37.7 |

The whole run spent 32.1 loop-run equivalents against 55 to 58 for commit 3f88a09 (a cut of 42
to 45 %) and about 37.7 for 4a86e87. The model bench's runs fell from about 1.05 to 0.34 each
in the spec group. Under the model faults they cost about half as much again (0.57 each), and
trim_tail_double's vco runs cost 0.45 each against 0.29, because the fast ring makes more edges.

The whole `.ci/run` took 8,668 s (2 h 24 min). The spec group took 6,911 s (13:28 to 15:23):
eight cores were busy until about 15:04, and the last 18 minutes ran the three overload runs,
rows of our own that signoff starts after every locked row. The fault group took 1,682 s,
because signoff ran two simulations of each fault at a time, so each fault's third corner
started only when one of its first two had ended. pytest (494 passed) ran beside signoff and
took 112 s. On this day the run is more than twice the 60 minutes asked for, and past the
landing limit of 120 minutes. Without the spectrum and helper runs beside it (about 190
core-minutes) it would have taken about 2 h.

### The CI run of commit 3991675

Commit 49f2c11 did not land: on the landing machine its spec group took 6,059 s and the fault
group then ran out CI's 7,200 s. The fault runs' command lines show why: signoff gives each of the
four faults an equal share of -j (`-j 2` each on eight cores), so each model fault ran its three
corners in two rounds. Commit 3991675 runs signoff with -j at one and a half times the cores
(`SIGNOFF_JOBS` in the Makefile, 12 here), so each fault gets `-j 3` and runs its corners at
once, and the vco, model and agree benches run VCO P alone at corners without mismatch
(doc/vco_bench.md, VCO P alone), which takes a vco deck run to 42 to 46 % of the pair's CPU. The
time-outs of the loop, overload, trim and powerdown benches were raised to three times the runs'
longer time with twelve side by side, and after the CI run below those of the loop, trim and
quantizer benches to at least three times its longest runs (55, 90 and 15 minutes: 170, 270 and
45 minutes; the overload bench, the same deck, keeps the loop's).

The table is `python3 scripts/bench_cpu.py build/signoff/norsigma` on the clean-clone CI run of
commit 3991675 (`env -i ... HOME=/tmp/emptyhome CI=true bash .ci/run` with the shared lock beside
the clone), started at 18:47. Its unit, the mean loop run at tt, is 26.1 CPU minutes, a slow day
again.

| Group | Bench or fault | Runs | CPU (min) | Loop-run equivalents | 49f2c11 |
| --- | --- | --- | --- | --- | --- |
| spec | loop | 13 | 336.6 | 12.88 | 12.75 |
| spec | trim | 3 | 130.0 | 4.97 | 4.76 |
| spec | agree | 3 | 82.0 | 3.14 | 2.93 |
| spec | overload | 3 | 65.0 | 2.49 | 2.78 |
| spec | model | 3 | 29.7 | 1.14 | 1.03 |
| spec | powerdown | 2 | 28.2 | 1.08 | 1.07 |
| spec | quantizer | 3 | 21.0 | 0.80 | 0.70 |
| spec | vco | 3 | 12.2 | 0.47 | 0.88 |
| spec | startup, flow, cmfb, noise, logic | 11 | 13.1 | 0.50 | 0.48 |
| fault | cdac_unit_tenfold (model) | 3 | 24.4 | 0.93 | 1.71 |
| fault | cc_tenth (model) | 3 | 24.1 | 0.92 | 1.68 |
| fault | trim_tail_double (vco) | 3 | 11.2 | 0.43 | 1.34 |
| fault | clamp_late (logic) | 1 | 0.0 | 0.00 | |
| all | | 54 | 777.5 | 29.75 | 32.12 |

The whole `.ci/run` took 8,158 s (2 h 16 min) and exited 0: pytest 504 passed (beside signoff),
SIGNOFF PASS for signoff/frontend.toml and SIGNOFF OPEN for signoff/norsigma.toml, whose only
failing item is the listed miss cc_tenth. The spec group took 7,549 s (18:48 to 20:54) and the
fault group 569 s against 1,682 s, all nine fault runs side by side. Two runs of our own ran
beside it, each in its own session and so with its own scheduler share of a whole core: the
ff_hot spectrum all along and a 4.6 us loop slice from 19:29 to 20:39 (section
Settings on the ring's bend). The CI's runs therefore had about 6.4 of the eight cores on
average (each loop run got 52 % of a core), and alone on this day the spec group would have
taken about 6,100 s and the whole run about 6,700 s (1 h 52 min), below the 120-minute landing
limit by about 7 %, but not within the 60 minutes asked for.

The model and vco runs cost little of the spec group, whose 25 loop-deck runs (22 of them for
locked rows) are about 84 % of its CPU, so its length barely moved. The last runs to end were the
three overload runs (20:22 to 20:53; own rows, which signoff starts after every locked row's
run), alone on three cores from 20:42. doc/attempts/ci_time.md keeps the analysis of the
floor and the three attempts.
