# norsigma

norsigma is a second-order continuous-time delta-sigma ADC hard macro in SKY130 for the
phase-current channels of a motor-control chip. It converts a 1.2 Vpp differential input at
0.9 V common mode, down to DC, at 100 MS/s, and is designed for 62 dB SNDR in a 1 MHz band. A
Gm-C integrator drives two 15-stage ring VCOs through a capacitive-pi network, and the ring
phases are sampled and first-differenced, so the quantizer adds its own first-order shaping. A
SystemVerilog sequencer brings the core up from power-down and raises READY once the loop has
settled.

```
 INP -Rin-+- SP -+-> Gm-C (lvt pair, CT CMFB) -> CL -+- CC -+- VP -> VCO P -> sample, XOR, retime -> DP[14:0]
          |      |                                   +- RB -+   ^ CF     ^ CDAC P             |
 RDAC P <-+      +-> source follower --------------- CF -------+         +--------------------+
 (15 x Ru between VREFP and VREFN, high impedance in power-down) <------------------ DP[14:0]
 INN: the mirror image through SN, VN, VCO N and DN[14:0]; output D = sum(DP) - sum(DN)
 bias: constant-gm and temperature-compensated currents, VCM = (VREFP + VREFN) / 2
 sequencer: PD, CLK -> EN, CLAMP, READY
```

## Results

The table comes from the clean-clone run of `bash .ci/run` on commit 3991675 (the vco deck at
reltol 3e-5 with a 20 ps cap, VCO P alone, on the third-cut cells). The frontend (Gm-C, followers and pi
network) is drawn and simulated as its extracted netlist (capacitance only) in every bench. The
other cells are schematic transistors with estimated wire loads for the routes between them.
Loop runs use code 16 and the sequencer in Icarus. The model and vco benches run at the 27 C
code of each process (14 at tt, 23 at ss, 7 at ff), which the trim bench finds with the
production count and holds to that table (row trim_code_table). The corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 125 C, res and cap low).
The datasheet (doc/datasheet.md) still gives the figures of the c7dcf6f run with their plots.

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Run |
| --- | --- | --- | --- | --- | --- | --- |
| SNDR in 1 MHz, -3 dBFS, lower of 331 kHz and 50 kHz (dB, model) | 62 min (68 stretch) | 70.4 | 74.4 | 66.7 | model | 3991675 |
| worst SNDR over 100 seeds of RDAC and VCO mismatch, noise on (dB, model) | 62 min (own row) | 68.3 | 73.9 | 64.9 | model | 3991675 |
| worst SQNR over 100 RDAC mismatch seeds (dB, model) | 62 min | 72.7 | 76.7 | 67.9 | model | 3991675 |
| largest Gm scale with counts within 1 to 14 (model) | | 1.85 | 2.50 | 1.55 | model | 3991675 |
| odd ring edge within an edge pair, zero input (vco deck) | | 0.288 | 0.317 | 0.180 | model | 3991675 |
| mean code at +0.5 FS, model against transistors (% FS) | 2 | 0.31 | 0.78 | 0.78 | agree | 3991675 |
| code deviation over 64 clocks at +0.5 FS, transistors and model | | 0.87, 0.83 | 0.64, 0.71 | 1.10, 0.95 | agree | 3991675 |
| mean-code error at vin = -0.5, 0, +0.5 (% FS) | 3 | 0.63, 0, 0.31 | 0.47, 0, 0.31 | 0, 0, 0.31 | loop | 3991675 |
| mean-code error with mismatch, vin = 0, 4 samples (% FS) | 3 | 0 to 0.47 | | | loop | 3991675 |
| PD falling to READY (us) | 1.5 | 1.056 | 1.056 | 1.056 | loop | 3991675 |
| smallest and largest VCO count in a clock, all vin | 1 min, 14 max | 4, 12 | 2, 9 | 6, 12 | loop | 3991675 |
| VDD current while converting, worst vin (mA) | 1.5 at tt | 1.02 | 0.69 | 1.50 | loop | 3991675 |
| mean-code error at +0.5 FS after a 1.5 FS overload (% FS) | 3 | 0.31 | 0.78 | 0.63 | overload | 3991675 |
| VDD current in power-down, clock stopped (uA) | 1 at tt, 20 at ff_hot (stretch) | 0.25 | | 39.8 (listed) | powerdown | 3991675 |
| VCO frequency error after the production trim, released loop, 1.8 V, 27 C (%) | 3 | 0.83 (code 14) | 1.25 (code 23) | 0.83 (code 7) | trim | 3991675 |
| production code less the table's code | 0 (own row) | 0 | 0 | 0 | trim | 3991675 |
| VCO third harmonic of f_P - f_N, -3 dBFS swing (dB) | -45 max | -51.5 | -66.3 | -45.4 | vco | 3991675 |
| VCO count difference before 15 edges a clock | 12 min | 15.0 | 14.2 | 14.9 | vco | 3991675 |
| VCO saturated frequency (MHz) | 66 max | 62.5 | 54.0 | 58.5 | vco | 3991675 |
| VCO Kv and V-to-F delay (MHz/V, ns) | | 132, 2.40 | 118, 2.84 | 110, 2.96 | vco | 3991675 |
| CMFB phase margin, Tian probe (deg) | 60 min | 79.3 | 84.9 | 73.5 | cmfb | 3991675 |
| Gm-C DC gain (dB) | 40 min | 52.2 | 51.4 | 50.6 | cmfb | 3991675 |
| tail margin at 0.83 V input CM (mV) | 50 min | 101 | 116 | 51 | cmfb | 3991675 |
| thermal-noise SNR, 1 kHz to 1 MHz, estimate from .noise (dB) | 70 min | 76.6 | 77.2 | 75.9 | noise | 3991675 |
| bias start-up, enable and supply ramp (ns) | 300 | 228 | 288 | 201 | startup | 3991675 |
| quantizer clocks with a wrong count | 0 | 0 | 0 | 0 | quantizer | 3991675 |
| sequencer bench failures and unknown outputs after reset | 0 | 0 and 0 | | | logic | 3991675 |
| routed sequencer: setup slack (slow), hold slack (fast), violations | 0, 0, 0 | 4.18 ns, 0.17 ns, 0 | | | flow | 3991675 |

The V-to-F delay is read from a small settling tail and moves by up to 20 % with the simulator
settings (doc/vco_bench.md), so its figures are known to about that. The vco bench runs VCO P
alone and reads VCO N from it at the opposite drive; at ss_cold its first two levels carry the
ring's start-up drift into the odd fit, which is why the third harmonic there reads -66.3 dB
against -83.7 with both rings (doc/vco_bench.md).

### Where the SNDR stands

The model's figures come from the model bench, whose parameters are measured at each corner
from block runs of the extracted frontend, the CDAC, the RDAC with the kit's mismatch, .noise
and the vco deck (doc/model.md). The model places the odd ring edge of each pair where the vco
deck measures it, and draws each seed's VCO f0 and Kv offsets from the 12.4 % and 3.8 % sigma
that 30 mismatch samples give for VCO P against VCO N. Its VCO curves are the bare ring's,
because the ring with the quantizer cells on its phases, clocked at 100 MHz, gives the same curve
within 0.1 % and the same third harmonic within 0.2 dB at tt and ff_hot (doc/vco_loop.md). The
vco deck now runs VCO P alone, since without mismatch VCO N is VCO P with its input on the other
side of VCM; it reads the bend at least as strongly as the pair (doc/vco_bench.md).

At ff_hot the model falls below the 65 dB that the plan asks as margin. In the CI run of
3991675 the SNDR row reads 66.7 dB, and the worst of the 100 mismatch seeds 64.9 dB, 0.1 dB
short of 65. The VCOs' bend sets it. On that run's ff_hot parameters, with the worst seed (48)
and 16,384-point spectra (`python3 scripts/sndr_terms.py model_params.json --seed 48`,
doc/model.md), the model reads 65.4 dB as measured, 67.9 dB with the VCO mismatch off, and
75.2 dB with straight VCO curves; the Gm's cubic term, the noise and the uneven edges each move
it by less than 0.5 dB. The VCO offset that one trim word cannot take out shifts each ring along
its bend, so the bend and the mismatch together set the figure. tt reads 70.4 dB (worst seed
68.3) and ss_cold 74.4 dB (worst seed 73.9, against 70.1 with the pair's curves, whose first
levels at ss_cold carried the ring's start-up drift differently in P and N, doc/model.md).

These figures stand only beside a transistor record. There are two (doc/spectrum.md): the tt
spectrum at the loop deck's settings, 65.4 dB against 76.0 dB for the model on the same record,
and the ff_hot spectrum at code 7 and reltol 5e-4 (`make spectrum CORNER=ff_hot CODE=7`, 15,155 s
of CPU on the cells of this commit, run from commit 5be0b7a), 64.4 dB (64.1 with the .noise estimate) against 69.8 dB,
a 5.5 dB gap, again mostly the third harmonic (read from the same spectra by a short analysis not
in the repository). So the transistors at ff_hot sit above the 62 dB row at those settings, and
the model above the transistors. On a 4.6 us tone slice at tt the loop deck's rings stray 4.1
and 4.7 edges from their bench curve, while the bare rings of the vco deck driven by that slice's own VP and VN
stray 1.6 and 1.7 at the vco deck's settings and 2.0 and 2.5 at the loop deck's (doc/vco_loop.md):
the settings give about half the straying, and the rest comes from what the loop adds to the ring,
not yet known to be the circuit's or the simulator's. The reference slice at tight settings has
not been run through the same analysis (doc/loop_timing.md, doc/spectrum_gap.md), so the gap
stays listed in `signoff/pending` (spectrum_gap).

The frontend signs off on its own: `signoff run signoff/frontend.toml` gives SIGNOFF PASS with
zero DRC errors (Magic and the PDK's KLayout deck), an LVS match and pex, 55,620 um2, and its
planted layout fault caught. Its picture is doc/frontend_layout.png. The routed sequencer has
43 cells in 631 um2 of standard cells (flow/run.sh, the run behind the flow bench). Of the
planted faults of signoff/norsigma.toml, clamp_late (sequencer), trim_tail_double (VCO tail,
now judged by vco_saturation on the vco bench: 107.6 MHz at tt against 66 in the 3991675 run)
and cdac_unit_tenfold (CDAC units at ten times their area, which took the model's SNDR to
41.4 dB at tt and 59.4 dB at ss_cold in the same run) are caught. The fourth, cc_tenth (CC at a tenth of its area), is
not, because in band the integrator reaches the VCO through RB; it stays listed as a miss.

Open items are listed in `signoff/pending`, which CI prints. Records outside CI:
doc/spectrum.md and doc/spectrum_gap.md, doc/model.md, doc/vco_loop.md, doc/trim_release.md,
doc/trim_curve.md, doc/loop_timing.md, doc/trim_timing.md, doc/vco_bench.md,
doc/loop_extremes.md, doc/crossed_corners.md, doc/mismatch.md, doc/vco_drift.md and the design
attempts in doc/attempts/, each naming the command that made it. doc/loop_extremes.md,
doc/crossed_corners.md, doc/mismatch.md and doc/trim_release.md were made on the second-cut Gm
(3.8 kOhm of degeneration) and were not run again; doc/vco_drift.md runs the VCO without the
Gm-C.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| INP, INN | in | analog input, 0.6 to 1.2 V each, 0.9 V common mode |
| VREFP, VREFN | in | 1.2 V and 0.6 V references for the resistor DAC and VCM |
| CLK | in | 100 MHz clock |
| PD | in | power-down, active high, asynchronous; must be high while VDD ramps |
| TRIM[4:0] | in | VCO trim word shared by both VCOs, mid code 16 |
| DP[14:0], DN[14:0] | out | first-differenced phase bits of VCO P and VCO N |
| READY | out | high once the loop has settled after PD falls |
| VDD, VSS | supply | 1.62 to 1.98 V |

The output code of a clock is D = sum(DP) - sum(DN), from -15 to +15. A DC input of vin times
full scale (0.6 V differential peak) gives a mean code of 10 x vin.

## Getting started

The project needs `signoff`, the sign-off command installed on these machines (`signoff help`),
with ngspice 45, Icarus Verilog, Magic, OpenROAD-flow-scripts under `$FLOW_HOME` (with Yosys and
OpenROAD) and the SKY130 PDK under `$PDK_ROOT`. The Python packages (numpy, scipy, matplotlib,
pytest, klayout) come from requirements.txt. Two commands do the
rest on a fresh machine:

| Command | What it does |
| --- | --- |
| `make` | installs the Python packages, builds the sequencer and the frontend GDS, and runs the whole loop at tt with vin = +0.5, printing its figures |
| `make test` | installs the Python packages, builds the sequencer and the frontend GDS, runs `signoff run` on each configuration in `signoff/` with the Python tests beside it, prints their log and `signoff/pending`, and fails unless both pass |

Other targets, outside CI: `make layout` (build/gds/frontend.gds from layout/frontend.tcl),
`make layout-png`, `make flow` (the sequencer through the stock OpenROAD flow alone),
`make spectrum` (the whole loop for 1,024 clocks with a tone, two to four hours on one core, and
the model on the same record), `make vco-loop` (the vco deck with the quantizers on the phases),
`make trim-release`, `make trim-curve`, `make datasheet` (the
results tables and plots of doc/datasheet.md from a signoff run), `make loop-extremes`,
`make mismatch`, `make crossed` and `make vco-drift`.

`bash .ci/run` installs what it uses and runs `make test`, as CI does. It needs `$PDK_ROOT`,
`$FLOW_HOME` (OpenROAD-flow-scripts) and the tools above on the PATH, and fails at once without
them. Only a `SIGNOFF PASS` verdict is a sign-off. `SIGNOFF OPEN` means that every failing item
is on the pending list.

The cost of a CI run is counted in loop-run equivalents (one loop-deck run at tt in the same run
counts 1), because a loop run has taken from 7.7 to 44 minutes on this kind of machine from one
day to the next. On the day of the last review the landed commit spent about 58 of them. Commits
4a86e87 and 49f2c11 cut that to about 38 and 32 (doc/loop_timing.md) but did not land: on the
landing machine their spec groups took 6,160 and 6,059 s, and their fault groups took them past
CI's 7,200 s, because signoff gives each of the four planted faults a quarter of -j, so each
model fault ran its three corners in two rounds. `make test` now runs signoff with -j at one and
a half times the cores (`SIGNOFF_JOBS`, 12 on eight), so each fault runs its corners at once,
and the vco, model and agree benches run VCO P alone (doc/vco_bench.md). scripts/bench_cpu.py
makes the CPU table from a run's own logs, and doc/attempts/ci_time.md keeps the three attempts.

A whole `bash .ci/run` on a clean clone of commit 3991675, with an empty HOME and the shared
lock beside it, took 8,158 s (2 h 16 min) on this 8-core machine on a slow day: a loop run at tt
took 26.1 CPU minutes and about 50 minutes of wall time among the CI's own runs. It ended with
exit 0: pytest 504 passed, SIGNOFF PASS for signoff/frontend.toml, and SIGNOFF OPEN for
signoff/norsigma.toml, whose only failing item is the listed miss cc_tenth. The spec group took
7,549 s and the fault group 569 s (1,682 s for 49f2c11), and the run spent 29.75 loop-run
equivalents. Two of our own runs shared the machine, each with a whole core (the ff_hot spectrum
all along and a loop slice for 70 minutes), so the CI had about 6.4 of the eight cores; alone
it would have taken about 6,700 s (1 h 52 min), 7 % inside the 120-minute landing limit. That is
still not the 60 minutes asked for: the spec group's 25 loop-deck runs, 22 of them for locked
rows, hold it near 100 minutes on a slow day, so the CI's length stays listed (ci_time).

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block, norsigma_core.spice wires them |
| layout/ | the frontend's Magic Tcl script |
| rtl/ | the sequencer |
| flow/ | the sequencer's OpenROAD flow script, its configuration, constraints and per-corner timing |
| model/ | the Python model of the loop (doc/model.md) |
| tb/ | ngspice benches and their measurement scripts, the model, agreement, trim and flow benches, the sequencer's Icarus bench, and the configurations of the records outside CI |
| scripts/ | the production trim script, the datasheet and spectrum records, netlist counting, the VCO drift sweep, the loop slice check, the mismatch and crossed-corner summaries, the layout picture |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| tests/ | pytest files, test inputs in cases/, planted faults in faults/ |
| doc/ | the datasheet and its plots, design review, failures met, the model, timing and sweep records |
