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

The figures below come from one whole `bash .ci/run` on a clean clone of commit 41e6cfd, which
runs `signoff run` on signoff/norsigma.toml and signoff/frontend.toml. The frontend (Gm-C,
followers and pi network) is drawn and simulated as its extracted netlist (capacitance only) in
every bench. The other cells are schematic transistors with estimated wire loads for the routes
between them. Loop runs use the trim word at code 16 and the sequencer in Icarus. The corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 125 C, res and
cap low).

@@TABLE@@

The frontend signs off on its own: `signoff run signoff/frontend.toml` gives SIGNOFF PASS with
zero DRC errors (Magic and the PDK's KLayout deck), an LVS match and pex, 55,620 um2, and its
planted layout fault caught. Its picture is doc/frontend_layout.png.

The Python model, its SNDR rows, the agreement bench, the production trim script and the
sequencer's OpenROAD flow are not built yet. The VCO supply drift, the ff_hot VCO linearity and
the other open items are listed in `signoff/pending`, which CI prints. Records outside CI:
doc/loop_timing.md (run cost and the accuracy check), doc/loop_extremes.md (the loop at
+/-0.9 FS), doc/crossed_corners.md, doc/mismatch.md and doc/vco_drift.md.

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

`bash .ci/run` installs what it uses and runs `make test`, as CI does. @@CITIME@@ Only a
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
