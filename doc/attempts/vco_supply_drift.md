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
