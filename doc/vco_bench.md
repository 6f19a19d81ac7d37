# VCO bench accuracy

The vco bench (`tb/vco.py` writing `tb/vco.sp`) drives two VCOs in opposite directions about VCM
over twelve DC levels from -250 to +250 mV, then a 50 mV step and a 450 mV level. The third
harmonic of f_P - f_N at the -3 dBFS swing comes from an odd fit to the twelve levels, and a row
at -45 dB means a bend of about 0.5 % in that difference. A numerical error in the ring frequency
that depends on the ring current looks exactly like such a bend, so this figure needs far tighter
simulator settings than f0, Kv, reach or the saturated frequency.

## Settings against each other

The deck was run with only its `.option` and `.tran` lines edited, on the second-cut cell of
commit d782bd6 (codes 16, 23 and 9), through `signoff sim signoff/norsigma.toml vco --corner C
--samples 0 -j 1` in scratch copies of the tree. "Levels" is the time each DC level is held; the
first 40 ns of each are skipped.

| Settings | Levels | tt h3 (dB) | ff_hot h3 (dB) | ff_hot f0 (MHz) | ff_hot Kv (MHz/V) | ff_hot fsat (MHz) |
| --- | --- | --- | --- | --- | --- | --- |
| gear, default reltol, 100 ps step (the bench until now) | 120 ns | -50.16 | -44.37 | 20.62 | 118.7 | 55.04 |
| same | 300 ns | | -46.63 | 20.60 | 118.8 | 54.82 |
| gear, reltol 1e-4, 20 ps | 120 ns | -49.17 | -43.21 | 20.59 | 119.6 | 55.45 |
| same | 300 ns | -49.19 | -43.17 | 20.58 | 119.6 | 55.36 |
| gear, reltol 1e-4, 10 ps | 300 ns | | -44.74 | 20.53 | 119.4 | 55.36 |
| gear, reltol 1e-5, 10 ps | 120 ns | -50.75 | -43.96 | 20.54 | 119.7 | 55.36 |
| same | 300 ns | -50.73 | -43.94 | 20.54 | 119.7 | 55.35 |

f0, Kv, reach and the saturated frequency agree within about 1 % under every setting. The third
harmonic does not: the bench's old settings read up to 2.7 dB better than the tightest run, and
with 300 ns levels the same settings moved by a further 2.3 dB, while the tight runs give the
same figure with either level length. The bench therefore runs gear at reltol 1e-5 with a 10 ps
step and keeps the 120 ns levels (about 265 s a run against 36 s). The last two settings still
differ by 0.8 dB at ff_hot, so a figure within about 1 dB of -45 dB is marginal.

With the old settings the VCO delay read about 10 % long at tt and ff_hot (4.16 against 3.70 ns
at tt), and the Kv of the two VCOs differed by 3.3 % at tt with no mismatch, against 0.1 % with
the tight settings.

## The third cut at the tight settings

The vco bench in the clean-clone CI run of commit 20f2b0c (`signoff run
signoff/norsigma.toml`, the same deck as `signoff sim signoff/norsigma.toml vco --corner C`),
with the 27 C codes 14, 23 and 7:

| Figure | tt | ss_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- |
| third harmonic (dB) | -51.8 | -68.6 | -45.4 | at most -45 |
| reach (edges) | 14.46 | 14.19 | 14.88 | at least 12 |
| saturated frequency (MHz) | 62.4 | 53.4 | 58.4 | at most 66 |
| Kv (MHz/V) | 131.8 | 117.8 | 110.3 | 100 to 200 |
| f0 (MHz) | 24.79 | 22.22 | 24.00 | |
| V-to-F delay (ns) | 3.19 | 2.35 | 3.56 | |
| VCO current (uA) | 62.9 | 47.6 | 108.7 | |

## Settings for f0 and Kv alone

The agreement bench (`tb/agree.py`) needs only the rings' f0 and Kv, because it compares the
model's DC code with the transistor loop's at +0.5 FS. It runs the vco deck with the deck's
`.option` and `.tran` lines swapped for the bench's earlier settings (`vco.LOOSE` in tb/vco.py:
gear, default reltol, a 100 ps cap). In the table above those settings hold f0, Kv, reach and the
saturated frequency within about 1 % of the tight ones at ff_hot (f0 20.62 against 20.54 MHz,
Kv 118.7 against 119.7 MHz/V), and a run takes about 36 s against 265 s alone. On the present
cell, `vco.run` with these settings at tt and code 16 (header and netlist of a `signoff sim
signoff/norsigma.toml trim --corner tt` run) gave f0 26.02 MHz, Kv 131.9 MHz/V and a delay of
2.50 ns in 163 s of CPU beside eleven other jobs, against 26.06 MHz, 133.0 MHz/V and 2.54 ns at
the tight settings in 1,407 s (third harmonic -49.2 against -52.9 dB). f0 moves by 0.2 % and Kv
by 0.8 %. The vco and model benches keep the tight
settings, because the third harmonic and the model's SNDR depend on the rings' bend.

Under load the tight deck costs far more than a seventh of a loop run. On the morning of the CPU
study, with eleven or twelve single-thread jobs on the eight cores, `signoff sim
signoff/norsigma.toml vco --corner tt --samples 0 -j 1` ran past its 10-minute time-out, and the
tight vco run inside the model bench at tt had used at least 779 s of CPU (`ps`, sampled every
15 s) when the bench's 60-minute time-out stopped it, against 1,485 s for a whole loop run at tt
(+0.5 FS) beside it. The tight run at code 16 above took 1,407 s, almost a whole loop run. The vco
deck runs twelve times in CI (three vco runs and nine model runs, faults included), so cheaper
settings that hold the third harmonic within 0.3 dB would save more than any other change to
this deck. No such settings were tried on the present cell.

## Shorter sweep levels

The vco deck runs twelve times in a CI run (the vco bench at three corners, the model bench at
three corners and twice more under the model faults) and three more under the trim fault, at
the tight settings, so its length sets a large share of CI's cost. Its sweep levels went from
120 to 80 ns (40 ns skipped, 40 ns measured, one period at 25 MHz with ten edges), and the bias
start from 350 to 300 ns (the bias starts within 288 ns at every corner), while the zero level
before the step stays at 120 ns. The deck now ends at 1,540 ns in place of 2,110. Each run was
`signoff sim signoff/norsigma.toml vco --corner C --samples 0 -j 1` on a checkout of commit
3f88a09 with only tb/vco.sp edited (schematic, third-cut cell, codes 14 and 7), against the
clean-clone CI run of commit 20f2b0c on the same cells:

| Figure | tt, 120 ns (CI) | tt, 80 ns, 80 ns zero level | tt, 80 ns (deck as taken) | ff_hot, 120 ns (CI) | ff_hot, 80 ns, 80 ns zero level |
| --- | --- | --- | --- | --- | --- |
| third harmonic (dB) | -51.8 | -52.23 | -52.26 | -45.4 | -45.49 |
| f0 (MHz) | 24.79 | 24.79 | 24.79 | 24.00 | 24.00 |
| Kv (MHz/V) | 131.8 | 131.7 | 131.7 | 110.3 | 110.3 |
| reach (edges) | 14.46 | 15.0 | 15.0 | 14.88 | 14.88 |
| saturated (MHz) | 62.4 | 62.40 | 62.40 | 58.4 | 58.39 |
| V-to-F delay (ns) | 3.19 | 2.62 | 2.71 | 3.56 | 3.45 |
| VCO current (uA) | 62.9 | 62.78 | 62.75 | 108.7 | 108.93 |

The third harmonic, f0, Kv and the saturated frequency hold within 0.5 dB and 0.1 %. The reach
at tt reads 15.0 against 14.46. The V-to-F delay moves most: 2.71 ns at tt against 3.19 ns,
though the step and the zero level before it have the same lengths as before. The step is read
from where PB and NB stand in the last 10 ns before it and at its end, so the slow tail of the
levels before it still enters the figure, and the delay is known to about 15 %. The model takes
its delay from this figure. ss_cold was not run with the shorter levels before the CI run. In
the CI run of commit 4a86e87 it read a third harmonic of -80.9 dB against -68.6 dB with 120 ns
levels, f0, Kv, reach and the saturated frequency as before (117.5 MHz/V, 14.18 edges,
53.33 MHz) and a delay of 2.35 ns as before. That corner's bend is so small that the odd fit
of f_P - f_N reads it with little precision, and both figures lie far inside the row.

## Cheaper settings for the third harmonic

The step cap, not reltol, sets the cost of the tight deck: at 10 ps every run takes exactly
1,540 ns / 10 ps = 154,000 timepoints, and at 20 ps 77,000. Each run below was `signoff sim
signoff/norsigma.toml vco --corner C --samples 0 -j 1` on a copy of commit 83d447e with only the
`.option` and `.tran` lines of tb/vco.sp edited (and `rusage traniter tranpoints` added), third-cut
cell, schematic, codes 14 and 7, six to eight runs side by side. The first row repeats the CI run
of commit 4a86e87 exactly.

| Settings | tt h3 (dB) | tt delay (ns) | tt iterations | ff_hot h3 (dB) | ff_hot delay (ns) | ff_hot iterations |
| --- | --- | --- | --- | --- | --- | --- |
| gear, reltol 1e-5, 10 ps (the deck until now) | -52.26 | 2.71 | 469,471 | -45.50 (CI) | 2.91 (CI) | |
| gear, reltol 1e-5, 20 ps | -51.96 | 2.52 | 259,145 | -45.57 | 3.82 | 252,929 |
| gear, reltol 1e-5, 50 ps | -51.48 | 2.46 | 215,885 | -46.04 | 3.68 | 194,111 |
| gear, reltol 1e-5, 100 ps | -51.98 | 2.74 | 219,106 | -46.30 | 3.26 | 207,101 |
| gear, reltol 1e-5, 200 ps | -51.52 | 2.65 | 232,450 | | | |
| trap, reltol 1e-5, 20 ps | -51.98 | 2.56 | 249,615 | -45.64 | 3.38 | 244,688 |
| trap, reltol 1e-5, 50 ps | -51.79 | 2.47 | 162,635 | -45.70 | 2.79 | 151,939 |
| **taken: gear, reltol 3e-5, 20 ps** | -52.09 | 2.60 | 246,108 | -45.58 | 2.94 | 241,177 |

f0, Kv, reach, the saturated frequency and the odd edge's position agree within 0.1 % (0.0005 for
the odd edge) in every row. The third harmonic does not. Above a 20 ps cap it scatters by up to
0.8 dB, and at ff_hot, where the row has 0.5 dB of margin, the loose runs read better than the
tight one, which would hide a miss. The deck now runs gear at reltol 3e-5 with a 20 ps cap: 0.17 dB
worse at tt and 0.08 dB better at ff_hot than the tight deck, for 52 % of its iterations. The
V-to-F delay is the figure that moves most between settings (2.46 to 3.82 ns), because it is read
from the small settling tail of PB and NB. The chosen settings give it within 4 % of the tight
deck at both corners, and the model takes it from this run. At ss_cold the taken settings read
-83.7 dB (-80.9 in the CI run of 4a86e87), f0, Kv, reach, the saturated frequency and the odd
edge within 0.1 %, in 241,208 iterations, but a delay of 2.84 ns against 2.35 ns. Smoothing PB
and NB over 1 to 4 ns before the 63 % crossing (tried on the tables above, not taken) does not
bring the settings together either, so the delay stays known to about 20 %.

## VCO P alone

The vco, model and agree benches run the vco deck at corners without mismatch. There VCO N is
the same cell as VCO P with its input on the other side of VCM, so `tb/vco.py` takes VCO N, its
gate loads and its saved phases out of the deck (`without_ring_n`), and `tb/vco_post.py` reads
f_N at a drive u as f_P at -u. The sweep holds every level at both signs except the 50 mV step
and the 450 mV saturation level, which have no level of the other sign and are left out of the
pairs; the saturated frequency and the delay come from VCO P as before. `make mismatch` runs the
vco bench with `--pair`, because it needs VCO P against VCO N, and `--quantizers` keeps both
rings too. Without `--pair`, `tb/vco.py` fails where the run's header switches the kit's
mismatch on (MC_MM_SWITCH = 1), because VCO P then no longer stands for VCO N.

Each run below is the deck that the model bench wrote at that corner in the clean-clone CI run
of commit 49f2c11, run with `ngspice -b` with only VCO N and its loads taken out, or with the
`.option` and `.tran` lines edited; four to six runs side by side. "Two rings, P mirrored" is the
two-ring table read as if VCO N were absent, which separates the pairing of levels from the
change in the simulation.

| Run | tt h3 (dB) | tt delay (ns) | tt CPU (s) | ff_hot h3 (dB) | ff_hot delay (ns) | ff_hot CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| two rings, reltol 3e-5, 20 ps (the vco bench) | -52.11 | 2.60 | 425 | -45.68 | 2.82 | 426 |
| two rings, P mirrored | -51.84 | | | -45.80 | | |
| **VCO P alone, reltol 3e-5, 20 ps (taken)** | -51.12 | 2.46 | 179 | -45.51 | 2.82 | 194 |
| VCO P alone, reltol 3e-5, 10 ps | -51.02 | 2.39 | 305 | -45.95 | 3.41 | 300 |
| VCO P alone, reltol 1e-5, 10 ps | -51.81 | 2.89 | 321 | -45.45 | 2.75 | 309 |

f0, Kv, reach, the saturated frequency and the odd edge agree within 0.4 % in every row. VCO P
alone takes 42 to 46 % of the CPU of the pair. At the tightest settings it gives the two-ring
table's own mirrored figure at tt (-51.81 against -51.84 dB), so the pairing is sound. At the
taken settings it reads the bend 0.7 dB stronger than that at tt, and at ff_hot it lies inside
the 0.5 dB the settings scatter over (-45.45 to -45.95 dB). The benches therefore see a VCO curve
at least as bent as the pair's, never a straighter one. The delay moves as it does between
settings of the pair (2.39 to 2.89 ns at tt).

The vco bench itself with VCO P alone, `signoff sim signoff/norsigma.toml vco --corner C
--samples 0 -j 1` on the working tree of this change (extracted frontend not involved: bias and
vco schematics), three runs side by side beside other jobs:

| Corner | f0 (MHz) | Kv (MHz/V) | h3 (dB) | reach | fsat (MHz) | delay (ns) | odd edge | CPU (s) | Two rings in the CI run of 49f2c11: h3, CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 24.789 | 131.7 | -51.48 | 15.00 | 62.55 | 2.40 | 0.288 | 173 | -52.09 dB, 451 s |
| ss_cold | 22.167 | 117.8 | -66.32 | 14.25 | 53.99 | 2.84 | 0.317 | 188 | -83.67 dB, 437 s |
| ff_hot | 24.007 | 110.3 | -45.40 | 14.88 | 58.45 | 2.96 | 0.180 | 191 | -45.58 dB, 443 s |

At ff_hot the row vco_linearity keeps 0.40 dB of margin against 0.58 with the pair; at ss_cold
the bend lies near the settings' floor, where both figures are far inside the limit.

The ss_cold figure shows what VCO P alone gives up. The sweep's first two levels (-30 mV from
300 ns, +30 mV from 380 ns) come while the ring is still speeding up after start-up at ss_cold.
In the pair's table of the CI run of 49f2c11 the mean of f_P and f_N lies 162 kHz below f0 at
-30 mV and 93 kHz below at +30 mV, against 229.8 and 228.9 kHz at -60 and +60 mV, so about 70 kHz
of drift separates the first two levels (4 kHz at tt, 1.4 kHz at ff_hot). The pair measures
both rings in the same window, so the drift cancels in f_P - f_N; VCO P alone pairs its -30 mV
level with its +30 mV level 80 ns later, and the drift enters the odd part of the curve. That is
why its ss_cold third harmonic reads -66.3 dB against -83.7. At tt and ff_hot the drift is 30
to 50 times smaller. A longer first level would remove it; the deck was left as it is for this
change, because ss_cold's bend lies 21 dB inside the row's limit and the model's ss_cold SNDR
reads 74.35 dB against 74.33 with the pair.
