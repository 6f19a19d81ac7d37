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

We designed the loop on a discrete-time equivalent. Per LSB of D held for one clock, the
integrator path adds 0.5 ring edges a clock and the direct paths add 0.25. The poles of the
noise transfer function then lie within 0.5 of the origin, and the loop stays stable up to
2.4 times the nominal integrator weight.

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
tester counts sum(DP) + sum(DN) over a set number of clocks after READY.
scripts/production_trim.py maps that count to the trim code and fails on a count outside the
trim range. At exactly 25 MHz both rings together make 15 edges a clock, so a count of 15 a
clock means the die is already centred at code 16. The trim row judges the free-running
frequency of the clamped VCO at the code found, and the trim curve in the results shows the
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
high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). Loop runs use code 16. The
trim and VCO benches use the code that the trim search finds for the process at 1.8 V and 27 C.

<!-- generated results: begin -->
<!-- generated by `make datasheet` (scripts/datasheet.py) from /work/ci_run/main/build/signoff/norsigma; do not edit -->

## Results

This section is generated by `make datasheet` from the sign-off run in /work/ci_run/main/build/signoff/norsigma (verdict SIGNOFF OPEN), made by `signoff run signoff/norsigma.toml`. A bench at one corner is run again with `signoff sim signoff/norsigma.toml BENCH --corner CORNER --samples 0 -j 1`.
The model plots use /work/exp/m_model2/build/signoff/norsigma.sim.model/spec/model/tt/model_params.json, and the transistor spectrum is not in this run.

Each value comes from spec/values.csv, or for a figure without a limit from the log of its bench run. The netlist column is that of values.csv: schematic means that at least one cell of the bench ran from its SPICE netlist, and configured means that every cell ran as configured, the drawn frontend as its extracted netlist. A cell with several values lists them in the order named in its figure. A figure that the run does not hold reads "not in this run".

### Main function

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Mean-code error (vin = -0.5, 0, 0.5) | at most 3 | %FS | 0.4688, 0, 0.625 | 0.4688, 0.1562, 0.3125 | 0, 0.1562, 0.1562 | schematic | loop | met |
| Mean code, 64 clocks after READY (vin = -0.5, 0, 0.5) | none |  | -4.953, 0, 4.938 | -4.953, 0.01562, 4.969 | -5, 0.01562, 5.016 | schematic | loop |  |
| Code rms about its mean (vin = -0.5, 0, 0.5) | none |  | 0.8914, 0.5, 0.8817 | 0.6478, 0.7179, 0.6366 | 1.016, 0.96, 1.125 | schematic | loop |  |
| Mean-code error with mismatch (sample 1, 2, 3, 4; vin = 0) | at most 3 | %FS | 0.7812, 0, 0.9375, 0.7812 | n/a | n/a | schematic | loop | met |
| Mean-code error after a 1.5 FS overload (vin = 0.5; vstart = 1.5) | at most 3 | %FS | 0.9375 | 2.5 | 0.1562 | schematic | overload | met |
| Smallest VCO count in a clock (vin = -0.5, 0, 0.5) | at least 1 |  | 4, 7, 4 | 2, 5, 2 | 6, 8, 6 | schematic | loop | met |
| Largest VCO count in a clock (vin = -0.5, 0, 0.5) | at most 14 |  | 11, 8, 11 | 9, 6, 9 | 12, 10, 12 | schematic | loop | met |

### Wake-up and current

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| PD falling to READY (vin = -0.5, 0, 0.5) | at most 1.5 | us | 1.056, 1.056, 1.056 | 1.056, 1.056, 1.056 | 1.056, 1.056, 1.056 | schematic | loop | met |
| Settling window against final mean (vin = -0.5, 0, 0.5) | at most 3 | %FS | 0.1562, 0, 0 | 0.4688, 0.1562, 0.3125 | 0.3125, 0.4688, 0.1562 | schematic | loop | met |
| Bias start-up | at most 300 | ns | 228.5 | 288.1 | 201.5 | schematic | startup | met |
| VDD current while converting (vin = -0.5, 0, 0.5) | at most 1.5 | mA | 0.9489, 1.022, 0.9489 | n/a | n/a | schematic | loop | met |
| VDD current in power-down | at most 1 | uA | 0.2459 | n/a | n/a | schematic | powerdown | met |
| VDD current in power-down, hot | at most 20 (stretch) | uA | n/a | n/a | 39.77 | schematic | powerdown | missed (stretch) |

### VCO and trim

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| VCO frequency error after trim | at most 3 | % | 0.3196 | 0.078 | 0.5552 | schematic | trim | met |
| Trim code at 27 C | none |  | 14 | 23 | 7 | schematic | trim |  |
| Common VCO frequency in the loop, code 16 | none | MHz | 26.04 | 18.78 | 29.71 | schematic | loop |  |
| VCO gain Kv | none | MHz/V | 131.8 | 117.8 | 110.3 | schematic | vco |  |
| VCO V-to-F delay | none | ns | 3.19 | 2.35 | 3.56 | schematic | vco |  |
| VCO third harmonic at -3 dBFS swing | at most -45 | dB | -51.81 | -68.56 | -45.4 | schematic | vco | met |
| VCO count difference before 15 edges | at least 12 | edges | 14.46 | 14.19 | 14.88 | schematic | vco | met |
| VCO saturated frequency | at most 66 | MHz | 62.43 | 53.45 | 58.4 | schematic | vco | met |
| Quantizer clocks with a wrong count | at most 0 |  | 0 | 0 | 0 | schematic | quantizer | met |

### Stability and noise

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CMFB phase margin | at least 60 | deg | 80.33 | 85.58 | 75.03 | configured | cmfb | met |
| CMFB step overshoot | none | % | 0.9646 | 0.8587 | 1.018 | configured | cmfb |  |
| Gm-C DC gain | none | dB | 46.99 | 46.62 | 45.67 | configured | cmfb |  |
| Tail margin at 0.83 V input CM | none | mV | 100.9 | 115.9 | 51.36 | configured | cmfb |  |
| Thermal-noise SNR, 1 kHz to 1 MHz | at least 70 | dB | 72.34 | 73.13 | 71.7 | schematic | noise | met |
| Thermal-noise SNR, 10 Hz to 1 MHz | none | dB | 72.11 | 72.91 | 71.45 | schematic | noise |  |

### Model

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| SNDR in 1 MHz, -3 dBFS, lower of two tones | at least 62 | dB | not in this run | not in this run | not in this run | model | model | listed in signoff/pending |
| SNDR in 1 MHz, stretch | at least 68 (stretch) | dB | not in this run | not in this run | not in this run | model | model | not in this run |
| SNDR, tone just below 333 kHz | none | dB | not in this run | not in this run | not in this run | model | model | not in this run |
| SNDR, tone near 50 kHz | none | dB | not in this run | not in this run | not in this run | model | model | not in this run |
| Worst SQNR over 100 RDAC mismatch seeds | at least 62 | dB | not in this run | not in this run | not in this run | model | model | listed in signoff/pending |
| Smallest VCO count in a clock | none |  | not in this run | not in this run | not in this run | model | model | not in this run |
| Largest VCO count in a clock | none |  | not in this run | not in this run | not in this run | model | model | not in this run |
| Gm-C transconductance | none | uS | not in this run | not in this run | not in this run | model | model | not in this run |
| Gm-C DC gain | none |  | not in this run | not in this run | not in this run | model | model | not in this run |
| Gm-C load CL | none | pF | not in this run | not in this run | not in this run | model | model | not in this run |
| VCO V-to-F delay | none | ns | not in this run | not in this run | not in this run | model | model | not in this run |
| Mean code at +0.5 FS, model against loop | at most 2 | %FS | not in this run | not in this run | not in this run | model and transistors | agree | listed in signoff/pending |
| Loop mean code at +0.5 FS | none |  | not in this run | not in this run | not in this run | model and transistors | agree | not in this run |
| Model mean code at +0.5 FS | none |  | not in this run | not in this run | not in this run | model and transistors | agree | not in this run |
| Loop code deviation | none |  | not in this run | not in this run | not in this run | model and transistors | agree | not in this run |
| Model code deviation | none |  | not in this run | not in this run | not in this run | model and transistors | agree | not in this run |

### Logic and flow

| Figure | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Bench | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Sequencer bench failures | at most 0 |  | 0 | n/a | n/a | configured | logic | met |
| Sequencer outputs unknown after reset | at most 0 |  | 0 | n/a | n/a | configured | logic | met |
| Worst setup slack, slow corner | at least 0 | ns | not in this run | n/a | n/a |  | flow | listed in signoff/pending |
| Worst hold slack, fast corner | at least 0 | ns | not in this run | n/a | n/a |  | flow | listed in signoff/pending |
| Routing and DRC violations | at most 0 |  | not in this run | n/a | n/a |  | flow | listed in signoff/pending |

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

The open items stand in signoff/pending, which CI prints. When this was written it listed:

| Item | What is open |
| --- | --- |
| sndr_model, sqnr_mismatch, fault_model | the Python model's SNDR and mismatch rows, and the planted fault that moves a model figure |
| model_agreement, agree_bench | the agreement of the model with the transistor loop at +0.5 FS |
| flow_setup, flow_hold, flow_violations, logic_flow | the sequencer through the OpenROAD flow |
| production_trim | the production trim script, whose code the trim row must then take |
| datasheet | this document |
| vco_pole | the V-to-F delay of the VCO gives a pole near 50 MHz at tt, against 200 MHz in the plan |
| vco_mismatch | the f0 of VCO P against VCO N spreads with mismatch, and one trim word serves both |
| vco_crossed | at ss, -40 C, 1.62 V with resistors and capacitors low, the VCO misses the plan's frequency budget after trim |
| cm_error_mismatch | one mismatch sample puts the Gm-C output common mode just outside the plan's 5 mV |
| powerdown_hot_stretch | the power-down current at ff_hot misses its stretch row |

Each row of signoff/pending gives the figure and the run behind it. Rows of the results tables
that are on the list are marked in their status column.
