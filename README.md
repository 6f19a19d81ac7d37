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

The figures below come from one whole `bash .ci/run` on a clean clone of commit c7dcf6f, which
runs `signoff run` on signoff/norsigma.toml and signoff/frontend.toml. The frontend (Gm-C,
followers and pi network) is drawn and simulated as its extracted netlist (capacitance only) in
every bench. The other cells are schematic transistors with estimated wire loads for the routes
between them. Loop runs use code 16 and the sequencer in Icarus. The trim and model benches
take the code that the production count gives at 1.8 V and 27 C (14 at tt, 23 at ss, 7 at ff),
and the VCO bench uses the same codes. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, res and cap high) and ff_hot (1.98 V, 125 C, res and cap low). The datasheet
(doc/datasheet.md) gives every figure with its run and the plots.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
| --- | --- | --- | --- | --- | --- |
| SNDR in 1 MHz, -3 dBFS, lower of 331 kHz and 50 kHz (dB, model) | 62 min (68 stretch) | 71.4 | 74.7 | 67.6 | model |
| worst SQNR over 100 RDAC mismatch seeds (dB, model) | 62 min | 72.6 | 79.3 | 68.2 | model |
| mean code at +0.5 FS, model against transistors (% FS) | 2 | 0.31 | 0.94 | 0.94 | agree |
| code deviation over 64 clocks at +0.5 FS, transistors and model | | 0.93, 0.70 | 0.86, 0.53 | 1.10, 0.75 | agree |
| mean-code error at vin = -0.5, 0, +0.5 (% FS) | 3 | 0.63, 0.31, 0.47 | 0.47, 0, 0.47 | 0.31, 0, 0.47 | loop |
| mean-code error with mismatch, vin = 0, 4 samples (% FS) | 3 | 0.16 to 0.63 | | | loop |
| PD falling to READY (us) | 1.5 | 1.056 | 1.056 | 1.056 | loop |
| smallest and largest VCO count in a clock, all vin | 1 min, 14 max | 4, 12 | 2, 9 | 6, 12 | loop |
| VDD current while converting, worst vin (mA) | 1.5 at tt | 1.02 | 0.69 | 1.50 | loop |
| mean-code error at +0.5 FS after a 1.5 FS overload (% FS) | 3 | 0.47 | 0.94 | 0.63 | overload |
| VDD current in power-down, clock stopped (uA) | 1 at tt, 20 at ff_hot (stretch) | 0.25 | | 39.8 (listed) | powerdown |
| VCO frequency error after the production trim, released loop, 1.8 V, 27 C (%) | 3 | 1.04 (code 14) | 1.25 (code 23) | 1.04 (code 7) | trim |
| VCO third harmonic of f_P - f_N, -3 dBFS swing (dB) | -45 max | -51.8 | -68.6 | -45.4 | vco |
| VCO count difference before 15 edges a clock | 12 min | 14.5 | 14.2 | 14.9 | vco |
| VCO saturated frequency (MHz) | 66 max | 62.4 | 53.4 | 58.4 | vco |
| VCO Kv and V-to-F delay (MHz/V, ns) | | 132, 3.2 | 118, 2.4 | 110, 3.6 | vco |
| CMFB phase margin, Tian probe (deg) | 60 min | 79.3 | 84.9 | 73.5 | cmfb |
| Gm-C DC gain (dB) | 40 min | 52.2 | 51.4 | 50.6 | cmfb |
| tail margin at 0.83 V input CM (mV) | 50 min | 101 | 116 | 51 | cmfb |
| thermal-noise SNR, 1 kHz to 1 MHz, estimate from .noise (dB) | 70 min | 76.6 | 77.2 | 75.9 | noise |
| bias start-up, enable and supply ramp (ns) | 300 | 228 | 288 | 201 | startup |
| quantizer clocks with a wrong count | 0 | 0 | 0 | 0 | quantizer |
| sequencer bench failures and unknown outputs after reset | 0 | 0 and 0 | | | logic |
| routed sequencer: setup slack (slow), hold slack (fast), violations | 0, 0, 0 | 4.18 ns, 0.17 ns, 0 | | | flow |

The model's figures come from the model bench, whose parameters are measured at each corner
from block runs of the extracted frontend, the CDAC, the RDAC with the kit's mismatch, .noise
and the VCO bench (doc/model.md). On one 1,024-clock record at tt the whole transistor loop reads
65.4 dB in band against 76.0 dB for the model, mostly a third harmonic 9.6 dB higher
(doc/spectrum.md). Most of that gap follows from a VCO bend about twice the vco bench's in the
loop deck. Part of it is the loop deck's tolerance, because at tighter settings the rings follow
the bench curve about twice as closely, and the rest is open (doc/spectrum_gap.md), so the
model's SNDR stands only beside that record and the gap is listed. The VCO's third harmonic at ff_hot meets its row by 0.4 dB, less than the 0.8 dB that
separates the two tightest simulator settings tried (doc/vco_bench.md).

The frontend signs off on its own: `signoff run signoff/frontend.toml` gives SIGNOFF PASS with
zero DRC errors (Magic and the PDK's KLayout deck), an LVS match and pex, 55,620 um2, and its
planted layout fault caught. Its picture is doc/frontend_layout.png. The routed sequencer has
43 cells in 631 um2 of standard cells (flow/run.sh, the run behind the flow bench). Of the planted faults of signoff/norsigma.toml,
clamp_late (sequencer), trim_tail_double (VCO tail) and cdac_unit_tenfold (CDAC units at ten
times their area, which takes the model's SNDR to 43.4 dB at tt and 61.5 dB at ss_cold) are
caught. The fourth,
cc_tenth (CC at a tenth of its area), is not, because in band the integrator reaches the VCO
through RB; it stays listed as a miss.

Open items are listed in `signoff/pending`, which CI prints. Records outside CI:
doc/spectrum.md and doc/spectrum_gap.md, doc/model.md, doc/trim_release.md, doc/trim_curve.md,
doc/loop_timing.md, doc/trim_timing.md, doc/vco_bench.md, doc/loop_extremes.md,
doc/crossed_corners.md, doc/mismatch.md, doc/vco_drift.md and the design attempts in
doc/attempts/, each naming the command that made it. doc/loop_extremes.md,
doc/crossed_corners.md, doc/mismatch.md and doc/trim_release.md were made on the second-cut Gm
(3.8 kOhm of degeneration) and were not run again; doc/vco_drift.md runs the VCO without the
Gm-C. The CMFB common mode under mismatch with the present resistors is
in doc/attempts/cm_error_mismatch.md.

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
| `make test` | installs the Python packages, runs the Python tests, builds the sequencer and the frontend GDS, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Other targets, outside CI: `make layout` (build/gds/frontend.gds from layout/frontend.tcl),
`make layout-png`, `make flow` (the sequencer through the stock OpenROAD flow alone),
`make spectrum` (the whole loop for 1,024 clocks with a tone, about 90 minutes on one core, and
the model on the same record), `make trim-release`, `make trim-curve`, `make datasheet` (the
results tables and plots of doc/datasheet.md from a signoff run), `make loop-extremes`,
`make mismatch`, `make crossed` and `make vco-drift`.

`bash .ci/run` installs what it uses and runs `make test`, as CI does. It needs `$PDK_ROOT`,
`$FLOW_HOME` (OpenROAD-flow-scripts) and the tools above on the PATH, and fails at once without
them. One whole `bash .ci/run` on a clean clone of commit c7dcf6f, with an empty HOME, took
74 min 13 s on this 8-core machine: pytest (414 passed) and the frontend's sign-off took about
a minute, signoff's spec group 45 minutes (26 of 26 items passed) and its faults 29 minutes
(four fault runs side by side, the two model faults each running the model bench at three
corners). It ended SIGNOFF PASS for signoff/frontend.toml and SIGNOFF OPEN for
signoff/norsigma.toml, whose one open item (the planted case cc_tenth, not caught) is on the
pending list. An earlier whole run on commit 901c547, before the CMFB resistors were enlarged,
took 73 min 5 s with one tight-tolerance loop run sharing the cores, and ended the same way.
The commits after c7dcf6f change documents, plots, the text of signoff/pending, and tb/trim.py
and tb/spice_run.py, which now share one function to write, run and check a deck (checked by
pytest and by `signoff sim signoff/norsigma.toml trim --corner tt`, which gave code 14 and
1.0417 % as in CI), and tb/agree.py and tb/model_bench.py, which now use that function, the
trim bench's loop runner and loop_post's environment reader in place of their own copies
(checked by pytest and by `signoff sim signoff/norsigma.toml agree --corner tt`, which gave
0.3125 % and the same two means as CI); the whole run was not repeated on them. Only a `SIGNOFF PASS`
verdict is a sign-off.
`SIGNOFF OPEN` means that every failing item is on the pending list.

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
