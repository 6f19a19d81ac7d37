# f0 of VCO P against VCO N

One trim word serves both VCOs, so whatever sets their free-running frequencies apart stays as
an offset between VP and VN in the loop. The aim is an f0 spread of VCO P against VCO N of 3 %
sigma or less over 30 mismatch samples at tt, with the process spread at 27 C still inside trim
codes 0 to 31 and the V-to-F delay no longer than the third cut's (3.19 ns at tt).

## Where the spread comes from

The ring current is a difference: the V-to-I side (XMI1, about 13.9 uA at tt) minus the offset
mirror XMOS (10.8 uA) plus XRS (4.9 uA) leaves about 8 uA in the PB diode XMPD. Every current
error ahead of PB therefore lands about 1.35 times larger on the ring. The kit's threshold
mismatch is large for the lvt PMOS (10.9 mV um against 3.4 mV um for the standard NMOS), and
the third cut's XMOD (1.2 um2, L = 1.1) gave a 9.9 mV sigma at a gm/Id of 6.8 /V.

To find the sources without a transient for each, we used an operating-point run of bias and
two VCOs with the ring held by ENB and every mismatch draw on (signoff's header with
MC_MM_SWITCH = 1, seeds 1 to 30). Probe devices sized as one ring stage's starve devices, with
their own mismatch switched off (mult very large), sit on each VCO's PB and NB. Their currents
carry every error ahead of the ring, weighted 0.71 for the PMOS side and 0.29 for the NMOS
side (the share of each edge in the period at tt). The same trick on a device of the cell
removes that device's draw. The script ran from a scratch folder and is not in the repository, at tt on the
schematic.

| Cell | PMOS probe, P against N | NMOS probe | Weighted |
| --- | --- | --- | --- |
| third cut | 12.8 % | 19.8 % | 14.4 % |
| attempt 1 | 5.6 % | 11.2 % | 6.8 % |

The weighted figure reads about 1.16 times the transient f0 spread of the third cut (12.4 %),
and it leaves out the averaged draws of the fifteen stages (about 2 % more, by hand).

Taking one group's draws out at a time, on an intermediate cell between the two above (20 or 15
seeds, so each figure is good to about 20 %), the remaining sources of the PMOS-side spread are:

| Draw taken out | PMOS probe | Share it carried |
| --- | --- | --- |
| none (XMPD, XMPC, XMND in) | 5.8 % | |
| XMPD | 4.4 % | 3.8 % |
| XMPD, XMPC, XMND | 4.4 % | |
| and XMOD, XMOS, XMOB | 3.3 % | 3.2 % |
| and XMI1, XMI2 instead | 3.9 % | 2.5 % |
| and XMTA, XMTB instead | 3.9 % | 2.5 % |

With XMPC and XMND taken out the NMOS probe fell from 12.6 to 6.8 %, so the NB mirror is the
largest source on that side.

## Attempt 1: the offset mirror long, the NB diode at L = 1

Change: XMOD from w = 1.1, l = 1.1 to w = 2, l = 8; XMOS from w = 8, l = 1 to w = 5, l = 4;
XMOB from w = 2, l = 4 to w = 4, l = 8; XMND from w = 2.218, l = 0.5 to w = 2.68, l = 1. The
widths of XMOS and XMND were set by operating-point runs so that the XMOS current stays near
10.7 uA at tt; the mean probe currents over the 30 seeds then stay within 1 % of the third
cut's. XMPD, XMPC and the ring are
unchanged, because a larger XMPD or XMPC adds gate capacitance on PB, whose settling sets the
V-to-F delay.

Runs at tt on the schematic:

- vco bench, `signoff sim signoff/norsigma.toml vco --corner tt --samples 0 -j 1`: f0 24.94 and
  24.89 MHz (third cut 24.79), Kv 138.8 and 144.1 MHz/V, third harmonic -50.41 dB, reach 15.0,
  saturated 65.06 MHz, V-to-F delay 2.99 ns (third cut 3.19), 63.2 uA.
- f0 spread, `signoff sim tb/mismatch/mismatch.toml vco_f0 --corner tt --samples 15 -j 1`
  (seeds 1 to 15; 30 samples did not fit in the time): P against N 5.2 % sigma, worst +10.1 %
  (seed 9), mean +0.5 %; f0 of VCO P 24.76 MHz mean, 1.16 MHz sigma. The deck then took the
  edge times with `.meas` lines, whose f0 signoff read as missing (ngspice printed each one a
  second time as "failed"), so the figures were taken from the edge times in each run.log. The
  deck now measures in its control block and prints f0 once: on the third cut, nominal, it
  reads 24.794 and 24.795 MHz against the vco bench's 24.79
  (`signoff sim tb/mismatch/mismatch.toml vco_f0 --corner tt --samples 0 -j 1`).

| Figure | Third cut | Attempt 1 |
| --- | --- | --- |
| f0 of P against N, sigma | 12.4 % (30 samples, vco bench) | 5.2 % (15 samples, f0 deck) |
| f0 of P against N, worst | 26.2 % | 10.1 % |
| f0 of VCO P, sigma | 2.41 MHz | 1.16 MHz |
| Kv of P against N, sigma | 3.8 % (30 samples, vco bench) | not run |
| tt 27 C code | 14 | 14 (f0 moved by 0.5 %, a fifth of a step) |
| ss and ff 27 C codes | 23, 7 | not run |
| V-to-F delay at tt | 3.19 ns | 2.99 ns |

The f0 deck (`tb/mismatch/vco_f0.sp`) holds both VCOs at zero input and times three periods of
PH0 with the loop deck's kind of settings. On the third cut, with a window from 200 to 450 ns,
it read f0 within 0.25 % of the same deck at the vco bench's settings (gear, reltol 1e-5, 10 ps),
on the nominal cell and on two mismatch samples: 25.376 and 22.699 MHz against 25.331 and 22.656
(sample 1), 22.217 and 26.009 against 22.169 and 25.985 (sample 2), and P against N differed by
0.12 % at most. Nominal, it read 24.74 MHz against the vco bench's 24.79.

The attempt has a cost that the f0 deck showed first: at 200 to 450 ns it read 35.8 MHz
nominal. PS now carries about 36 um2 of gate (9 um2 before), and only XMOB's 1.8 uA pulls it
down from VDD after power-down. In a nominal run of the f0 deck to 900 ns, VBV is within 0.3 mV
of its final value at 400 ns, while PS is still 3.7 mV off at 400 ns and within 0.3 mV only at
500 ns. The larger XMOB also adds 24 um2 of gate on VBV, and the third cut's VBV settling was not
run for comparison. In the vco bench the late PS falls in the first levels (from 350 ns), and it
is the likely reason Kv of VCO P and VCO N read 3.7 % apart with no mismatch (0.1 % on the third
cut). The f0 deck's window was moved to start at 500 ns for this reason.

Attempt 1 halves the spread but does not reach 3 %. By the probe runs the largest sources left
are XMPD (about 3.8 % of the weighted 6.8 %), the input pair and the tail pair (about 2.5 %
each), and on the NMOS side XMPC. XMPD and XMPC are gates on PB and the input pair's drain is
PB, so each of them trades against the V-to-F delay: in the run above NB set the delay and
follows PB. Two attempts remain. The next one should first bring PS back under 300 ns (less
gate on PS, or more current in XMOB), then take the tail pair to a longer L with its ratio to
the bias cell's VBV diode (XMV, L = 1) checked at ss_cold and ff_hot.

At ff_hot with the ff 27 C code 7 (`signoff sim signoff/norsigma.toml vco --corner ff_hot
--samples 0 -j 1`, schematic) attempt 1 fails two rows: f0 29.89 MHz (third cut 24.00), reach
11.46 edges (at least 12) and saturated frequency 67.13 MHz (at most 66); third harmonic
-45.34 dB (third cut -45.4), Kv 118.8 MHz/V, delay 3.25 ns (third cut 3.56), 113.8 uA, odd
edge 0.121. The offset current no longer tracks the ring's drift with temperature: XMOD at
L = 8 against XMOS at L = 4 (and XMND at L = 1 against the L = 0.5 ring devices) change their
ratios from 27 C to 125 C, so the 27 C code leaves the ring 25 % fast. ss_cold was not run.

cells/vco.spice was therefore set back to the third cut. Attempt 1 is recorded as failed. The
next attempt must keep each mirror's devices at one L (the diode as series or parallel copies of
the output device's L), bring PS back under 300 ns, and be checked at ff_hot first.

## Attempt 2: a 1:1 offset mirror at one L

Change: XMOD from w = 1.1, l = 1.1 to a copy of XMOS (w = 8, l = 1), so the offset mirror is
1:1 at one L. XMOB from one device (w = 2, l = 4) to two L = 1 devices in series (XMOB1 and
XMOB2, w = 8.86 each), the L of the bias cell's XMV diode, sinking about 10.7 uA. The bit 0
trim units XMD0A and XMD0B from w = 0.82, l = 10 to w = 0.42, l = 5.12 (same W/L), to make room
on VBV for the larger XMOB. XMOS, XMPD, XMPC, XMND, the input pair, the tail pair and the ring
are unchanged. Each VCO draws about 9 uA more at tt (71.8 against 62.8 uA in the vco bench).

### How the sizes were chosen

Candidates were screened with the operating-point probe of the section above, rewritten for
this attempt: bias and two VCOs with the ring stages left out, one PMOS and one NMOS probe of a
ring stage's size on PB and NB with their own mismatch off, the signoff header's model files
with MC_MM_SWITCH = 1 and seeds 1 to 30. The script ran from a scratch folder under build/ and
is not in the repository. On the third cut it reads 14.66 % weighted (14.4 % in the section
above). The same probe without mismatch, at tt, at 1.8 V and 27 C of each process, and at
ss_cold and ff_hot, gave each candidate's nominal frequency against the third cut's, which
showed attempt 1's fault (+19 % at ff_hot and -19 % at ss_cold against the third cut, where the
vco bench read +25 % at ff_hot) before any transient was run.

| Candidate (probe, tt, 30 seeds) | PMOS probe | NMOS probe | Weighted | Worst |
| --- | --- | --- | --- | --- |
| third cut | 14.40 % | 17.01 % | 14.66 % | 38.5 % |
| A: XMOD w = 2.5 and XMOS w = 5 at l = 4, XMOB three L = 1 in series, tail pair two L = 1 in series | 6.03 % | 11.29 % | 6.82 % | 18.4 % |
| A with the V-to-I side at twice the current (pair, tails, trim units, offset mirror and XMPD at twice the width, resistors at twice the width) | 4.05 % | 9.76 % | 4.92 % | 14.1 % |
| attempt 2 (the cell as changed) | 6.95 % | 12.32 % | 7.95 % | 20.0 % |

Taking out one group's draws at a time on a cell between A and attempt 2 (XMOB two in series,
XMOD and XMOS at l = 4, tail unchanged) left XMPD as the largest source (about 5 % of the
weighted 7.4 %), then the tail pair (4.1 %), XMPC with XMND (3.8 %), XMOB (3.1 %), the input
pair (1.7 %) and XMOD with XMOS (1.2 %). With 30 seeds each share is good to about 20 %.

Candidate A failed in three ways, so the tail pair and the long offset mirror were dropped:

- At ff_hot with code 7 (`signoff sim signoff/norsigma.toml vco --corner ff_hot --samples 0
  -j 1`, schematic) it read a third harmonic of -41.53 dB (at most -45), Kv 100.3 MHz/V, reach
  12.91, saturated 56.16 MHz, f0 24.89 MHz and a delay of 3.03 ns. XMOS at W/L 1.25 runs out of
  saturation there: at VIN = VCM - 0.1 V its Vds - Vdsat is -0.15 V in the probe, against
  +0.15 V for the third cut. XMOS at l = 1.5 or 2 with w = 8 keeps 0.07 or 0.00 V and moves the
  drift from 27 C to ss_cold by +3.4 or +8.7 %, so XMOS stays at w = 8, l = 1.
- Its extra gate area on VBV (the series tail pair adds 27 um2 and XMOB 13.6 um2 a VCO) made
  the bias start-up at ss_cold 343 ns, against 300 at most
  (`signoff sim signoff/norsigma.toml startup --corner ss_cold --samples 0 -j 1`, schematic
  VCOs with the drawn frontend). The third cut reads 287.9 ns in the same run.
- The series tail pair alone moved the 27 C frequency by -2.2 % at tt and -4.3 % at ff, and the
  drift from 27 C to ss_cold and ff_hot by +4.1 and -2.9 %, so its ratio to XMV does not hold
  over corners even at the same L per device.

A single XMOB device at L = 1 kept the process spread but drifted by +3.9 % to ss_cold and
-4.1 % to ff_hot; two in series drift by -0.8 and -1.3 %.

### Runs

Each run is on the schematic with the drawn frontend where the bench uses it.

| Figure | Third cut | Attempt 2 | Aim |
| --- | --- | --- | --- |
| f0 of P against N, sigma (30 samples, f0 deck) | 12.4 % (vco bench) | 9.39 % | 3 % at most, missed |
| f0 of P against N, worst and mean | 26.2 %, +1.17 % | -18.7 % (sample 25), -3.96 % | |
| f0 of VCO P, mean and sigma | 24.6, 2.41 MHz | 24.15, 1.49 MHz | |
| tt: f0, Kv, third harmonic, reach, saturated | 24.79 MHz, 131.7 MHz/V, -52.26 dB, 15.0, 62.40 MHz | 24.93 MHz, 131.7 MHz/V, -52.26 dB, 15.0, 62.48 MHz | met |
| ss_cold: f0, Kv, third harmonic, reach, saturated | not listed, 118 MHz/V, -80.9 dB, 14.2, 53.3 MHz | 22.35 MHz, 118.0 MHz/V, -82.14 dB, 14.23, 53.66 MHz | met |
| ff_hot: f0, Kv, third harmonic, reach, saturated | 24.00 MHz, 110 MHz/V, -45.5 dB, 14.9, 58.4 MHz | 23.65 MHz, 109.4 MHz/V, -45.01 dB, 14.68, 57.40 MHz | met, third harmonic by 0.01 dB |
| ff_hot with code 6 (third cut only) | 23.33 MHz, 109.3 MHz/V, -44.80 dB, 14.59, 57.07 MHz | | |
| V-to-F delay, tt / ss_cold / ff_hot | 2.71 / 2.35 / 2.91 ns | 2.83 / 2.39 / 3.55 ns | no longer, missed |
| 27 C codes tt / ss / ff | 14 / 23 / 7 | 14 / 24 / 6 (search and trim bench) | moved at ss and ff |
| bias start-up at ss_cold | 287.9 ns | 287.1 ns | 300 ns at most, met |
| PS and VBV from their final values at 300 ns, tt | 1.94 and -1.07 mV | 1.56 and -1.05 mV | |

The commands: `signoff sim tb/mismatch/mismatch.toml vco_f0 --corner tt --samples 30 -j 2`
for the spread, read with `python3 scripts/mismatch.py` (sample sigma) from the run's values;
`signoff sim signoff/norsigma.toml vco --corner C --samples 0 -j 1` at tt, ss_cold and ff_hot,
with the codes 14, 24 and 6 in tb/vco.py of the working copy; the third cut's tt figures from
the same command on a clean copy of the tree, its ss_cold and ff_hot figures from the README
(CI run of 4a86e87). The startup bench as above, with XMOB at w = 8.9 (0.5 % less offset
current than the final cell). The PS and VBV figures come from a copy of the f0 deck run to
900 ns, nominal, at w = 8.9 likewise.

The codes come from the search that `python3 scripts/vco_drift.py --process ff ss tt --temps 27
--vdds 1.8` runs (bias and vco alone, 4 fF on each phase): 25.035 MHz at code 14 (tt), 25.161
at 24 and 24.643 at 23 (ss), 24.706 at 6 and 25.608 at 7 (ff). The offset mirror at one L
widens the process spread at 27 C by about 4 %, so ss and ff each move by one code. The ideal
codes (13.94, 23.69 and 6.33) sit within 0.2 of a half step at ss and ff, so the production
count may land on either side there.

The trim bench at ss_cold (`signoff sim signoff/norsigma.toml trim --corner ss_cold --samples 0
-j 1`, schematic) agrees: count 402 at code 16, code 24, 25.184 MHz clamped, f0_error_pct 0.21
and code_from_table 0 against the table of the working copy. At tt the same bench gives count
502 at code 16, code 14, 25.047 MHz clamped, f0_error_pct 0.83 and code_from_table 0. At ff_hot
its production count is 626 at code 16, which gives code 6 (24.717 MHz clamped). That run was
stopped during its released run at the session's end, so it gave no f0_error_pct.

The spread from the transient is 1.18 times the probe's weighted figure, while on the third cut
it was 0.85 times. The probe leaves out the ring stages' own draws, and with 30 samples a sigma
is good to about 13 %. The mean of -3.96 % belongs to this set of seeds: the probe reads -2.3 %
over the same seeds (+2.5 % on the third cut).

The V-to-F delay reads longer at every corner, and doc/attempts/vco_pole.md splits it by node.
Most of the ff_hot difference, and the third harmonic's lost margin there, come from the ff code
moving from 7 to 6. The third cut itself at ff_hot with code 6 (tb/vco.py's table edited in a
scratch copy, same command) reads a delay of 3.29 ns and a third harmonic of -44.80 dB, which
misses the row. So the ff_hot third harmonic depends on where the 27 C code falls within its
half step, by about 0.7 dB a code, and the third cut's 0.5 dB margin covers less than one code.

PS now settles with VBV. At 300 ns it is 1.56 mV from its final value while VBV is 1.05 mV
off, and both are within 0.05 mV at 400 ns. The third cut reads 1.94 and 1.07 mV at 300 ns, so
PS no longer lags the bias as it did in attempt 1.

With no mismatch, Kv of VCO P and VCO N read 132.4 and 131.0 MHz/V at tt (third cut 131.9 and
131.4) and 120.3 and 115.7 MHz/V at ss_cold.

### Where this leaves the spread

Attempt 2 is recorded as failed: the spread reads 9.4 % against 3 %, the delay is longer at
every corner, and the ff_hot third harmonic keeps no margin. The cell in the working copy is not
proposed for the tree.

The remaining spread is set by devices whose area trades against something the blocks around
them hold. XMPD, XMPC and XMND carry the ring's own current at the ring devices' L, so a larger
area loads PB or NB, whose settling sets the V-to-F delay. The tail pair and XMOB load VBV,
whose settling sets the bias start-up at ss_cold, 12 ns inside its limit. XMOS must stay near
W/L 8 for its headroom at ff_hot. Two levers are left for attempt 3, each with a cost the plan
does not yet carry:

- Run the V-to-I side at twice the current. The probe gives 4.9 % against 6.8 % for the same
  cell at the present current, for about 53 uA more a VCO (the plan's budget is 60 uA), and it
  doubles the trim units' gate area on VBV.
- Move gate area off VBV. The trim banks of bits 1 to 4 are 123 um2 a VCO at l = 5. Banks at
  minimum width and a shorter L would free most of it for a longer tail pair and XMOB, at the
  cost of the units' matching and of their ratio to XMV over corners, which then needs its own
  check.

Neither reaches 3 % by the probe figures above. With the ring stages' own draws added and
the transient at 0.85 to 1.18 times the probe, the lowest estimate is 4 to 6 %.
