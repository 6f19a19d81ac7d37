# norsigma datasheet

norsigma is a second-order continuous-time delta-sigma ADC, built as a hard macro in SKY130 for
the phase-current channels of a motor-control chip. It converts a differential input of 1.2 Vpp
at 0.9 V common mode, down to DC, at 100 MS/s, and is designed for 62 dB SNDR in a 1 MHz band.
Each clock it delivers 30 bits, 15 from each of two ring VCOs, and the output code is
D = sum(DP) - sum(DN), from -15 to +15.

```
 INP -Rin-+- SP -+-> Gm-C (lvt pair, CT CMFB) -> CL -+- CC -+- VP -> VCO P -> sample, XOR, retime -> DP[14:0]
          |      |                                   +- RB -+   ^ CF     ^ CDAC P             |
 RDAC P <-+      +-> source follower --------------- CF -------+         +--------------------+
 (15 x Ru between VREFP and VREFN, high impedance in power-down) <------------------ DP[14:0]
 INN: the mirror image through SN, VN, VCO N and DN[14:0]; output D = sum(DP) - sum(DN)
 bias: constant-gm and temperature-compensated currents, VCM = (VREFP + VREFN) / 2
 sequencer: PD, CLK -> EN, CLAMP, READY
```

## How it converts

Each input pin drives its summing node (SP or SN) through Rin = 10 kOhm. The resistor DAC adds
15 unit resistors of Ru = 100 kOhm to the same node, each driven to VREFP or VREFN by one output
bit. A bit at 1 pulls its summing node down, so the loop drives the average of the summing node
towards zero and the mean code follows the input. With Ru/Rin = 10, a DC input of vin times full
scale (0.6 V differential peak) gives a mean code of 10 vin. For example, vin = +0.5 gives a
mean code of 5. With both rings near 25 MHz they make 15 edges a clock together, so VCO P then
makes about 10 edges a clock and VCO N about 5.

The first integrator is a Gm-C stage, a degenerated nfet_01v8_lvt pair with a continuous-time
CMFB to VCM. Its output drives the VCO inputs through the capacitive-pi network. A source
follower copies the summing node onto the VCO input through the feedforward capacitor CF, and
the inner capacitor DAC (CDAC, 15 cap_mim_m3_1 units a side) kicks the VCO input back at every
clock. These direct paths keep the loop stable, and the DACs update half a clock after the
sampling edge (the bits are retimed on the falling edge).

We designed the loop on a discrete-time equivalent and then checked it with the model, whose
parameters come from block runs of the drawn frontend and the VCOs at each corner
(doc/model.md). The model found the VCOs' third harmonic at the band edge too large at ff_hot
with the first Gm, so the Gm was doubled (a 1.35 kOhm degeneration resistor in place of
3.8 kOhm). With the measured V-to-F delay of 2.4 to 3.6 ns the loop stays stable up to three
times that Gm in the model.

## Capacitive-pi network

The Gm-C output (CL to ground) couples to the VCO input through CC, with a res_high_po resistor
RB across CC. RB carries DC, so the VCO input sits at the common mode that the CMFB sets. Above
the RB pole the network divides the Gm-C output by a = CC/(CC + C2), where C2 is everything
else at the VCO input (CF, the CDAC, the VCO gate, wiring and a shunt MIM capacitor). This lets
the Gm-C load CL grow for low noise while the CDAC units and CF stay small, because they act on
the divided node. At DC the division is gone and the VCO inputs carry the whole signal, about
0.22 V differential at full scale, so the Gm-C needs a DC gain of 100 (40 dB) or more to keep the
summing node residual small.

## VCO quantizer

Each VCO is a 15-stage current-starved ring fed by a Gm-CCO whose V-to-I stage compares the VCO
input with VCM. At zero input each ring runs at 25 MHz, 7.5 edges a clock out of 15. Flip-flops
sample the 15 phases at every clock and each sample is XORed with the one before, so each bit
says whether that stage toggled during the clock, and the number of ones is the count of edges.
The count is the difference of two sampled phases, and the phase is the integral of the
frequency, so the truncation error of one clock comes back with the opposite sign in the next.
The quantizer therefore shapes its own error to first order, and the Gm-C integrator adds the
second order. The phases rotate around the ring, so each DAC unit is used in turn and the unit
mismatch of the RDAC and CDAC is shaped to first order too.

A ring must stay between 0 and 50 MHz in every clock, otherwise its count wraps. The loop rows
hold the smallest and largest count of either ring between 1 and 14.

## Wake-up sequence

PD is asynchronous. While it is high, EN is low, CLAMP is high, READY is low, the core clock is
gated, the VCOs are stopped, every dynamic node of the quantizer is forced and the RDAC drivers
are in high impedance. PD must be high while VDD ramps. After PD falls:

| Step | Clocks | Time at 100 MHz |
| --- | --- | --- |
| PD synchronised, EN rises (bias and CMFB start) | 2 | 20 ns |
| CLAMP falls, releasing the Gm-C outputs and VCO inputs held at VCM | 40 more | 400 ns |
| READY rises, the loop has settled | 64 more | 640 ns |

So READY rises 106 clocks after PD falls (about 1.06 us, against 1.5 us allowed). The settling
row compares the mean code over the last 32 clocks before READY with the mean over the 64 clocks
after it, so the window excludes the release transient.

## Trim

TRIM[4:0] sets a binary current-steering DAC in the tail of both VCOs, so one word trims both
rings. Code 16 is the middle of the range, and a code step moves the frequency by 2.0 to 3.2 %
of 25 MHz, depending on the process (doc/trim_curve.md). The mean code does not depend on the trim, which only moves the VCO centre frequency
and with it the count range.

In production the die is trimmed once, at 27 C and 1.8 V. With zero input and code 16, the
tester counts sum(DP) + sum(DN) over the 32 clocks after READY. At exactly 25 MHz both rings
together make 15 edges a clock, 480 in 32 clocks. scripts/production_trim.py maps the count to
the code through f(code) = f16 (code + 25) / (16 + 25), which follows the trim DAC (code =
19680 / count - 25, rounded to the nearest code, an exact half step to the lower one), and it
fails with no code on a count from which no code lands within half a step of 25 MHz (in range:
349 to 803). For example, a count of 500 (26.04 MHz at code 16) gives code 14. A ring above
50 MHz passes more than 15 edges a clock and its count folds, so a die that runs that fast
reads as in range. A second count at the set code, which should read near 480, catches it.

The trim row takes the code from this script, with the count read from the whole loop at
code 16, and judges the free-running frequency of the released loop at that code. The short
clamped VCO run reads 0.6 to 0.8 % faster than the released loop over 64 clocks
(doc/trim_release.md, made on the second-cut Gm) and 0.5 to 1.2 % faster over the bench's 32
clocks, whose count resolves 0.2 %, in the final CI run. That is more than the 0.5 % that would
let the clamped run stand in. The trim curve in the results shows the clamped
frequency at nine codes for each process.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| INP, INN | in | analog input, 0.6 to 1.2 V each, 0.9 V common mode |
| VREFP, VREFN | in | 1.2 V and 0.6 V references for the resistor DAC and VCM |
| CLK | in | 100 MHz clock |
| PD | in | power-down, active high, asynchronous, held high while VDD ramps |
| TRIM[4:0] | in | VCO trim word shared by both VCOs, mid code 16 |
| DP[14:0], DN[14:0] | out | first-differenced phase bits of VCO P and VCO N |
| READY | out | high once the loop has settled after PD falls |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
| --- | --- | --- | --- | --- |
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock | | 100 | | MHz |
| VREFP | | 1.2 | | V |
| VREFN | | 0.6 | | V |
| Input common mode | | 0.9 | | V |
| Full scale, differential | | 1.2 | | Vpp |
| Signal band | DC | | 1 | MHz |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). Loop runs use code 16, the code before trim. The trim and model benches take the code that
the production count gives for the process at 1.8 V and 27 C, and the VCO bench uses those
codes (14, 23 and 7).

The results below come from one whole `bash .ci/run` on a clean clone of commit c7dcf6f
(74 min 13 s on 8 cores), whose sign-off folder is build/signoff/norsigma, and the transistor
spectrum from `make spectrum` on the design just before it, whose CMFB degeneration resistors
were still at their earlier size (doc/spectrum.md).

The model's SNDR rows are the specification's, and the model meets them at every corner. On one
1,024-clock record at tt, though, the whole transistor loop reads 65.4 dB in band against
76.0 dB for the model, mostly a third harmonic 9.6 dB higher. Most of the gap follows from a
VCO bend about twice the vco bench's in the loop deck. Part of that is the loop deck's
tolerance, and the rest is open (doc/spectrum_gap.md). Until that is settled, read the model's SNDR together
with the transistor record. That record carries no thermal noise, because ngspice's devices
are silent in a transient, and with the 76.6 dB of the .noise estimate at tt it comes to about
65 dB, still above the 62 dB row.

<!-- generated results: begin -->
<!-- generated by `make datasheet` (scripts/datasheet.py) from build/signoff/norsigma; do not edit -->

## Results

This section is generated by `make datasheet` from the sign-off run in build/signoff/norsigma (verdict SIGNOFF OPEN), made by `signoff run signoff/norsigma.toml`. A bench at one corner is run again with `signoff sim signoff/norsigma.toml BENCH --corner CORNER --samples 0 -j 1`.
The model plots use build/signoff/norsigma/spec/model/tt/model_params.json, and the transistor spectrum build/spectrum/spec/loop/tt_ftone_292968.75_tone_0.70795_tstop_11.4u_vin_0.0/loop.dat.

Each value comes from spec/values.csv, or for a figure without a limit from the log of its bench run. The netlist column is that of values.csv: schematic means that at least one cell of the bench ran from its SPICE netlist, and configured means that every cell ran as configured, the drawn frontend as its extracted netlist. A cell with several values lists them in the order named in its figure. A figure that the run does not hold reads "not in this run".

### Main function

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Mean-code error (vin = -0.5, 0, 0.5) | at most 3 | %FS | 0.625, 0.3125, 0.4688 | 0.4688, 0, 0.4688 | 0.3125, 0, 0.4688 | schematic | loop | met |
| Mean code, 64 clocks after READY (vin = -0.5, 0, 0.5) | none |  | -4.938, 0.03125, 4.953 | -4.953, 0, 4.953 | -5.031, 0, 5.047 | schematic | loop |  |
| Code rms about its mean (vin = -0.5, 0, 0.5) | none |  | 0.9333, 0.4667, 0.9258 | 0.5976, 0.5, 0.8557 | 1.131, 1.031, 1.096 | schematic | loop |  |
| Mean-code error with mismatch (sample 1, 2, 3, 4; vin = 0) | at most 3 | %FS | 0.1562, 0.3125, 0.3125, 0.625 | n/a | n/a | schematic | loop | met |
| Mean-code error after a 1.5 FS overload (vin = 0.5; vstart = 1.5) | at most 3 | %FS | 0.4688 | 0.9375 | 0.625 | schematic | overload | met |
| Smallest VCO count in a clock (vin = -0.5, 0, 0.5) | at least 1 |  | 4, 7, 4 | 2, 5, 2 | 6, 8, 6 | schematic | loop | met |
| Largest VCO count in a clock (vin = -0.5, 0, 0.5) | at most 14 |  | 12, 9, 12 | 8, 6, 9 | 12, 10, 12 | schematic | loop | met |

### Wake-up and current

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| PD falling to READY (vin = -0.5, 0, 0.5) | at most 1.5 | us | 1.056, 1.056, 1.056 | 1.056, 1.056, 1.056 | 1.056, 1.056, 1.056 | schematic | loop | met |
| Settling window against final mean (vin = -0.5, 0, 0.5) | at most 3 | %FS | 0.3125, 0.625, 0.1562 | 0.4688, 0, 0.4688 | 0.3125, 0.3125, 0.1562 | schematic | loop | met |
| Bias start-up | at most 300 | ns | 228.5 | 287.9 | 201.5 | schematic | startup | met |
| VDD current while converting (vin = -0.5, 0, 0.5) | at most 1.5 | mA | 0.9498, 1.023, 0.9496 | n/a | n/a | schematic | loop | met |
| VDD current in power-down | at most 1 | uA | 0.2456 | n/a | n/a | schematic | powerdown | met |
| VDD current in power-down, hot | at most 20 (stretch) | uA | n/a | n/a | 39.77 | schematic | powerdown | missed (stretch) |

### VCO and trim

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| VCO frequency error after trim | at most 3 | % | 1.042 | 1.25 | 1.042 | schematic | trim | met |
| Trim code at 27 C | none |  | 14 | 23 | 7 | schematic | trim |  |
| Common VCO frequency in the loop, code 16 | none | MHz | 25.99 | 18.75 | 29.79 | schematic | loop |  |
| VCO gain Kv | none | MHz/V | 131.8 | 117.8 | 110.3 | schematic | vco |  |
| VCO V-to-F delay | none | ns | 3.19 | 2.35 | 3.56 | schematic | vco |  |
| VCO third harmonic at -3 dBFS swing | at most -45 | dB | -51.81 | -68.56 | -45.4 | schematic | vco | met |
| VCO count difference before 15 edges | at least 12 | edges | 14.46 | 14.19 | 14.88 | schematic | vco | met |
| VCO saturated frequency | at most 66 | MHz | 62.43 | 53.45 | 58.4 | schematic | vco | met |
| Quantizer clocks with a wrong count | at most 0 |  | 0 | 0 | 0 | schematic | quantizer | met |

### Stability and noise

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CMFB phase margin | at least 60 | deg | 79.28 | 84.94 | 73.52 | configured | cmfb | met |
| CMFB step overshoot | none | % | 1.012 | 0.8952 | 1.086 | configured | cmfb |  |
| Gm-C DC gain | none | dB | 52.2 | 51.41 | 50.58 | configured | cmfb |  |
| Tail margin at 0.83 V input CM | none | mV | 100.9 | 115.9 | 51.36 | configured | cmfb |  |
| Thermal-noise SNR, 1 kHz to 1 MHz | at least 70 | dB | 76.62 | 77.2 | 75.94 | schematic | noise | met |
| Thermal-noise SNR, 10 Hz to 1 MHz | none | dB | 76.41 | 77.01 | 75.68 | schematic | noise |  |

### Model

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| SNDR in 1 MHz, -3 dBFS, lower of two tones | at least 62 | dB | 71.39 | 74.72 | 67.58 | model, blocks schematic | model | met |
| SNDR in 1 MHz, stretch | at least 68 (stretch) | dB | 71.39 | 74.72 | 67.58 | model, blocks schematic | model | missed (stretch) |
| SNDR, tone just below 333 kHz | none | dB | 71.39 | 75.42 | 67.58 | model, blocks schematic | model |  |
| SNDR, tone near 50 kHz | none | dB | 75.9 | 74.72 | 75.64 | model, blocks schematic | model |  |
| Worst SQNR over 100 RDAC mismatch seeds | at least 62 | dB | 72.55 | 79.25 | 68.21 | model, blocks schematic | model | met |
| Smallest VCO count in a clock | none |  | 3 | 2 | 3 | model, blocks schematic | model |  |
| Largest VCO count in a clock | none |  | 12 | 11 | 12 | model, blocks schematic | model |  |
| Gm-C transconductance | none | uS | 332.9 | 269.5 | 392.6 | model, blocks schematic | model |  |
| Gm-C DC gain | none |  | 415.6 | 356.2 | 376.3 | model, blocks schematic | model |  |
| Gm-C load CL | none | pF | 2.909 | 3.224 | 2.62 | model, blocks schematic | model |  |
| VCO V-to-F delay | none | ns | 3.19 | 2.35 | 3.56 | model, blocks schematic | model |  |
| Mean code at +0.5 FS, model against loop | at most 2 | %FS | 0.3125 | 0.9375 | 0.9375 | model and schematic | agree | met |
| Loop mean code at +0.5 FS | none |  | 4.953 | 4.953 | 5.047 | model and schematic | agree |  |
| Model mean code at +0.5 FS | none |  | 4.984 | 4.859 | 5.141 | model and schematic | agree |  |
| Loop code deviation | none |  | 0.9258 | 0.8557 | 1.096 | model and schematic | agree |  |
| Model code deviation | none |  | 0.6958 | 0.5264 | 0.7472 | model and schematic | agree |  |

### Logic and flow

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Sequencer bench failures | at most 0 |  | 0 | n/a | n/a | configured | logic | met |
| Sequencer outputs unknown after reset | at most 0 |  | 0 | n/a | n/a | configured | logic | met |
| Worst setup slack, slow corner | at least 0 | ns | 4.181 | n/a | n/a | configured | flow | met |
| Worst hold slack, fast corner | at least 0 | ns | 0.1727 | n/a | n/a | configured | flow | met |
| Routing and DRC violations | at most 0 |  | 0 | n/a | n/a | configured | flow | met |

### Plots

Output spectra at tt. Left, the model with a -3 dBFS tone just below 333 kHz; right, the whole transistor loop with a -3 dBFS tone at bin 3 of 1,024 clocks.

![spectrum](plots/spectrum.png)

SNDR of the model at tt against the input level.

![sndr_sweep](plots/sndr_sweep.png)

Mean code against DC input at the three corners, from the loop bench.

![transfer](plots/transfer.png)

Wake-up at tt: PD, READY and the code of every clock.

![wake](plots/wake.png)

VCO frequency against trim code for each process at 1.8 V and 27 C.

![trim_curve](plots/trim_curve.png)

The frontend layout (Gm-C, followers and pi network) is drawn by layout/frontend.tcl.

![frontend layout](frontend_layout.png)

<!-- generated results: end -->

## Known misses

The open items stand in signoff/pending, which CI prints, each with its figure and the run
behind it. Rows of the results tables that are on the list are marked in their status column.

| Item | What is open |
| --- | --- |
| sndr_stretch | the model's SNDR at ff_hot (67.6 dB) misses its stretch row (68 dB) |
| powerdown_hot_stretch | the power-down current at ff_hot misses its stretch row (20 uA) |
| vco_pole | the V-to-F delay of the VCO gives a pole near 50 MHz at tt, against 200 MHz in the plan |
| vco_mismatch | the f0 of VCO P against VCO N spreads with mismatch, and one trim word serves both |
| vco_crossed | at ss, -40 C, 1.62 V with resistors and capacitors low, the VCO misses the plan's frequency budget after trim |
| spectrum_gap | the transistor spectrum at tt reads 10.6 dB below the model's on the same record |
| cc_tenth | a planted fault (CC at a tenth of its area) that the model's SNDR does not see |
