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

The figures below come from one whole `bash .ci/run` on a clean clone of commit 20f2b0c, which
runs `signoff run` on signoff/norsigma.toml and signoff/frontend.toml. The frontend (Gm-C,
followers and pi network) is drawn and simulated as its extracted netlist (capacitance only) in
every bench. The other cells are schematic transistors with estimated wire loads for the routes
between them. Loop runs use the trim word at code 16 and the sequencer in Icarus; the trim and
VCO benches use the 27 C code of each process (14 at tt, 23 at ss, 7 at ff). The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 125 C, res and cap
low).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
| --- | --- | --- | --- | --- | --- |
| mean-code error at vin = -0.5, 0, +0.5 (% FS) | 3 | 0.47, 0, 0.63 | 0.47, 0.16, 0.31 | 0, 0.16, 0.16 | loop |
| mean-code error with mismatch, vin = 0, 4 samples (% FS) | 3 | 0 to 0.94 | | | loop |
| PD falling to READY (us) | 1.5 | 1.056 | 1.056 | 1.056 | loop |
| settle window against final mean, worst vin (% FS) | 3 | 0.16 | 0.47 | 0.47 | loop |
| smallest and largest VCO count in a clock, all vin | 1 min, 14 max | 4, 11 | 2, 9 | 6, 12 | loop |
| code rms about its mean, worst vin | | 0.89 | 0.72 | 1.12 | loop |
| VDD current while converting, worst vin (mA) | 1.5 at tt | 1.02 | 0.69 | 1.50 | loop |
| common VCO frequency in the loop at vin = 0, code 16 (MHz) | | 26.0 | 18.8 | 29.7 | loop |
| mean-code error at +0.5 FS after a 1.5 FS overload (% FS) | 3 | 0.94 | 2.50 | 0.16 | overload |
| VDD current in power-down, clock stopped (uA) | 1 at tt, 20 at ff_hot (stretch) | 0.25 | | 39.8 (listed) | powerdown |
| VCO frequency error after trim, 1.8 V, 27 C (%) | 3 | 0.32 (code 14) | 0.08 (code 23) | 0.56 (code 7) | trim |
| VCO third harmonic of f_P - f_N, -3 dBFS swing (dB) | -45 max | -51.8 | -68.6 | -45.4 | vco |
| VCO count difference before 15 edges a clock | 12 min | 14.5 | 14.2 | 14.9 | vco |
| VCO saturated frequency (MHz) | 66 max | 62.4 | 53.4 | 58.4 | vco |
| VCO Kv and V-to-F delay, 27 C code (MHz/V, ns) | | 132, 3.2 | 118, 2.4 | 110, 3.6 | vco |
| CMFB phase margin, Tian probe (deg) | 60 min | 80.3 | 85.6 | 75.0 | cmfb |
| CMFB step overshoot (%) | | 0.96 | 0.86 | 1.02 | cmfb |
| Gm-C DC gain (dB) | 40 min | 47.0 | 46.6 | 45.7 | cmfb |
| tail margin at 0.83 V input CM (mV) | 50 min | 101 | 116 | 51 | cmfb |
| thermal-noise SNR, 1 kHz to 1 MHz, estimate from .noise (dB) | 70 min | 72.3 | 73.1 | 71.7 | noise |
| same from 10 Hz (dB) | | 72.1 | 72.9 | 71.5 | noise |
| bias start-up, enable and supply ramp (ns) | 300 | 228 | 288 | 201 | startup |
| quantizer clocks with a wrong count | 0 | 0 | 0 | 0 | quantizer |
| sequencer bench failures and unknown outputs after reset | 0 | 0 and 0 | | | logic |

The VCO, trim, noise, start-up, power-down, quantizer and logic benches use no drawn cell, so
their figures are schematic. The CMFB figures are those of the extracted frontend (both
configurations run the same deck), and every loop and overload figure includes it. The VCO's
third harmonic at ff_hot meets its row by 0.4 dB, less than the 0.8 dB that separates the two
tightest simulator settings tried (doc/vco_bench.md).

The frontend signs off on its own: `signoff run signoff/frontend.toml` gives SIGNOFF PASS with
zero DRC errors (Magic and the PDK's KLayout deck), an LVS match and pex, 55,620 um2, and its
planted layout fault caught. Its picture is doc/frontend_layout.png. Both planted faults of
signoff/norsigma.toml (clamp_late in the sequencer, trim_tail_double in the VCO) are caught.

The Python model, its SNDR rows, the agreement bench, the production trim script and the
sequencer's OpenROAD flow are not built yet. These and the other open items are listed in
`signoff/pending`, which CI prints. Records outside CI: doc/loop_timing.md (run cost and the
accuracy check), doc/trim_timing.md, doc/vco_bench.md, doc/loop_extremes.md (the loop at
+/-0.9 FS), doc/crossed_corners.md, doc/mismatch.md and doc/vco_drift.md, each naming the
command that made it.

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
with ngspice 45, Icarus Verilog, Magic and the SKY130 PDK under `$PDK_ROOT`. Two commands do the
rest on a fresh machine:

| Command | What it does |
| --- | --- |
| `make` | installs the Python packages, builds the sequencer and the frontend GDS, and runs the whole loop at tt with vin = +0.5, printing its figures |
| `make test` | installs the Python packages, runs the Python tests, builds the frontend GDS, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Other targets, outside CI: `make layout` (build/gds/frontend.gds from layout/frontend.tcl),
`make layout-png`, `make loop-extremes`, `make mismatch`, `make crossed` and `make vco-drift`.

`bash .ci/run` installs what it uses and runs `make test`, as CI does. One whole `bash .ci/run`
on a clean clone of commit 20f2b0c, with an empty HOME, took 23 min 19 s on this 8-core machine
(signoff's spec group 22.6 minutes, 16 loop-deck runs of 6 to 9 minutes each side by side). It
ended SIGNOFF PASS for signoff/frontend.toml and SIGNOFF OPEN for signoff/norsigma.toml, whose
six open rows (the model, the agreement bench and the flow) are all on the pending list. The
same machine ran a loop transient about three times faster on this day than on earlier ones
(doc/loop_timing.md), so an earlier CI run of the second cut took 73 min 51 s. The commits
after 20f2b0c change documents, the text of signoff/pending, the `make loop-extremes` target,
and tb/trim.py and scripts/vco_drift.py, which now call the shared ngspice runner of
tb/spice_run.py (checked by pytest and by the trim bench at tt, which gave the same code 14 and
0.3196 %); the whole run was not repeated on them. Only a
`SIGNOFF PASS` verdict is a sign-off. `SIGNOFF OPEN` means that every failing row is on the
pending list.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block, norsigma_core.spice wires them |
| layout/ | the frontend's Magic Tcl script |
| rtl/ | the sequencer |
| tb/ | ngspice benches, their measurement scripts, the sequencer's Icarus bench, and the mismatch and crossed-corner configurations |
| scripts/ | netlist counting, the VCO drift sweep, the loop slice check, the mismatch and crossed-corner summaries, the layout picture |
| signoff/ | the two configurations, the copies of the locked limits and the pending list |
| tests/ | pytest files, test inputs in cases/, planted faults in faults/ |
| doc/ | design review, failures met, timing and sweep records |
