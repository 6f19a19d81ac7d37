# Trim run time

Production trims each die once, at 1.8 V and 27 C with zero input. It powers the die up at the
mid code 16, lets the sequencer release the clamp as usual, and reads sum(DP) + sum(DN) over the
32 clocks after READY. `scripts/production_trim.py` turns that count into the code, and the trim
bench (`tb/trim.py`, row vco_trim) does the same on the loop deck before it measures the
free-running frequency at the code it got. The model and vco benches take the same code from the
table CODES in tb/vco.py (14 at tt, 23 at ss, 7 at ff) without a count of their own, so the trim
bench prints the difference between its code and the table's as code_from_table, and the row
trim_code_table holds it at 0 at every corner.

## Count to code

Both rings make 30 edges a period, so at 25 MHz and a 100 MHz clock the two together pass
15 edges a clock, 480 in 32 clocks. The trim DAC adds the same current to the tail at every
code step (bit 0 is half a unit on each side), and the ring current is that tail less a fixed
offset current, so the frequency is taken as proportional to code + a:

f(code) = f16 (code + a) / (16 + a), with a = 25

The DAC's sizes put a near 31 (11.3 uA of tail base against 0.205 uA a code, less about 5 uA net
from XMOS and XRS). The clamped runs of the old search give 25.2 at tt (codes 14 and 16), 26.2
at ss_cold (16 and 23) and 24.0 at ff_hot (16 and 7), so a = 25 is used. The ideal code is then

code = 41 x 15 x clocks / count - 25

which is 19680 / count - 25 for 32 clocks. The nearest code is taken, and an exact half step
goes to the lower code. A count whose ideal code lies more than half a step outside 0 to 31 is
refused, and the die is rejected. In range, 32 clocks take counts from 349 (code 31) to 803
(code 0). A count is off by at most one edge of each ring, which is 0.4 % of 480 or about a
sixth of a code step.

The count folds above 15 edges a clock on one ring (50 MHz), because each phase bit can only flip
once a clock. A ring at 58 to 82 MHz at code 16 then reads as one inside the range and gets a
wrong code. Such a die is far outside the design (the planted fault below is one), and the bench
catches it because its final frequency comes from the ring's own period. A production count at
the set code, which should read within half a step of 480, would catch it on the tester too.

## Cost per corner

The bench runs the loop deck to READY + 32 clocks + 40 ns (1.44 us) at code 16 and takes the code
from the count. The released ring runs 0.6 to 0.8 % slower than the clamped one at the same code
(doc/trim_release.md), more than the 0.5 % that would let the short clamped deck give the final
frequency. So the bench runs the loop deck a second time at the found code and takes
f0_error_pct from that count. It also runs the clamped deck at the found code and fails when the
two differ by more than 5 %, which only a folded count does. A corner costs two loop runs.

The first cut of the bench took the final frequency from the clamped deck, with one loop run a
corner. These are its runs, `signoff sim signoff/norsigma.toml trim --corner C --samples 0 -j 1`
as `make trim-release` runs it, with two or three other ngspice runs on the machine.

| Corner | Count at code 16 | Loop f at code 16 (MHz) | Code | Clamped f at the code (MHz) | f0_error_pct | Wall time |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 500 | 26.042 | 14 | 24.920 | 0.32 | 8 min 27 s |
| ss_cold | 408 | 21.250 | 23 | 24.980 | 0.08 | 8 min 23 s |
| ff_hot | 612 | 31.875 | 7 | 24.861 | 0.56 | 9 min 12 s |

The count gives the code that the search found with the clamped deck at every corner (14, 23
and 7), and the ideal codes (14.36, 23.24 and 7.16) lie well inside their half steps.

With the released final frequency, `signoff sim signoff/norsigma.toml trim --corner tt --samples
0 -j 1` gives code 14 from count 500, a released count of 476 at code 14 (24.792 MHz,
f0_error_pct 0.83) against 24.920 MHz clamped, in 14 min 13 s. At ss_cold and ff_hot the first
32 clocks of the record's released runs give 476 (0.83 %) and 473 (1.46 %).

The planted fault (tests/faults/trim_tail_double.patch applied to a copy of the tree, same
command at tt, first cut) is caught with a failing figure. Its rings run above 50 MHz at code
16, so the count folds to 351 (18.28 MHz), production would set code 31, and the clamped deck
finds 64.08 MHz there (f0_error_pct 156.3, 10 min 28 s).

The old search needed two to four clamped runs of about 10 s each, so a corner took 23 to 34 s.
A corner now costs about as much as two runs of the loop bench. The search (`search_code`)
stays in tb/trim.py for scripts/vco_drift.py.

## One loop run in place of two

We tried to take both counts from one loop run. The run starts at code 16 and halts at 1440 ns,
once the 32 clocks after READY are counted. The count gives the code, the five trim sources are
moved to it with `alter` while the run is halted, and the run resumes for 10 clocks of settling
and 32 counted clocks, to 1900 ns. ngspice ran in pipe mode, driven from Python (`stop when time
> 1440n`, `run`, a table at the halt, `alter`, `resume`), and this works under signoff's start-up
file with the sequencer in d_cosim. The runs were `signoff sim signoff/norsigma.toml trim
--corner C --samples 0 -j 1` with that version of tb/trim.py, which was not kept (extracted
frontend, schematic for the other cells). The two-run figure is the second loop run of the bench as it stands (`trim.loop_count` at
the code found, on the header that signoff wrote for the one-run run).

| Corner | Count at code 16 | Code | One run: released count (MHz) | Two runs: released count (MHz) | Difference |
| --- | --- | --- | --- | --- | --- |
| tt | 499 | 14 | 478 (24.896) | 476 (24.792) | +0.4 % |
| ss_cold | 408 | 23 | 468 (24.375) | 474 (24.688) | -1.3 % |
| ff_hot | 612 | 7 | 490 (25.521) | 476 (24.792) | +2.9 % |

The code agrees at every corner, since the first 1440 ns are the same deck. The released count
does not. With the step on the trim pins the common mode of VP and VN moves (at ss_cold from 900
to 895 mV) and comes back with a time constant of about 370 ns, read from its 40 ns means between
1460 and 1900 ns, which is about the pi network's RB pole. The step most likely couples charge
into VP and VN through the VCO's V-to-I pair, whose current it changes. So 10 clocks of settling
leave the count off by more than one edge of each ring. The counts of single clocks settle within a few clocks of the step, which
hides the slow part. At that time constant the error would fall below one count only after about
1.1 us of settling at ff_hot, the largest step (16 to 7), and a run to about 2.9 us costs as much
as the two runs of 1.44 us. The bench therefore keeps its two runs. The second run alone took
1,211 s of CPU at tt, 1,123 s at ss_cold and 1,229 s at ff_hot, and the one-run bench 1,557 s at ss_cold and
1,806 s at ff_hot (whole command, eleven or twelve jobs on the eight cores).

## Clamped deck

The clamped deck is one transient of bias, frontend (clamped at VCM) and VCO together, with EN
rising at 5 ns, timed over whole periods of ph0 after a settle time. The window and simulator
settings below were chosen when the bench searched codes with this deck, and they hold for the
single run it makes now.

## Window

The reference deck of each corner (`trim_CODE.sp` below) was run once more with `ngspice -b`,
with a pair of `meas` lines and a `let` for every window added to its control block. The table
gives the frequency over each window against the reference window (250 ns settle, 5 periods),
and the time of the last edge used, which sets how long the run must be. The ring starts near 120 ns. At ss_cold it settles slowest, and its period that
ends near 270 ns is still 0.34 % short of the final one.

| Settle (ns) | Periods | tt (%) | ss_cold (%) | ff_hot (%) | Last edge at tt (ns) |
| --- | --- | --- | --- | --- | --- |
| 150 | 1 | +0.25 | +0.26 | +0.23 | 243 |
| 150 | 3 | +0.18 | +0.20 | +0.12 | 323 |
| 150 | 5 | +0.12 | +0.12 | +0.08 | 402 |
| 200 | 1 | +0.20 | +0.22 | +0.03 | 283 |
| 200 | 2 | +0.15 | +0.16 | +0.02 | 323 |
| 200 | 3 | +0.11 | +0.12 | +0.01 | 363 |
| 200 | 5 | +0.06 | +0.06 | +0.01 | 442 |
| 250 | 1 | +0.03 | +0.10 | +0.01 | 363 |
| **250** | **2** | **+0.02** | **+0.06** | **+0.01** | **402** |
| 250 | 3 | +0.01 | +0.04 | +0.00 | 442 |
| 250 (reference) | 5 | 0 | 0 | 0 | 522 |
| 300 | 1 | +0.00 | +0.03 | +0.00 | 402 |
| 300 | 2 | -0.00 | +0.00 | -0.00 | 442 |
| 300 | 5 | -0.01 | -0.03 | -0.00 | 562 |

The bench keeps the 250 ns settle and measures 2 periods. It runs to 500 ns, which holds the
four rising edges it needs for any ring down to 16 MHz. A code that runs slower (code 0 at
ss_cold is 13.2 MHz) is run again to 1050 ns, which holds them down to 5 MHz, and a ring slower
than that is an error. The reference ran to 950 ns although its last edge falls near 520 ns.

## Simulator settings

Each row is the deck that the reference bench wrote for the code it picked
(`build/signoff/norsigma.sim.trim/spec/trim/CORNER_temp_27_vdd_1.8/trim_CODE.sp`), run alone with
`/usr/bin/time ngspice -b` in that folder, with only its `.option`, `tran` and `meas` lines edited
and `rusage` added. Every row uses the new window (250 ns settle, 2 periods, stop at 500 ns)
except the reference. The step is the `tran` step, which ngspice also takes as the largest
time step when no other is given. The error is against the reference at the same code. The runs
shared the machine with up to four other ngspice runs, so CPU times are only comparable within
this file.

At tt, code 16:

| Method | reltol | Step | f (MHz) | Error (%) | Timepoints | Iterations | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| reference: gear, 950 ns, 5 periods | 1e-4 | 50 ps | 25.1049 | 0 | 19,462 | 63,506 | 35.2 |
| gear (new window only) | 1e-4 | 50 ps | 25.1096 | +0.019 | 10,230 | 32,904 | 14.2 |
| gear, KLU | 1e-4 | 50 ps | 25.1142 | +0.037 | 10,228 | 32,860 | 14.2 |
| gear | 1e-4 | 100 ps | 25.1004 | -0.018 | 6,997 | 25,167 | 13.4 |
| gear | 1e-4 | 200 ps | 25.1139 | +0.036 | 8,008 | 30,525 | 15.6 |
| gear | 1e-4 | 500 ps | 25.1157 | +0.043 | 7,792 | 30,495 | 15.8 |
| gear | 1e-4 | 1 ns | 25.1110 | +0.024 | 7,673 | 30,123 | 18.2 |
| gear | 3e-4 | 1 ns | 25.0970 | -0.031 | 4,774 | 19,678 | 11.2 |
| gear | 1e-3 | 50 ps | 25.1092 | +0.017 | 10,020 | 30,132 | 17.3 |
| gear | 1e-3 | 100 ps | 25.0601 | -0.178 | 5,020 | 17,457 | 11.0 |
| gear | 1e-3 | 200 ps | 24.9508 | -0.614 | 2,696 | 10,445 | 6.5 |
| gear | 1e-3 | 1 ns | 25.0149 | -0.358 | 2,574 | 11,016 | 7.1 |
| trap | 1e-4 | 50 ps | 25.1229 | +0.072 | 10,028 | 32,032 | 16.2 |
| trap | 1e-4 | 1 ns | 25.1104 | +0.022 | 5,205 | 21,427 | 12.4 |
| trap | 3e-4 | 1 ns | 24.9682 | -0.545 | 2,899 | 11,794 | 7.2 |
| trap | 5e-4 | 1 ns | 24.8557 | -0.993 | 2,127 | 9,642 | 5.9 |
| trap | 1e-3 | 1 ns | 24.4892 | -2.453 | 1,381 | 6,711 | 3.6 |
| trap, trtol 1 | 1e-3 | 1 ns | 25.0711 | -0.135 | 4,261 | 16,823 | 9.7 |
| trap | 1e-3 | 200 ps | 25.0416 | -0.252 | 2,520 | 9,735 | 6.1 |
| trap | 1e-3 | 150 ps | 25.0811 | -0.095 | 3,354 | 12,408 | 7.1 |
| **trap (taken)** | **1e-3** | **100 ps** | **25.1087** | **+0.015** | **5,017** | **17,254** | **8.8** |
| trap, KLU | 1e-3 | 100 ps | 25.1134 | +0.034 | 5,017 | 17,212 | 8.7 |
| trap | 2e-3 | 100 ps | 25.1092 | +0.017 | 5,015 | 16,643 | 9.9 |

At ss_cold, code 23, and ff_hot, code 9:

| Method | reltol | Step | ss_cold f (MHz) | Error (%) | CPU (s) | ff_hot f (MHz) | Error (%) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| reference: gear, 950 ns, 5 periods | 1e-4 | 50 ps | 25.2784 | 0 | 35.8 | 24.9948 | 0 | 31.1 |
| gear (new window only) | 1e-4 | 50 ps | 25.2947 | +0.064 | 16.0 | 24.9962 | +0.006 | 18.2 |
| trap | 1e-4 | 1 ns | 25.2570 | -0.085 | 12.0 | 24.9963 | +0.006 | 13.5 |
| trap | 1e-3 | 1 ns | 24.2653 | -4.008 | 4.0 | 24.3415 | -2.614 | 4.7 |
| trap | 1e-3 | 150 ps | 25.2630 | -0.061 | 7.6 | 24.9790 | -0.063 | 7.2 |
| **trap (taken)** | **1e-3** | **100 ps** | **25.2915** | **+0.052** | **10.1** | **24.9999** | **+0.020** | **9.8** |

With the default reltol and a 1 ns step the ring runs 2.5 to 4 % slow, so the step cap stays.
At reltol 1e-3 trap is held by the 100 ps cap on almost every step (5,017 timepoints in 500 ns),
and its accuracy then follows the cap, not reltol. Gear at the same cap is about ten times
worse. KLU did not speed the run, and trtol 1 cost as much as the 100 ps cap for a larger error.
Trap at 150 ps would save another quarter of the iterations and stays within 0.1 %, but at
100 ps the frequency stays within 0.06 % of the reference at every corner, so we kept the
smaller step.

## Search bench against the reference

Before the production count, the bench searched codes with the clamped deck, starting at code
16 and stopping once two neighbouring codes straddled 25 MHz. The table compares that search
(New) with the binary search it replaced (Reference). Both columns are `signoff sim
signoff/norsigma.toml trim --corner CORNER --samples 0 -j 1`, run alone under `time`, on the same
cells of that time. CPU is user plus system time of the whole command.

| Corner | Reference code | f (MHz) | f0_error_pct | Codes | CPU (s) | New code | f (MHz) | f0_error_pct | Codes | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 16 | 25.1049 | 0.4196 | 7 | 236.7 | 16 | 25.1087 | 0.4348 | 2 | 22.8 |
| ss_cold | 23 | 25.2784 | 1.1136 | 7 | 227.3 | 23 | 25.2915 | 1.1660 | 3 | 29.0 |
| ff_hot | 9 | 24.9948 | 0.0208 | 7 | 233.6 | 9 | 24.9999 | 0.0004 | 3 | 33.7 |

The planted fault (tests/faults/trim_tail_double.patch applied to a copy of the tree, same
command) is still caught with a failing figure and no error at every corner. Both searches end
at code 0 after two codes.

| Corner | Reference f at code 0 (MHz) | f0_error_pct | CPU (s) | New f at code 0 (MHz) | f0_error_pct | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 44.464 | 77.86 | 103.7 | 44.435 | 77.74 | 24.5 |
| ss_cold | 38.730 | 54.92 | 88.6 | 38.723 | 54.89 | 23.7 |
| ff_hot | 51.974 | 107.90 | 120.8 | 51.914 | 107.66 | 24.0 |

The six trim runs of CI took 1,011 s with the binary search and 158 s with the code search.

## Bench time-outs

Every bench's `minutes` in signoff/norsigma.toml is at least three times the longest wall time
measured for it on a loaded machine. On a slow day a loop run took 26 minutes with eight runs
side by side (doc/loop_timing.md). The runs below, `signoff sim signoff/norsigma.toml BENCH
--corner tt --samples 0 -j 1` started side by side with eleven or twelve single-thread jobs on
the eight cores, took longer still.

| Bench | Wall time measured | minutes |
| --- | --- | --- |
| loop, overload | 44 min 28 s (tt, +0.5 FS) | 135 |
| trim | 36 min 26 s for the count run, 21 min 34 s of the second run before the 60-minute time-out stopped it | 240 |
| model | production count 37 min 42 s, block decks 1 min 13 s, vco deck still running after 21 min at the time-out | 150 |
| agree | loop run 45 min 5 s, block decks 50 s, vco deck still running after 14 min at the time-out | 170 |
| vco | still running at its 10-minute time-out | 90 |

The model bench no longer runs the production count, and the agree bench runs its vco deck at
the settings for f0 and Kv (176 s at tt beside the same jobs), so both now take well under a
third of their `minutes`. The powerdown, quantizer, startup, cmfb and noise benches take from a
seventh to three fifths of a loop run on the slow day's figures, and get 80, 40, 30, 30 and 30
minutes.

signoff gives each fault run 60 minutes. A fault's run gets 8 / 4 = 2 cores, so its three
corners run in two rounds. On the slow day the model bench took about 2.2 loop runs (57
minutes), so a model fault needed about 115 minutes and both timed out. Without the production
count the model bench costs about 1.3 loop runs under load (1,859 s of CPU and 35 minutes in
`signoff sim signoff/norsigma.toml model --corner tt --samples 0 -j 1`, SNDR 70.3 dB): the tight
vco deck about 0.95 (1,407 s against 1,485 s for a loop run, doc/vco_bench.md), the Python model
about 0.26 (389 s of user time in a run of the model alone on this machine) and the block decks
about 0.05. A model fault then takes about 2 x 1.3 x 26 = 68 minutes on such a day, still over
the limit. It fits only once the vco deck or the Python model is cheaper: at half the vco deck's
cost the fault takes about 45 minutes. The trim fault stops after the count run at every corner,
because its ring runs beyond what a count can read, so it takes about 2 x 0.8 x 26 = 42 minutes.
