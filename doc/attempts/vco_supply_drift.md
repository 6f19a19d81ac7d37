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

## Attempt 3: starving ratio 3 and a supply-rising share of the ring current

Two changes were made to the second-cut cell, and each one takes out part of the drift.

The NMOS starve devices now carry three times the PMOS current (0.60 against 0.20 of the PB
current). As in attempt 1, the falling edge is short and most of the period is the rising edge
reaching the next stage's NMOS threshold. At a ratio of 3 the process spread grows far less than
at 6.

A resistor of about 220 kOhm (XRS) now runs from PB to VSS, and the offset mirror XMOS was widened
from 3.1 to 8 so that it takes about 10 uA out of PB. At tt the net offset is about 5 uA, near
the old 4 uA, but about 5 uA of the ring current is now (VDD - Vsg)/R. That share rises with VDD,
and when hot also with the lower Vsg of the PB diode, so it offsets part of the period's growth
with VDD. XMRS opens the resistor in power-down, when PB sits at VDD.

Each step was first tried with the drift deck of `scripts/vco_drift.py` at a fixed code on a
variant netlist (ff at code 9, ss at code 23, NMOS starve side still at L=1). The errors below
are taken against each process's own 27 C, 1.8 V frequency at the same code, as a stand-in for
the new trim:

| Case | Second cut | Ratio 3 only | Ratio 3 and resistor |
| --- | --- | --- | --- |
| ff, 125 C, 1.98 V | -18.1 % | -11.5 % | -4.1 % |
| ff, -40 C, 1.62 V | +10.9 % | +13.1 % | +0.7 % |
| ss, 125 C, 1.98 V | -16.7 % | -13.9 % | -5.3 % |
| ss, -40 C, 1.62 V | -7.3 % | +1.4 % | -8.3 % |

The resistor alone, with the offset raised to match, moved the ratio of the 1.98 V to the 1.62 V
frequency at ff and 125 C from 0.775 to 0.836 (about 4 uA through XRS) and 0.877 (about 6 uA).
A share large enough to cancel the drift by itself would take most of the ring current, so the
two changes are used together.

The kept cell also has about 0.9 kOhm in each source of the V-to-I pair, for the third harmonic
at ff_hot (doc/attempts/vco_linearity.md, attempt 3). Its NMOS starve devices and their diode
run at L=0.5 (XMSN w = 1.33, XMND w = 2.218, XMSP w = 0.88), because at L=1 the wider NMOS starve
devices made NB the slow node of the V-to-F step. With the NMOS side at L=1 the full sweep gave
-10.6 % and +29.3 % at worst. The full sweep on the kept cell was run with
`python3 scripts/vco_drift.py --workdir build/vco_drift --out /tmp/h_vco_drift.md`:

| Process | Temp (C) | VDD (V) | Code | f (MHz) | Error (%) | Code 16 f (MHz) | Code 16 error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss | -40 | 1.62 | 23 | 22.54 | -9.8 | 18.83 | -24.7 |
| ss | -40 | 1.98 | 23 | 24.79 | -0.8 | 20.94 | -16.2 |
| ss | 125 | 1.62 | 23 | 24.72 | -1.1 | 21.25 | -15.0 |
| ss | 125 | 1.98 | 23 | 23.54 | -5.8 | 20.35 | -18.6 |
| ff | -40 | 1.62 | 7 | 24.96 | -0.2 | 32.68 | +30.7 |
| ff | -40 | 1.98 | 7 | 24.36 | -2.6 | 31.39 | +25.6 |
| ff | 125 | 1.62 | 7 | 25.66 | +2.6 | 32.11 | +28.4 |
| ff | 125 | 1.98 | 7 | 24.46 | -2.1 | 30.11 | +20.4 |

The worst error is -9.8 % with the 27 C code (ss, -40 C, 1.62 V) and +30.7 % at code 16
(ff, -40 C, 1.62 V), within the budgets of 15 % and 35 %, so the cell is kept. The remaining
error is at ss, cold and low supply, where the resistor share is smallest.

The ring's frequency for a given current changed, so the tt and ff codes moved. The same search
(bias and vco at 27 C and 1.8 V, no frontend) gives:

| Process | Code | f at the code (MHz) | f at code 0 (MHz) | f at code 31 (MHz) |
| --- | --- | --- | --- | --- |
| ss | 23 | 25.16 | 13.15 | 29.11 |
| tt | 14 | 24.92 | 15.87 | 36.07 |
| ff | 7 | 25.35 | 19.25 | 44.80 |

The tt row comes from `python3 scripts/vco_drift.py --process tt --temps 27 --vdds 1.8`.
The trim bench (`signoff sim signoff/norsigma.toml trim --corner C --samples 0 -j 1`) finds the
same codes, with errors of 0.31 % at tt (code 14), 0.89 % at ss_cold (23) and 0.95 % at ff_hot (7).
Eight codes are left above the ss code and seven below the ff code. tb/vco.sp still picks the
second cut's codes (23, 16 and 9), so its tt and ff_hot figures are made two codes off (see the
linearity record for both sets).

After the kept cell, bit 0 of the trim DAC became half a unit on each side of the pair, and the
drift script now runs with signoff's start-up settings. `make vco-drift` on that cell gives a
worst error of -9.7 % with the 27 C code (ss, -40 C, 1.62 V) and +30.2 % at code 16 (ff, -40 C,
1.62 V), within both budgets (doc/vco_drift.md). The drift is met, and this record closes with
attempt 3.
