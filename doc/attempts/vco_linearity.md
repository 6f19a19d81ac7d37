# VCO linearity at ff_hot

The vco bench drives two VCOs in opposite directions about VCM and fits an odd polynomial to
f_P - f_N. The vco_linearity row takes the third harmonic of that fit at the -3 dBFS swing (about
+/-12 MHz on each VCO) with the 27 C trim code and must be at most -45 dB at every locked corner.
The same bench gives the reach, the saturated frequency, Kv, f0, the V-to-F delay (input pin to
63 % of the slower of the PB and NB steps) and the supply current of one VCO.

The tb/vco.sp code line picks the second cut's codes (16, 23 and 9). For a cell whose 27 C codes
differ, the deck was also run from a scratch copy with that line changed, through ngspice with the
start-up settings signoff uses (ngbehavior=hsa, numdgt=10) and then tb/vco_post.py. On the second
cut at ff_hot this gives the signoff figures exactly. Those runs are marked "scratch" below. The
other runs are `signoff sim signoff/norsigma.toml vco --corner C --samples 0 -j 1`.

## Attempt 1: the second cut

The cell of FC1 (commit d782bd6) misses the row at ff_hot by 0.3 dB. Run with signoff at the
three corners with codes 16, 23 and 9:

| Figure | tt | ss_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- |
| third harmonic (dB) | -50.1 | -53.3 | -44.3 | <= -45 |
| reach (edges) | 15.0 | 14.7 | 14.2 | >= 12 |
| saturated frequency (MHz) | 63.2 | 52.9 | 55.0 | <= 66 |
| Kv (MHz/V) | 147 | 124 | 119 | 100 to 200 |
| f0 (MHz) | 24.98 | 23.35 | 20.62 | 25 |
| V-to-F delay (ns) | 4.16 | 3.06 | 4.70 | |
| supply current (uA) | 58.5 | 46.8 | 93.3 | about 60 |

At ff_hot the 27 C code leaves the VCO at 20.6 MHz, so the swing takes each VCO down to about
8 MHz.

## Attempt 2: the drift cell

The cell of the supply drift attempt 3 (starving ratio 3, XRS from PB to VSS with XMOS at w = 7.3,
XMSP w = 0.75, XMSN w = 2.28) brings ff_hot back to 24.6 MHz. Scratch runs with codes 16, 26 and 7
(the ss code was estimated, not searched):

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| third harmonic (dB) | -49.1 | -61.8 | -44.8 |
| reach (edges) | 14.5 | 14.1 | 14.6 |
| saturated frequency (MHz) | 59.2 | 51.4 | 54.8 |
| Kv (MHz/V) | 132 | 118 | 112 |
| f0 (MHz) | 25.33 | 22.58 | 24.55 |
| V-to-F delay (ns) | 3.66 | 3.06 | 4.00 |
| supply current (uA) | 64.4 | 48.6 | 111.3 |

The centred frequency gains only 0.5 dB, so the low f0 was not the main cause. The sweep shows
f_P - f_N compressing by about 5 % at 120 mV, and f_P compresses on both sides of f0. That points
at the V-to-I pair, which runs near weak inversion when hot (the trim DAC shows the ring's
frequency rising linearly with current). The cell was dropped for linearity and kept as the base
of attempt 3.

## Attempt 3: more degeneration and a larger offset

Three variants of attempt 2 were run at ff_hot (scratch, code 7), and the last one at tt too:

| Variant | ff_hot third harmonic (dB) | ff_hot Kv (MHz/V) | Other figure | Result |
| --- | --- | --- | --- | --- |
| about 0.9 kOhm in each pair source (res_high_po w = 1, l = 2) | -45.8 | 99.6 | | dropped, Kv below 100 |
| XMOS w = 9.3, starve devices 1.3 times wider | -44.4 | 144 | tt saturation 71.6 MHz | dropped |
| the same source resistors, XMOS w = 8, starve devices 1.09 times wider | -45.6 | 109 | tt saturation 62.6 MHz | kept |

A larger offset raises Kv and took tt to -56 dB, but at ff_hot the third harmonic got worse, with
the falling VCO now compressing more than the rising one. It was not followed further, because the
saturated frequency at tt passes 66 MHz anyway. Source resistors trade Kv for linearity, and the
kept variant takes back part of that Kv with a slightly larger offset.

With its own 27 C codes (14, 24 and 7, scratch) the kept variant gave -50.9, -66.4 and -46.3 dB,
with V-to-F delays of 4.40, 3.76 and 4.80 ns. The delay was set by NB, whose capacitance had
doubled with the wider NMOS starve devices (NB 4.40 ns against PB 1.80 ns at tt). The NMOS starve
devices and their diode were then moved to L=0.5 at the same W/L (XMSN w = 1.33, XMND w = 2.218),
and XMSP widened from 0.82 to 0.88 to bring f0 back. This is the cell handed over. Its 27 C codes
are 14, 23 and 7:

| Figure | tt | ss_cold | ff_hot | Limit |
| --- | --- | --- | --- | --- |
| third harmonic (dB) | -48.3 | -81.5 | -48.0 | <= -45 |
| reach (edges) | 14.5 | 14.2 | 14.8 | >= 12 |
| saturated frequency (MHz) | 61.8 | 53.6 | 58.0 | <= 66 |
| Kv (MHz/V) | 131 | 117 | 109 | 100 to 200 |
| f0 (MHz) | 24.75 | 22.39 | 24.27 | 25 |
| V-to-F delay (ns) | 2.80 | 2.96 | 2.90 | |
| supply current (uA) | 62.8 | 47.4 | 108.6 | about 60 |

The tt and ff_hot columns are scratch runs, and ss_cold is the signoff run, whose deck code (23)
is already the right one. At ss_cold the fitted cubic term nearly vanishes, so that figure says
little beyond a wide margin. With the deck's codes (16 and 9) signoff gives -52.7 and -51.0 dB at
tt and ff_hot, reach 14.1 and 13.8, saturation 64.2 and 60.6 MHz, Kv 132 and 112 MHz/V and delay
2.80 and 3.00 ns. The tt saturated frequency then has only 1.8 MHz of margin, because code 16 is
two codes above the tt code.

The V-to-F delay is now 1.3 to 1.8 ns shorter than in attempt 1 (pole about 57 MHz at tt), still
far from the plan's 200 MHz. The ff_hot supply current rose from 93 to 109 uA. Neither has a
locked row.

## The figures at the bench's tighter settings

Every figure above came from the bench's old settings (gear, default reltol, 100 ps step). A
tolerance check then showed that the third harmonic moves by up to 2.7 dB with those settings
(doc/vco_bench.md), so the bench now runs reltol 1e-5 with a 10 ps step. At those settings the
second-cut cell (attempt 1) reads -50.8 dB at tt and -44.0 dB at ff_hot, and the kept cell
(attempt 3) -51.7, -68.0 and -45.5 dB at tt, ss_cold and ff_hot with codes 14, 23 and 7. With
bit 0 of the trim DAC then made half a unit on each side, the same runs give -51.7, -68.6 and
-45.4 dB (doc/vco_bench.md). The kept cell meets the row at every locked corner, but only by
0.4 dB at ff_hot, against a difference of 0.8 dB between the two tightest settings tried.
