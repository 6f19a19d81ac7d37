# Transistor spectrum against the model

The whole transistor loop and the model were run on the same 1,024-clock record at tt, code 16,
with a -3 dBFS tone at 292.97 kHz (doc/spectrum.md, `make spectrum`). The model reads 76.0 dB in
band and the transistor loop 65.4 dB. The gap is more than the 3 dB within which the model's SNDR
may stand for the circuit, so the datasheet quotes the model's figure only beside this record,
and the gap is listed in signoff/pending (spectrum_gap). This note gives what was run to explain
it and what is still open.

## Where the gap sits

Both spectra carry the tone in bins 2 to 4 at the same level. The gap is mostly the third
harmonic in bin 9 (879 kHz), at -53.9 dB in the transistor record against -63.5 dB in the
model (power a bin, Hann window, tone at +12.2 dB). The second harmonic (bin 6) reads -66.9 dB
against -82.9 dB, and the power above bin 100 (the shaped quantization noise) is 1.6 times the
model's. The same comparison on the second-cut Gm, made before the degeneration change with
the same commands, gave 62.8 dB against 69.2 dB, with the third harmonic at -50.6 against
-57.1 dB.

## What was run

1. **The VCO's bend in the loop.** A 4.6 us run of the loop deck with the same tone and VP, VN,
   OP, ON and VCM saved (the deck with two more saved vectors, `signoff sim
   tb/spectrum/spectrum.toml loop --corner tt --at vin=0 --at tone=0.70795 --at
   ftone=292968.75 --at tstop=4.6u`) gave 351 clocks after READY. The count of each ring in
   each clock was regressed on a cubic of the differential VCO drive after the measured V-to-F
   delay, against the count that the vco bench's curve predicts from the same VP and VN. The
   rings' cubic term in the loop reads about 1.9 times the bench's (2.2 times for VCO P, 1.6
   for VCO N). The VP and VN common mode moved by 8 mV peak to peak, which through the curve's
   second-order term gives a third harmonic near -71 dB before the loop's suppression, too
   small to matter.
2. **The loop deck's tolerance on a ring.** The vco deck run once with the loop deck's
   settings (trap, reltol 1.5e-3, 1 ns step) in place of its own (gear, reltol 1e-5, 10 ps)
   read a third harmonic of -22.2 dB and f0 23.45 MHz, against -52.9 dB and 26.06 MHz. In the
   loop the many other edges keep the step far below 1 ns, so the loop deck does much better
   than this, but its ring frequency still depends on the step control. The loop deck was
   checked against a gear reference on f0 and the mean code only (doc/loop_timing.md), never
   on the ring's bend.
3. **The model with a larger VCO bend.** Scaling the cubic term of both VCO curves in the
   model, on the same record: at 2 times the model gives -51.1 dB in bin 9 (63.3 dB SNDR) on
   the second-cut Gm, where the transistor record read -50.6 dB (62.8 dB), and -57.3 dB
   (69.6 dB) on the present Gm, where the transistor record reads -53.9 dB (65.4 dB). A VCO
   bend of about twice the bench's explains the second-cut record and all but about 3.4 dB of
   the present one. The Gm's own cubic term does not: ten times the measured gm3 leaves bin 9
   within 0.3 dB.

4. **The same run at tighter settings.** The 4.6 us run of item 1 again, with the loop deck at
   gear, reltol 1e-4 and a 50 ps step (the reference of doc/loop_timing.md, about three times
   the cost), on the same design. Summed over the 351 clocks, the counts of each ring strayed
   from those that the bench curve predicts by 3.4 to 3.7 edges peak to peak, against 6.3 to
   6.8 edges at the loop deck's own settings; a ring that followed the curve exactly would stay
   within about 2 (one edge of quantization at each end). The cubic terms of the regression
   read 1.8 times the bench's for VCO P and 1.1 times for VCO N, but over 351 clocks the count
   quantization leaves each of them uncertain by about 8 edges a clock per V^3, as large as the
   terms themselves, so they do not separate the two cases.

5. **The straying, measured again, and the spectrum settings.** scripts/ring_stray.py now makes
   the straying figure of item 4 from a loop table and a vco bench table, with tests. The
   4.6 us slice was started at the loop deck's settings, at trap with reltol 5e-4 and at gear
   with reltol 1e-3, and the reference (gear, reltol 1e-4, 50 ps) too, but none of them ended
   (doc/loop_timing.md, settings on the ring's bend). Trap with reltol 5e-4 was taken for the
   spectrum before any slice could end. The choice rests on a reading of ngspice's step
   control, not on a run: the loop deck's reltol lets each Newton step stop 1.35 mV from the
   solution at VP and VN, while the charge on a ring node (about 5 fF at 1.8 V) lies below the
   default chgtol, so the truncation limit on a ring edge hardly follows reltol and the Newton
   tolerance does.
6. **The ff_hot spectrum.** `make spectrum` takes CORNER and CODE. The ff_hot record at code 7
   was started at 05:20 in a clean checkout of the landed commit (with the files of this
   change) as `signoff sim tb/spectrum/spectrum.toml loop -D code=7 --corner ff_hot --at vin=0
   --at trim=7 --at tone=0.70795 --at ftone=292968.75 --at tstop=11.4u --at looptol=5e-4
   --samples 0 -j 1 --out build/spectrum/ff_hot_7`. At that day's speed it would have needed
   well over four hours, so it was stopped after 2 h 10 min, before the end of the session
   would have stopped it, to free a core for the CI run. It was started again with `make
   spectrum CORNER=ff_hot CODE=7` (the same loop run, with the params bench beside it) at 12:22
   on the day of the CI run of commit 49f2c11, on one core beside that CI run, and had used
   more than three hours of CPU without ending when the work session stopped it. A third
   start, `make spectrum CORNER=ff_hot CODE=7` in a clean clone of commit 5be0b7a at 18:05 on
   the day of the CI run of commit 3991675, ran to its end in 15,155 s of CPU: 64.4 dB in band
   on the transistors (64.1 dB with the .noise estimate) against 69.8 dB for the model on the
   same record, a gap of 5.5 dB, mostly the third harmonic (doc/spectrum.md).

## Open

The loop deck's tolerance accounts for part of the ring's extra bend: at the tighter settings
the rings follow the bench curve about twice as closely. A whole 1,024-clock spectrum at those
settings (about four and a half hours on one core) would settle how much of the 10.6 dB remains,
and it was not run. The rest may be the circuit's own. The quantizers on the phases are not it:
the vco deck with the quantizer cells clocked at 100 MHz reads the same third harmonic within
0.2 dB at tt and ff_hot (doc/vco_loop.md). On the
present Gm about 3.4 dB is left even with twice the bench's bend, a share that the loop's gain
does not suppress as it suppresses the VCO's; candidates are the RDAC drivers' unequal rise and
fall (a data-dependent charge on every transition) and the summing node's gate capacitance,
which neither the model nor any block bench carries.
