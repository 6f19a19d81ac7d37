# Gm-C output common mode under mismatch

The CMFB holds the Gm-C outputs at VCM, and the plan allows 5 mV of common-mode error at the VCO
inputs, because each VCO's V-to-I compares its input with VCM and turns a common-mode error into
frequency at the full Kv. The cmfb bench prints cm_error_mv, and `make mismatch` runs it over 30
fixed-seed samples at tt on the schematic gmc, follower and pinet. Every run below is

    signoff sim tb/mismatch/mismatch.toml cmfb --corner tt --samples 30 -j 2

from a scratch copy of the tree at commit 74f7c02 with cells/gmc.spice changed as stated, the
first row being that commit's cell. The
seeds are signoff's, so every attempt sees the same draws.

| Attempt | Change to gmc | cm_error sigma (mV) | worst of 30 (mV) | CMFB margin, worst (deg) |
| --- | --- | --- | --- | --- |
| 0 | none (the landed cell) | 2.93 | 5.28 | 77.9 |
| 1 | sense pairs XM7 to XM10 at four times their area (w = 32, l = 2) | 2.81 | 5.70 | 74.7 |
| 2 | CMFB mirror XM15, XM16 at four times their area (w = 80, l = 5) | 2.79 | 5.19 | 64.7 |
| 3 | sense degeneration XRD1 to XRD4 at twice their area (w = 1, l = 20.4) | 2.29 | 4.59 | 77.0 |
| 4 | attempt 3 and the mirror degeneration XRM1, XRM2 at twice their area (w = 2, l = 16.6) | 1.90 | 3.74 | 77.1 |
| 5 | sense degeneration at four times their area (w = 2, l = 40.8) | 2.17 | 4.52 | 76.6 |

The sense pairs and the mirror devices are not the main source. The poly resistors are: the
7.5 kOhm degeneration of each sense device carries 10 uA, so a 1 % mismatch between two of them
moves the sensed common mode by about 0.75 mV, and the 3 kOhm resistors under the mirror do the
same on the other side. Attempt 4 meets the budget with 1.3 mV to spare on the same draws, and
keeps every other cmfb figure (DC gain 51.7 dB and more, tail margin unchanged).

Attempt 4 is the landed cell. The resistors are part of the drawn frontend, so
layout/frontend.tcl draws them at the new sizes too, within the same outline (55,620 um2), and
`signoff run signoff/frontend.toml` passes DRC, LVS and its planted fault. On the extracted
frontend `signoff sim signoff/norsigma.toml cmfb noise --samples 0 -j 6` gives a CMFB margin of
79.3 / 84.9 / 73.5 deg at tt / ss_cold / ff_hot (80.3 / 85.6 / 75.0 before) and the same noise
figures. doc/mismatch.md still shows the cmfb samples of the earlier cell, because its vco half
takes over two core-hours and was not run again.
