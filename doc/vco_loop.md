# The VCO as the loop sees it

In the loop each ring phase drives a sampling flip-flop of the quantizer (qdff), clocked at
100 MHz, and the count of a clock is the number of ring edges between two samples. The vco bench
(`tb/vco.sp`) loads each phase with the gates of one flip-flop input only. This page records
where the ring's edges fall within a period and what the real flip-flops change.

## Edge spacing

The ring starves its PMOS side three times harder than its NMOS side, so a ring node rises
slowly and falls quickly. Going round the ring in the order the count advances, the edges
therefore alternate between a long and a short interval. We call the pair of intervals an edge
pair (two edges of the 30 in a period) and give the odd edge's place in it as a fraction:

- the even edge is a phase output (PH) falling, because its ring node has just risen on the
  starved PMOS current at the end of the long interval;
- the odd edge is the next stage's PH rising (its ring node falling on the NMOS side), which
  comes `odd_edge_fraction` of the pair after the even edge.

In `model.loop.last_edge` edge 2k sits at theta = 2k and edge 2k + 1 at 2k + 2f. The model
should therefore take `vco_odd_fraction` equal to the bench's `odd_edge_fraction` as printed,
with each even edge a falling PH. The other reading (a rising PH as the even edge) would put the
odd edge at 1 - f.

The vco bench prints the figure from PH0 and PH1 of VCO P over the last zero-input level, after
the 40 ns settling skip. PH0 falling to the next PH1 rising is the short interval, and PH0
rising to the next PH1 falling the long one. The pair must add up to two edges of the period
measured from the five saved phases within 50 %, or the measure fails. Phases in the wrong
order or two stages apart are off by a factor of two or more, so they cannot give a figure. The
limit is loose because the agree bench runs the same deck at 100 ps steps.
`tests/test_vco_post.py` checks known spacings (0.29, 0.5, 0.7), inverted phases (which read
1 - f), swapped phases, a phase two stages on, and a missing or flat phase.

| Cell | Corner | Code | odd_edge_fraction | Run |
| --- | --- | --- | --- | --- |
| mismatch attempt 1 | tt | 14 | 0.291 | `signoff sim signoff/norsigma.toml vco --corner tt --samples 0 -j 1`, schematic |
| mismatch attempt 1 | ff_hot | 7 | 0.121 | `signoff sim signoff/norsigma.toml vco --corner ff_hot --samples 0 -j 1`, schematic |

The design review read 0.29, 0.32 and 0.18 at tt, ss_cold and ff_hot on the third cut. The
mismatch attempt does not touch the ring stages, and its tt figure agrees. Its ff_hot figure
(0.12) is lower, because that cell runs 25 % fast at ff_hot and starves the two sides
differently there. The third cut's own figures are printed by the vco and model benches at
every corner (README).

## The quantizers on the phases

`python3 tb/vco.py --quantizers` runs the vco deck with the gate loads on the phases swapped for
the quantizer cell itself on each ring (`cells/quantizer.spice`, with its clock gate, drivers,
sampling and retiming flip-flops, XORs and latches), clocked at 100 MHz by a pulse with 100 ps
edges through 50 Ohm and 80 fF, as the ctrl cell's buffer drives the core's clock net. The D
outputs are left open, because the DACs they drive do not load the rings. Everything else is the
vco deck, at its own settings (gear, reltol 3e-5, 20 ps). `make vco-loop` runs it at the three
corners through `tb/vco_loop/vco_loop.toml`. The quantizers bring about 980 devices, so a run
costs about six times the bare deck (2,590 to 2,700 s of CPU here, beside six other jobs) and it
stays outside CI.

The runs were `signoff sim tb/vco_loop/vco_loop.toml vco --corner C --samples 0 -j 1` on the
third-cut cells, schematic, at the 27 C codes 14, 23 and 7. The bare ring is the vco bench at
the same settings (`signoff sim signoff/norsigma.toml vco --corner C --samples 0 -j 1`, the runs
behind the last row of the settings table in doc/vco_bench.md).

| Figure | tt, bare | tt, quantizers | ss_cold, bare | ss_cold, quantizers | ff_hot, bare | ff_hot, quantizers |
| --- | --- | --- | --- | --- | --- | --- |
| f0 of VCO P (MHz) | 24.788 | 24.793 | 22.209 | 22.206 | 24.002 | 24.004 |
| Kv (MHz/V) | 131.68 | 131.76 | 117.51 | 117.60 | 110.25 | 110.29 |
| third harmonic (dB) | -52.09 | -51.93 | -83.67 | -77.64 | -45.58 | -45.62 |
| reach (edges) | 15.0 | 15.0 | 14.19 | 14.19 | 14.88 | 14.88 |
| saturated frequency (MHz) | 62.38 | 62.43 | 53.33 | 53.39 | 58.38 | 58.41 |
| odd_edge_fraction | 0.2880 | 0.2881 | 0.3171 | 0.3167 | 0.1804 | 0.1815 |
| V-to-F delay (ns) | 2.60 | 3.31 | 2.84 | 2.83 | 2.94 | 3.43 |

The quantizers move f0, Kv, the reach and the saturated frequency by 0.1 % at most, the odd edge
by 0.001, and the third harmonic by 0.2 dB at tt and ff_hot. At ss_cold the bend is so small
that the odd fit reads it to a few dB only (doc/vco_bench.md). The delay differs by up to 0.7 ns,
within the scatter that the same figure shows between simulator settings on the bare deck
(2.46 to 3.82 ns at ff_hot), so these runs do not resolve it.

An earlier run of a hand-made deck with the sampling flip-flops alone, at loose settings, on the
mismatch attempt 1 cell (not in the repository), agreed with these figures on f0, Kv and the odd
edge, and read the slowest ring running at 3 MHz where the bare ring stops (-170 mV). On the
third cut at the present settings both the bare and the quantized ring stop at that level.

## Which run feeds the model

The quantized run is the one that represents the loop, and it agrees with the bare ring within
0.1 % on the curve and 0.2 dB on the bend at tt and ff_hot. The model therefore keeps taking its
curves, its odd edge and its delay from the bare vco deck, which costs a sixth as much and runs
in every model bench.

## The ring driven by the loop

Do the rings follow their static curve under the waveforms that the loop puts on VP and VN, or
do they stray from it as the loop deck's rings do? The drive is the 4.6 us tone slice at tt
(code 16, vin 0, a -3 dBFS tone at 292.97 kHz) that ran to its end at the loop deck's settings
(build/bend/slice/baseline, doc/loop_timing.md, settings on the ring's bend). `python3
scripts/driven_ring.py deck build/bend/slice/baseline/loop.dat build/bend/vco_run/vco.sp
build/bend/driven/driven.sp` takes the vco deck as the vco bench wrote it at tt and code 16 (both
rings, gate loads on the phases, its header and cells), drops its own drive (the sweep source,
the two followers and the 4 kOhm resistors) and drives each ring's input with VCM plus the
slice's VP - VCM or VN - VCM through an ideal follower, as PWL sources on a 0.1 ns grid; it saves
all fifteen phases of both rings and runs as long as the slice. Its `.option` line was then set
by hand to the vco deck's present settings (gear, reltol 3e-5; the written deck had 1e-5), with
the 20 ps cap that the script sets, and it ran with `ngspice -b driven.sp` and the signoff
start-up file in build/bend/driven, one thread, 31 minutes of wall time alone on a core.

`python3 scripts/driven_ring.py measure build/bend/slice/baseline/loop.dat
build/bend/driven/driven.dat build/bend/vco_run/vco.dat` counts each driven ring's edges in the
slice's clock windows after READY (the windows that the loop's quantizer reads, two clocks
before each read) and prints the peak to peak of the cumulative difference, after its mean is
taken out, against two things: the count that the vco bench's static curve predicts through the
V-to-F delay (2.54 ns), as scripts/ring_stray.py does for the loop's own counts, and the loop's
own counts (DP and DN).

A second driven run takes the loop deck's own settings: the same deck with its `.option` line set
to `klu bypass=1 reltol=1.5e-3 trtol=1` (trap, and the truncation tolerance that XSPICE forces in
the loop deck) and its `.tran` line to `1n 4.5999e-06` as in the loop deck, in
build/bend/driven_loose, 13 minutes of wall time alone on a core.

| Over 352 clocks after READY (edges) | VCO P | VCO N |
| --- | --- | --- |
| driven ring, vco deck settings (gear, reltol 3e-5, 20 ps), against its static curve | 1.64 | 1.69 |
| driven ring, loop deck settings (trap, reltol 1.5e-3, trtol 1, 1 ns), against its static curve | 2.46 | 2.00 |
| loop deck's count against the static curve (scripts/ring_stray.py) | 4.05 | 4.66 |
| loop deck's count against the driven ring at the vco deck's settings | 4.21 | 5.15 |
| loop deck's count against the driven ring at the loop deck's settings | 5.34 | 5.06 |

Driven by the very waveforms of the loop, the rings follow their static curve within 1.6 to 1.7
edges at the vco deck's settings, the size of the count's own quantization (a ring on its curve
reads under 2 in the script's tests), and within 2.0 to 2.5 edges at the loop deck's settings. In
the loop deck the same rings, fed the same VP and VN, stray 4 to 5 edges from it. So the loop
deck's settings alone, on the bare ring, give about half the straying that the loop shows. The
rest comes from what the loop adds to the ring: the quantizer cells clocked on the phases (whose
static effect on the curve is under 0.1 %, above, but whose kick at every clock edge a static
curve cannot show), the impedance of VP and VN (ideal in the driven run), the bias and supply
shared with the rest of the core, or the settings acting on the whole circuit. Which of these
it is, and so whether the straying is the circuit's or the simulator's, is not yet known. The
next runs are the driven deck with the quantizer cells on the phases (`--quantizers` does this
for the vco bench, at about six times the cost) and the same slice at tight settings through
scripts/ring_stray.py.
