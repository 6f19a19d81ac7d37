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

All figures are from the schematic with estimated wire loads, in ngspice with the SKY130
models. Nothing is drawn or extracted yet. Each loop figure comes from
`signoff sim signoff/norsigma.toml loop --corner C --samples 0` (tt also with `--at vin=...`),
with the netlist cells/norsigma_core.spice, the trim word at code 16 and the sequencer in Icarus.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V,
125 C, res and cap low).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
| --- | --- | --- | --- | --- | --- |
| mean-code error at vin = -0.5, 0, +0.5 (% FS) | 3 | 0.47, 0, 0.63 | 0.63, 0, 0.63 | 0.31, 0.16, 0.47 | loop |
| mean-code error with mismatch, vin = 0, 4 samples (% FS) | 3 | 0.16 to 0.94 | | | loop |
| PD falling to READY (us) | 1.5 | 1.056 | 1.056 | 1.056 | loop |
| settle window against final mean, worst vin (% FS) | 3 | 0.31 | 0.94 | 0.47 | loop |
| VDD current while converting, worst vin (mA) | 1.5 | 0.98 | 0.65 | 1.43 | loop |
| common VCO frequency in the loop at vin = 0, code 16 (MHz) | | 25.5 | 18.7 | 26.7 | loop |
| mean-code error at +0.5 FS after a 1.5 FS overload (% FS) | 3 | 1.72 | 0.78 | 0.16 | overload |
| VDD current in power-down, clock stopped 2 us (uA) | 1 at tt, 20 at ff_hot (stretch) | 0.21 | | 39.8 | powerdown |
| VCO frequency error after trim, 1.8 V, 27 C (%) | 3 | 0.51 (code 15) | 0.01 (code 25) | 1.26 (code 7) | trim |
| CMFB phase margin (deg) | 60 min | 80.5 | 85.6 | 74.0 | cmfb |
| Gm-C DC gain (dB) | 40 min | 47.0 | 46.7 | 45.3 | cmfb |
| tail margin at 0.83 V input CM (mV) | 50 min | 114 | 129 | 68 | cmfb |
| thermal-noise SNR, 1 kHz to 1 MHz, estimate from .noise (dB) | 70 min | 72.5 | 73.3 | 71.8 | noise |
| same from 10 Hz (dB) | | 72.2 | 73.1 | 71.5 | noise |
| bias start-up, enable and supply ramp (ns) | 300 | 123 | 147 | 110 | startup |
| quantizer clocks with a wrong count | 0 | 0 | 0 | 0 | quantizer |
| sequencer bench failures and unknown outputs after reset | 0 | 0 and 0 | | | logic |

The trim, cmfb, noise, startup and quantizer figures come from
`signoff sim signoff/norsigma.toml BENCH --samples 0` at all three corners, and the powerdown
figures at the two corners its rows name. The model, its SNDR
rows and the agreement row are not built yet. The VCO supply drift with the 27 C code
(`make vco-drift`, doc/vco_drift.md) is outside its budget, see doc/attempts/vco_supply_drift.md.

Rows still open are in `signoff/pending`, which CI prints.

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
with ngspice 45, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. Two commands do the rest
on a fresh machine:

| Command | What it does |
| --- | --- |
| `make` | builds the sequencer and runs the whole loop at tt with vin = +0.5, printing its figures |
| `make test` | runs the Python tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`bash .ci/run` installs the Python packages from `requirements.txt` and runs `make test`, as CI
does. One whole `bash .ci/run` on a clean clone of commit be9e62c took 55 min 54 s on 8 cores,
because each loop transient takes about 19 core-minutes (doc/loop_timing.md). Only a `SIGNOFF PASS` verdict is a sign-off. `SIGNOFF OPEN` means that every failing row is
on the pending list, which is the state of this first cut.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block, norsigma_core.spice wires them |
| rtl/ | the sequencer |
| tb/ | ngspice benches, their measurement scripts and the sequencer's Icarus bench |
| scripts/ | netlist counting and the VCO drift sweep |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest files, test inputs in cases/, planted faults in faults/ |
| doc/ | design review, failures met, timing and sweep records |
