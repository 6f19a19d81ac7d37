# VCO supply drift (DR2)

The first-cut VCO starves both sides of each ring stage equally, so every node swings the full
rail and the period goes as VDD over I. `make vco-drift` records the result in
doc/vco_drift.md: the frequency falls as VDD rises, and the 27 C trim code misses the
+/-15 % budget at ff, 125 C and 1.98 V. No signoff row judges this sweep, and the loop rows at
ss_cold and ff_hot show its effect on the counts.

## Attempt 1: unequal starving

The NMOS starve devices were made to carry about six times the PMOS current (PMOS starve
w = 0.6 instead of 0.9, NB diode w = 1.1 instead of 4.44, tail w = 4.8 instead of 6.4). Falling
edges are then quick, and the period is set by the rising edge reaching the next stage's NMOS
threshold, which does not move with VDD. Run with `python3 scripts/vco_drift.py` over ss and
ff (all eight cases, bias and vco only, VIN at VCM):

| Figure | First cut | Attempt 1 | Budget |
| --- | --- | --- | --- |
| worst drift with the 27 C code | -17.8 % (ff, 125 C, 1.98 V) | -10.8 % (ss, -40 C, 1.62 V) | +/-15 % |
| worst drift at code 16 | +36.2 % (ff, -40 C, 1.62 V) | +50.6 % (ff, -40 C, 1.62 V) | +/-35 % |
| saturated frequency, code 31, VCM + 0.4 V, ff_hot | not run | 58.1 MHz | about 60 MHz |
| Kv at tt | about 130 MHz/V | 118 MHz/V | 100 to 200 MHz/V |

The threshold-set period widens the process spread at 27 C to about -20 % and +42 %, which
moves the code-16 drift out of budget. The cell was not taken into the loop, because the loop
runs at the three corners had been made with the first cut. A starving ratio near 3 is the next
thing to try, as it trades some of the supply drift back for process spread.

## Attempt 2: the tail-fed cell

The second-cut cell puts the trim DAC in the tail of a degenerated V-to-I pair and takes a fixed
current of about 4 uA out of PB. The ring itself is unchanged in kind (equal starving, L=1, full
swing), so no drift gain was expected from it, but the V-to-I now runs from the
temperature-flat VBV current with a larger share of the ring current, and the ring's mirror
ratio moved from 0.225 to 0.275. The full `make vco-drift` sweep was not run on this cell
before hand-over. The 27 C codes were found by the drift script's own search (bias and vco at
27 C and 1.8 V): ss 23 (25.16 MHz), ff 9 (25.15 MHz), tt 16 (24.98 MHz). The VCO transfer
bench then gives two of the eight drift cases with the 27 C code:

| Case | f0 with the 27 C code | Error | Command |
| --- | --- | --- | --- |
| ss, -40 C, 1.62 V, res and cap high | 23.35 MHz | -6.6 % | `signoff sim signoff/norsigma.toml vco --corner ss_cold` |
| ff, 125 C, 1.98 V, res and cap low | 20.62 MHz | -17.5 % | `signoff sim signoff/norsigma.toml vco --corner ff_hot` |

An earlier version of this cell (ring mirror at half width, pfet_01v8_lvt starve w=0.55 l=1)
ran the ss half of `make vco-drift` before the ff half stopped on a model-bin error: with the
27 C code 29 it read -6.7, -5.8, +2.1 and -12.6 % at (-40 C, 1.62 V), (-40 C, 1.98 V),
(125 C, 1.62 V) and (125 C, 1.98 V), and -25.0, -27.0, -19.3 and -32.8 % at code 16. The
frequency still falls as VDD rises, as in the first cut, and ff at 125 C and 1.98 V stays
outside the +/-15 % budget. The low common frequency there also costs linearity: the -3 dBFS
swing is 57 % of f0, and the third harmonic reads -44.3 dB against -50.1 dB at tt.

Attempt 3 (a starving ratio near 3, or a top-fed ring) has not been made yet.
