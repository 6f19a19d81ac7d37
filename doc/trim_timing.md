# Trim run time

The trim bench (`tb/trim.py`, row vco_trim) finds the 5-bit code that puts the free-running
frequency of one VCO nearest 25 MHz at 1.8 V and 27 C. Each code it tries is one transient of
bias, frontend (clamped at VCM) and VCO together, with EN rising at 5 ns, and the frequency is
taken from whole periods of ph0 after a settle time. The bench's cost is the number of codes
times the cost of one transient, so both were cut. The bench used to run a binary search of
seven codes, each a gear run at reltol 1e-4 with a 50 ps step over 950 ns. It now runs two to
four codes of trap at reltol 1e-3 with a 100 ps step over 500 ns, and it picks the same code at
every corner.

## Search

The search starts at code 16. The second code is the one that a nominal step of 2.6 % of the
code-16 frequency puts nearest 25 MHz. After that each new code lies on a straight line between
known codes, and the search stops once two neighbouring codes straddle 25 MHz. The nearer of the
two is taken, and an exact tie at half a step goes to the lower code. For a frequency that rises
with the code this is the code the binary search picked, because the code nearest the target is
always one of the straddling pair. When every code runs fast (or slow) the search reaches code 0
(or 31) and reports it with its error. Every pair of simulated codes must rise, otherwise the
bench stops with an error.

The DAC did not step evenly when these runs were made. Bit 0 was one unit on SA, and every
higher bit has as many units on SB as on SA. A unit on SA is worth 0.8 to 1.0 MHz and one on SB only about 0.2 MHz, so every
step into an odd code gains an SA unit and every carry out of bit 0 gains a net SB unit (0.24 MHz
from 15 to 16 at tt, 0.18 MHz from 21 to 22 at ss_cold). A slope from two neighbouring codes can
be off by a factor of four, so when the known codes all lie on one side of the target the line is
drawn through the widest pair. Bit 0 has since become half a unit on each side, so every step is
now about 0.5 to 0.8 MHz (tt codes 14, 15, 16: 24.92, 25.60, 26.19 MHz; ss_cold codes 22, 23,
24: 24.45, 24.98, 25.45 MHz, from `signoff sim signoff/norsigma.toml trim --corner C --samples 0
-j 1`), and the search keeps its widest-pair rule. Over
the 56 tables of tests/test_trim.py (straight, curved, and with this uneven bit 0) the search
needs two to four codes, 3.4 on average when 25 MHz lies inside the range.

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

## Bench against the reference

Both columns are `signoff sim signoff/norsigma.toml trim --corner CORNER --samples 0 -j 1`, run
alone under `time`, with the old and the new `tb/trim.py` on the same cells. CPU is user plus
system time of the whole command.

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

The six trim runs of CI took 1,011 s here before and 158 s now. Beside the loop runs in CI a code
took about 2.5 minutes, so a corner took about 17 core-minutes. Scaled by the same ratio, a
corner now takes about 1.6 to 2.5 core-minutes and a fault corner about 1.8.
