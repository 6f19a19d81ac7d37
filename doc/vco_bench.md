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
