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

## Sampling flip-flops on every phase

The loaded deck is the vco bench deck with each phase driving a real qdff (the S flip-flop of
`cells/quantizer.spice`), whose output carries the gate load of the P flip-flop's input. The
clock comes from a 100 MHz source with 100 ps edges through 300 Ohm and three inverters sized as
the quantizer's clock path (the enable NAND is left out). A parameter `clk_amp` scales the
source, so 0 holds every flip-flop with CK low (not run yet). The deck, its generator and its
runner were written in a scratch folder and are not in the repository yet, so the figures below
cannot be rerun from it. They are kept as a record of what the runs showed, and the deck will
come into tb/ as a parameter of tb/vco.sp before any row or model parameter rests on it.

At the vco bench's own settings (gear, reltol 1e-5, 10 ps) the loaded run passed signoff's
30-minute limit for a command bench at tt and gave no figure (the bare deck takes about 24
minutes on the same machine). Both decks were then run with only their `.option` and `.tran`
lines changed to the agree bench's settings (gear, default reltol, 100 ps step, `LOOSE` in
`tb/vco.py`), through plain `ngspice -b` on the decks that signoff had expanded, and measured
with `tb/vco_post.py`. The bare deck took 2.4 minutes and the loaded one 8.8.

| Figure | Gate loads, tight | Gate loads, loose | Flip-flops at 100 MHz, loose | Limit |
| --- | --- | --- | --- | --- |
| f0 (MHz), P and N | 24.94 / 24.89 | 24.97 / 24.92 | 24.91 / 24.92 | |
| Kv from +/-60 mV (MHz/V), P and N | 140.9 / 140.9 | 140.4 / 140.1 | 140.3 / 140.5 | 100 to 200 |
| Kv from +/-120 mV (MHz/V), P and N | 137.5 / 137.5 | 136.6 / 137.2 | 136.9 / 136.8 | |
| f_P at -170 mV (MHz) | 0 | 0 | 3.08 | |
| reach (edges) | 15.0 | 15.0 | 14.34 | at least 12 |
| saturated frequency (MHz) | 65.06 | 64.32 | 64.57 | at most 66 |
| third harmonic (dB) | -50.41 | -50.27 | -55.71 | at most -45 |
| V-to-F delay (ns) | 2.99 | 3.30 | 2.98 | |
| odd_edge_fraction | 0.291 | 0.289 | 0.290 | |

Every column is the mismatch attempt 1 cell (doc/attempts/vco_mismatch.md) at tt, code 14, on
the schematic. The ring stages and their loads are the third cut's. Kv is given from the +/-60
and +/-120 mV levels because the +/-30 mV levels, which the bench's own Kv uses, fall while that
cell's PS is still settling.

Over the -3 dBFS swing (about +/-90 mV on each VCO) the flip-flops move f0 and Kv by 0.4 % at
most and leave the odd edge where it was. Near the stop the clocked flip-flops keep the slow
ring running (3 MHz at -170 mV, where the bare ring stops), which lowers the reach from 15.0 to
14.3 edges. The third harmonic differs by 5.4 dB between the two loose runs, but at these
settings the bench's third harmonic is known to move by several dB (doc/vco_bench.md), so this
run does not decide it.

## Which run feeds the model

The clocked run is the one that represents the loop. For f0, Kv, the delay and the odd edge it
agrees with the bare ring within 0.4 %, so the model can keep taking its curves from the vco
bench (tight settings, gate loads). The third harmonic with the flip-flops is still open: it
needs the loaded deck at the tight settings with a time limit of about 90 minutes
(`minutes` on the bench, three times the loaded time), at tt and ff_hot.

## The ring driven by the loop

Not run. The loop slices of the bend work and `scripts/ring_stray.py` were not used here.
