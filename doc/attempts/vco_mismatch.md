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
