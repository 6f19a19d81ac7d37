# Loop model

The model in model/ is a time-domain simulation of the whole modulator, used for the records
that are too long for a transistor run: the SNDR from 65536-point spectra and the worst SQNR
over 100 seeds of resistor-DAC mismatch. It follows the circuit node by node, and every
parameter comes from a block run at the corner being judged (tb/model_bench.py, bench `model`).

## What it solves

Each side has the Gm-C output OP, the VCO input VP, the follower output FP, the VCO input as
the ring sees it after its V-to-F delay, and the ring phase in edges. The input tone is carried
as a rotating pair of states, so with the DAC levels held the whole system is linear and is
advanced exactly with a matrix exponential (scipy.linalg.expm) over each quarter of a half
clock. The Gm's cubic term and the VCO curve's departure from f0 + Kv u are held over each of
these 1.25 ns sub-steps at their mid-step values. Halving the sub-step moved the SNDR by 0.07 dB
at the 331 kHz tone (tests/test_model.py repeats the check on a short record).

- The summing nodes are algebraic: Rin, the 15 unit resistors with their drivers (each unit
  drawn with its own mismatch) and the input.
- The Gm-C gives gm vd + gm3 vd^3 into OP and the negative into ON, with Ro and CL at each
  output. OP and VP are coupled through CC, RB, CF and C2 by a capacitance matrix.
- The follower is one pole. A CDAC bit that rises moves its unit's charge into VP at once.
- Each ring samples its phase on the rising clock edge. The stages that toggled since the last
  edge are the DP bits, so the units used rotate around the ring, and the bits reach the RDAC
  and CDAC on the falling edge.
- The ring's edges come in pairs, because its rising and falling stages are starved by
  different currents. The phase is counted in edges of even spacing, and the odd edge of each
  pair falls at the fraction of the pair that the vco bench measures (vco_odd_fraction), so the
  phase quantizer is as uneven as the ring's.
- Each mismatch seed draws its own RDAC units and, from a second stream of the same seed, a
  relative offset of each VCO's f0 and Kv (the whole curve scales about f0) from the spread that
  `make mismatch` measures.
- Clock jitter moves the sampling instant and each DAC update. Thermal noise enters at the
  input as band-limited white noise of the .noise density, and each ring gets a phase random
  walk from its phase-noise estimate.

## Parameters from the block runs

| Parameter | Block run (tb/model_bench.py) |
| --- | --- |
| trim code | the 27 C code of the corner's process from the table in tb/vco.py (14, 23, 7), which the trim bench holds to the production count at code 16, 1.8 V and 27 C through scripts/production_trim.py (row trim_code_table) |
| gm, gm3 | DC sweep of vd over +/-150 mV on the extracted frontend with OP and ON held at VCM, fitted over +/-100 mV |
| Ro, CL, RB, CC | AC run with OP and ON driven: VP/OP gives the pi network's zero and pole, the admittance at OP gives Ro, CL and RB |
| follower pole, CF | AC run with vd driven and OP held: the direct path's gain and pole |
| total at VP | AC run of the pi network with both VCO inputs and CDACs on VP and VN |
| Cu | charge into a held output when one CDAC bit rises |
| Rin, Ru, unit spread | operating point of 100 RDAC units and one input resistor with the kit's mismatch switched on |
| thermal noise | tb/noise.sp (.noise, 1 kHz to 1 MHz, flicker included), taken as a flat density |
| VCO curves, V-to-F delay, edge spacing | tb/vco.sp at the trim code with VCO P alone: its frequency at every drive level where it runs, VCO N's curve as VCO P's at the opposite drive, the step delay, and the odd edge's place within an edge pair at zero input, with gate loads on the phases (see below) |
| VCO f0 and Kv spread | 12.4 % and 3.8 % sigma of VCO P against VCO N over 30 mismatch samples at tt (`make mismatch`, doc/mismatch.md), typed into tb/model_bench.py; each VCO draws its own offset at that sigma over the square root of 2 |
| phase noise | an estimate from the ring's power by the ring-oscillator expression of Hajimiri, Limotyrakis and Lee (Jitter and phase noise in ring oscillators, section on design trade-offs) |
| clock jitter | 1 ps rms, an assumption for the clock source |

The VCO curves come from the bare ring with the gate loads of one flip-flop input on each
phase, not from the ring as the loop drives it. The vco deck with the quantizer cells on the
phases, clocked at 100 MHz (`make vco-loop`, doc/vco_loop.md), gives the same f0, Kv, reach,
saturated frequency and odd edge within 0.1 % and the same third harmonic within 0.2 dB at tt
and ff_hot, at six times the cost, so the model bench runs the bare deck. Its delay is the least
certain parameter: it moves by up to 20 % with the simulator settings (doc/vco_bench.md).

The block runs have no mismatch, so VCO N is VCO P with its input on the other side of VCM, and
the bench runs VCO P alone over both signs of the drive, at 42 to 46 % of the pair's CPU. VCO P
alone reads the bend 0.7 dB stronger than the pair at tt and within the settings' scatter at
ff_hot (doc/vco_bench.md, VCO P alone), so the model's curve is at least as bent as the
pair's. The two VCOs of the model still differ: each mismatch seed draws its own f0 and Kv
offsets. With both rings simulated, their curves had differed by up to 82 kHz at +/-30 mV at
ss_cold (and 12 kHz at tt, 5 kHz at ff_hot) though the cells are equal: the +/-30 mV levels come
first after start-up, where the ss_cold ring is still settling. The model read that difference as
a mismatch of curve shape, and without it the worst of the 100 mismatch seeds moves from 70.1 to
73.9 dB at ss_cold, from 63.7 to 64.9 dB at ff_hot and from 68.2 to 68.3 dB at tt (CI runs of
49f2c11 and 3991675). The model draws no curve-shape mismatch of its own.

The frontend is simulated as its extracted netlist. Its OP and ON nodes are labelled in the
layout, so the bench adds them to the subcircuit's pins in a copy of the netlist. The VCO inputs
are left off the deck that runs the DC sweep, because a ring has no stable operating point and
ngspice then spends about a minute on a transient one for every point.

## One run of every lane

All figures come from one run of 243 lanes: the two tones of the SNDR row, the 100 seeds of the
SQNR row (RDAC mismatch only, noise off), the same 100 seeds with RDAC and VCO mismatch and every
noise source on, and the -3 dBFS tone with Gm scaled from 1 to 3 in steps of 0.05. A lane can be
kept quiet in a noisy run, and the quiet lanes give exactly what a quiet run of their own gives
(tests/test_model.py). The time goes into the clock loop, not the lanes, so the batch costs
437 s of CPU on the nominal parameters against 388 s for the two tone and 100 seed lanes alone
(`python3 -m model tests/cases/model_params_nominal.json`, on a loaded host).

The clock loop draws its random numbers 256 clocks at a time in the order that clock-by-clock
draws take them, looks the sampled bits and their DAC levels up in a table of the 450 patterns
that a last position and a count can give, and works on views of the state in place of copies.
On the parameters of the CI run of 4a86e87 at the three corners it prints every figure exactly
as before, in 150 to 200 s of CPU a corner against 265 to 330 s (`/usr/bin/time python3 -m
model FILE`, one core, four to eight jobs beside it; the ratio moved between 1.4 and 2.2 with the
load). The cube of the Gm's input stays `vd ** 3`, because `vd * vd * vd` rounds differently
and changes codes.

## The two tones

The third harmonic of a tone just below 333 kHz falls just below 1 MHz, where the loop
suppresses the VCO's curvature least, so the SNDR row takes the lower of two runs: bin 217 of
65536 (331.1 kHz) and bin 33 (50.4 kHz). The worst SQNR over the 100 mismatch seeds uses bin 217
with noise and jitter off.

## Gm raised for the third harmonic

The first model runs on the second-cut Gm (3.8 kOhm between the pair's sources) read 68.7,
55.7 and 59.9 dB at tt, ss_cold and ff_hot. The ss_cold figure came from the model bench
passing the stopped-ring levels of the VCO sweep (0 Hz at -0.25 V), which bent the fifth-order
fit of the whole curve (doc/failures.md). Without them the short runs (8192 points) gave 67.1,
72.5 and 62.8 dB, and with linear VCO curves 72.5, 73.1 and 71.9 dB, so the VCOs' curvature at
the band edge set the ff_hot figure and the Gm's own cubic term did not matter. More Gm raises
the loop gain ahead of the VCOs. Scaling gm in the model gave at ff_hot 65.8 dB at 1.5 times and
67.9 dB at 2 times, with the counts inside 2 to 12 and no sign of instability up to 3 times with
the measured V-to-F delay (3.2 to 3.6 ns).

The degeneration resistor went from 10.5 um to 3 um (1.35 kOhm). From the block runs at each
corner, with the 27 C codes 14, 23 and 7 given directly (before the production script was in
place), `signoff sim signoff/norsigma.toml model --corner C --samples 0 -j 1` gave:

| Corner | gm (uS a side) | A0 | SNDR 331 kHz (dB) | SNDR 50 kHz (dB) | worst SQNR (dB) |
| --- | --- | --- | --- | --- | --- |
| tt | 333 (172 before) | 412 | 71.4 | 75.8 | 72.6 |
| ss_cold | 270 | 353 | 75.3 | 74.7 | 78.9 |
| ff_hot | 393 | 376 | 67.6 | 75.6 | 68.2 |

The input-referred noise fell too (44 against 73 nV/rtHz at tt), because less of it comes from
the resistor. On transistors the overload row at ss_cold moved from 2.50 to 1.09 % FS and the
loop at ff_hot and +0.5 FS read 0.78 % FS with counts 6 to 12 (`signoff sim
signoff/norsigma.toml overload --corner ss_cold` and `loop --corner ff_hot --at vin=0.5`). The
figures of record are those of the CI run in the README.

## Gain margin

The loop keeps its counts inside 1 to 14 only up to some loop gain. The model bench prints
gm_margin, the largest scale of Gm (with its cubic term) at which the SNDR run's tone keeps
every count of either VCO within 1 to 14 over 65536 clocks, every smaller scale on the grid
doing so too. The nominal parameters give 1.6.

## What sets the SNDR

`python3 scripts/sndr_terms.py PARAMS --seed N` runs the high tone under one mismatch seed with
each term switched off in turn, on 16,384-point spectra. On the ff_hot parameters of the model
bench in the CI run of commit 4a86e87 (its model_params.json) and the seed that gave the worst
of the 100 (48):

| ff_hot, code 7, seed 48 (dB) | all on | VCO mismatch off | noise off | both off |
| --- | --- | --- | --- | --- |
| as measured | 64.18 | 67.81 | 64.28 | 67.99 |
| straight VCO curves | 75.18 | 75.87 | 84.72 | 82.76 |
| Gm cubic term off | 64.26 | 68.15 | 64.31 | 68.53 |
| even ring edges | 64.23 | 68.32 | 64.27 | 68.77 |

The rings' bend sets the figure, and the VCO offset of the seed costs another 3.6 dB on it,
because one trim word leaves the two rings at different points of their curves, so each sees a
second harmonic of the swing. The Gm's cubic term, the noise and the uneven edges move it by
under 0.5 dB. The same run at tt (seed 48) read 69.07 dB all on, 72.24 dB with the VCO mismatch
off and 75.17 dB with straight curves.

On the ff_hot parameters of the CI run of commit 49f2c11 (vco deck at reltol 3e-5 and 20 ps,
delay 2.94 ns) the same seed reads 64.34 dB all on, 67.82 dB with the VCO mismatch off and
74.99 dB with straight curves, and no other term moves it by more than 0.5 dB.

On the ff_hot parameters of the CI run of commit 3991675 (VCO P alone, delay 2.96 ns; `python3
scripts/sndr_terms.py model_params.json --seed 48`), the same seed reads 65.44 dB all on, 67.93 dB
with the VCO mismatch off, 75.20 dB with straight curves, 65.53 dB with the noise off and 65.49
and 65.44 dB with the Gm's cubic term off and even ring edges. The seed costs 2.5 dB through the
VCO offset, against 3.5 dB on the pair's curves, whose small numerical difference between P and
N had added a mismatch of curve shape (Parameters from the block runs, above).

## Limits of the model

The CDAC units have no mismatch, both VCOs share one V-to-F delay and one edge spacing, the
phase noise is held at its f0 value, and the thermal noise is white over the band (its flicker
share is folded into the density). The model starts from rest with eight units high on each side and drops 1,024 clocks
before every spectrum.
