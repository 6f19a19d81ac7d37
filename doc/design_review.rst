Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. They worked cases by arithmetic and small loop models, and no circuit was simulated then.
A second set of cases was found later by reading the plan and the specification. Each finding is
listed below with the fix and the run that covers it. "Not built yet" means that the part is on
the pending list (signoff/pending) with the rule in its description.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - CLAMP fell 300 ns after EN while the bias was allowed 500 ns to start, and the 32 clocks
       before READY were the release transient itself, 3.8 to 9 % FS from the final mean at
       ss_cold and vin = +/-0.5.
     - N_BIAS = 40 clocks and N_SETTLE = 64 in rtl/sequencer.sv, bias start-up held to 300 ns,
       so the settle window is the last 32 of 64 settled clocks. READY comes 1.055 us after PD.
     - startup bench (start_ns) at every corner, loop bench settle_error_pct at ss_cold
   * - DR2
     - high
     - VCO tails fed from the constant-gm bias run 1.2 to 2.3 times faster at 125 C, and the
       phase count wraps at ff_hot.
     - VCO tail and trim currents from the temperature-compensated VBV of the bias cell.
     - ``make vco-drift`` (27 C code over ss and ff, -40/125 C, 1.62/1.98 V), loop bench at
       ff_hot
   * - DR3
     - high
     - A CMFB reference from VDD moves the VCO input common mode by 90 mV at 1.98 V, and the
       trim bench could not see it because it ran the VCO alone.
     - One VCM node (midpoint of VREFP and VREFN) for the CMFB, the clamp and both VCO V-to-I
       stages. The trim search runs bias, frontend (clamped) and vco together.
     - trim bench (f0_error_pct, code), loop bench f0_loop_mhz at vin = 0
   * - DR4
     - medium
     - At DC the VCO inputs carry the signal, so the summing node keeps 167 mV / A0 at
       +0.5 FS, a mean-code error of 69 % / A0 of FS.
     - Gm-C DC gain of 40 dB or more at every corner.
     - cmfb bench a0_db at every corner, loop bench at +/-0.5 FS at ff_hot
   * - DR5
     - medium
     - With the PDK's standard cells the quantizer alone is 2,280 MOSFETs, and one loop run
       takes about 25 minutes.
     - Compact quantizer cells (qdff, qlatch, qxor), one loop transient per corner and vin
       shared by every loop figure.
     - tests/test_size.py counts the flattened core, doc/loop_timing.md records one timed run
   * - DR6
     - medium
     - Dynamic flip-flops keep charge on floating nodes when the clock stops in power-down,
       and the gates after them draw tens of uA after a few ms.
     - EN low forces every dynamic node of the quantizer to a rail.
     - powerdown bench (2 us held), quantizer bench pd_nodes_off_rail (every gate-driving node
       of the quantizer at a rail with EN low, clock high or low)
   * - DR7
     - medium
     - The noise budget had no flicker, and a 25 um2 input pair gives 68.9 dB from 10 Hz.
     - Flicker included in the noise figure, input devices near 45 um2, large PMOS loads.
     - noise bench snr_db and snr_10hz_db at every corner
   * - DR8
     - medium
     - The summing-node common mode falls to about 0.86 V at ss_cold with slow VCOs, and the
       tail of a plain lvt pair leaves saturation.
     - Degenerated pair with a split tail, input CM 0.83 to 0.96 V, margin printed.
     - cmfb bench tail_margin_mv at ss_cold
   * - DR9
     - medium
     - An NMOS pair inverts, so a P-side load on the SP drain closes positive feedback and the
       loop latches at +/-15.
     - Signs of every path fixed: OP (to VP) is the drain of the SN device, a DP bit at 1 pulls
       SP down and VP down.
     - loop bench at vin = -0.5, 0, +0.5 (code follows input)
   * - DR10
     - medium
     - With PD low while VDD ramps, the sequencer's flops start anywhere and READY can be high
       while the bias starts.
     - PD must be high while VDD ramps (pin table, datasheet). PD resets every flop
       asynchronously.
     - logic reset test in Icarus, startup bench ramps VDD with PD high

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Status and fix
     - Covered by
   * - 1
     - After an overload a VCO above 50 MHz wraps its count, the feedback reverses and the loop
       can stay stuck until PD.
     - A row of the project's own, overload_recovery, runs the loop with the input at 1.5 FS
       until 800 ns and then at +0.5 FS. The first cut returns to within 1.7 % FS of the ideal
       code at every corner. The saturated VCO frequency itself was not measured on the first
       cut.
     - overload bench (tb/loop.sp with vstart = 1.5) at tt, ss_cold and ff_hot
   * - 2
     - The model's tone frequency was left open, so the SNDR row could pass with the VCO's third
       harmonic out of band or far below the loop gain.
     - The model bench runs a -3 dBFS tone at bin 217 of 65536 (331.1 kHz, its third harmonic
       at 993 kHz) and at bin 33 (50.4 kHz), and sndr_db is the lower. The 331 kHz tone is the
       lower at every corner, and on the second-cut Gm it missed 62 dB at ff_hot (59.9 dB, 62.8
       once the stopped-ring levels left the VCO fit). The pair's degeneration went from 3.8 to
       1.35 kOhm, which doubles Gm (doc/model.md, doc/failures.md).
     - model bench (sndr_model, sqnr_mismatch) at every corner
   * - 3
     - The production trim count was undefined, and the trim row bypassed the script that will
       set the code.
     - scripts/production_trim.py maps sum(DP) + sum(DN) over 32 clocks after READY, at zero
       input and code 16 with the clamp released, to the code, and fails on a count outside
       the trim range or one that is not a whole number. The trim bench reads that count from
       the loop deck, takes the script's code and judges the released loop's frequency at that
       code (doc/trim_timing.md, doc/trim_release.md). The model bench takes its code the same
       way.
     - trim bench (vco_trim) at every process; tests/test_production_trim.py
   * - 4
     - A floating node in power-down drifts over milliseconds, so a 2 us hold sees leakage only.
     - A hold of milliseconds made the powerdown transient too slow for CI, so the bench holds
       2 us and also solves the DC operating point with PD high and the clock stopped low and
       high (see the last table, row 4).
     - powerdown bench (powerdown_current, powerdown_current_hot)

Review of the first cut
-----------------------

The first cut (whole core as schematic transistors at the three corners) was read as a design
review reads it: netlists, benches and the waveforms of one CI run. The repairs below went into
the second cut. Figures name the bench and corner that made them; "tt / ss_cold / ff_hot" lists
the three locked corners in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 30 38 27

   * - Id
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - FC1
     - The trim DAC fed PB beside the V-to-I pair, so the ring current spanned 4 to 20 uA,
       full scale was reached only at full steering and a -3 dBFS tone compressed (third
       harmonic -26.4 dB, reach 9.1 counts, saturation 42 MHz at tt).
     - The trim DAC is the split tail of a degenerated lvt pair (9 kOhm between the sources),
       and a fixed current is taken out of PB so the pair swings a smaller fraction of its
       current. That second cut missed the third harmonic at ff_hot. The third cut adds about
       0.9 kOhm in each source of the pair, a supply-rising share of the ring current and a
       starving ratio of 3 (FC1b), three recorded attempts (doc/attempts/vco_linearity.md).
       The vco bench's third harmonic moved by up to 2.7 dB with its simulator settings, so it
       now runs reltol 1e-5 with a 10 ps step (doc/vco_bench.md). Third harmonic -51.8 /
       -68.6 / -45.4 dB, reach 14.5 / 14.2 / 14.9, saturation 62.4 / 53.4 / 58.4 MHz, Kv
       132 / 118 / 110 MHz/V with the 27 C codes 14 / 23 / 7. The ff_hot margin (0.4 dB) is
       smaller than the 0.8 dB between the two tightest settings tried. The V-to-F delay is 3.2
       / 2.4 / 3.6 ns (pole about 50 MHz at tt against 200 MHz in the plan), listed. Bit 0 of
       the trim DAC is now half a unit on each side, so every trim step is 0.5 to 0.8 MHz.
       With code 16 the ss_cold VCO runs near 18 MHz, and the overload row there reads
       2.5 % FS (limit 3), against 0.78 on the second cut.
     - vco bench rows vco_linearity, vco_reach, vco_saturation at every corner; trim bench;
       loop and overload benches at every corner and input
   * - FC1b
     - VCO common frequency drifts with supply and temperature (first cut -17.8 % with the
       27 C code at ff, 125 C, 1.98 V).
     - Third attempt: the NMOS starve devices carry three times the PMOS current, so most of
       the period is a rising edge reaching the next NMOS threshold, and a 220 kOhm resistor
       from PB (open in power-down) returns a share of the ring current that rises with VDD
       and heat. Worst -9.7 % with the 27 C code (ss, -40 C, 1.62 V) and +30.2 % at code 16
       (ff, -40 C, 1.62 V), within the budgets of 15 and 35 % (doc/attempts/vco_supply_drift.md).
     - ``make vco-drift`` (doc/vco_drift.md)
   * - FC2
     - The loop rows judged a 64-clock mean only, so a loop toggling between large codes passed.
     - Rows of the project's own, loop_count_min >= 1 and loop_count_max <= 14, at every corner
       and input, and the code rms printed. Near full scale the loop is recorded at -0.9 and
       +0.9 FS at ss_cold and ff_hot.
     - loop bench; ``make loop-extremes`` (doc/loop_extremes.md)
   * - FC3
     - The start-up row judged each bias node against its own final value, so a Vgs/R loop
       stuck in its zero state passed.
     - A case counts as started only once VBN and VBV are within 2 % of their final values and
       both unit currents (bench replicas) within 10 % of the DC solution at that corner. With
       the start-up devices disabled the bench gives 780 ns at tt and the row fails. The VCOs
       are held disabled in this bench, because a running ring has no DC solution. Start-up
       228 / 288 / 201 ns in the CI run of commit 20f2b0c.
     - startup bench (bias_startup at every corner)
   * - FC4
     - The loop deck ran the default reltol, while a VCO deck moved by over 10 % with it.
     - None needed: on a 0.75 us slice at tt the landed deck agreed with gear at reltol 1e-4
       and 50 ps within 0.3 % in f0 and one count in 24 clocks. The new setting (sine clock,
       reltol 1.5e-3) gave the reference's f0 and mean exactly, and with the second-cut VCO and
       the drawn frontend it reads 1.0 % above the reference in f0 (about one edge over the
       13 settled clamped clocks) and one count in 24 clocks in the mean. ngspice runs any deck
       with an event-driven instance at trtol 1; with xtrtol 3 or 7 the sampling flip-flops
       missed ring edges (f0 19.2 and 12.0 MHz), so that rule stays.
     - slice tables in doc/loop_timing.md (``scripts/loop_slice.py``)
   * - FC5
     - The CMFB margin came from a source in series with VCM, a path with feed-forward.
     - A Tian probe between CMO and CMG, brought out as two pins and joined in norsigma_core,
       and a step at the same place. The nulling resistor now ends on CMG, so every
       common-mode loop passes through the probe. 81.6 / 86.7 / 76.4 deg on the schematic,
       80.3 / 85.6 / 75.0 deg extracted, step overshoot 1 % or less.
     - cmfb bench (cmfb_stability, both configurations)
   * - FC6
     - A loop run cost 19 core-minutes and CI took 99 minutes on 8 cores.
     - A sine clock (no breakpoints) and reltol 1.5e-3, checked on the slice. A run takes
       130,000 iterations at tt against 177,000. A looser truncation tolerance was tried and
       dropped, because ngspice holds any deck with an event-driven instance at trtol 1 and the
       sampling flip-flops missed edges without it. The trim bench now runs two to four short
       trap runs a corner in place of a seven-code gear search (doc/trim_timing.md), about a
       seventh of its cost. A settling count of 48 clocks was tried and reverted, because the
       ready_settled window at ss_cold then fell inside the pi network's RB settling
       (3.9 % FS). A whole ``.ci/run`` on a clean clone of commit 20f2b0c took 23 min 19 s on
       8 cores, with loop runs of 8 to 9 minutes side by side.
     - doc/loop_timing.md, doc/trim_timing.md; the measured CI time in the README
   * - 4 (second review)
     - A floating node in power-down drifts over milliseconds.
     - The powerdown bench solves the DC operating point with PD high and the clock stopped low
       and high, checks that each converged with EN low and CLAMP high and with the core's own
       EN, ENB, CLAMP and CLK buffers at their rails (a solution with them at mid-rail once
       read 0.54 A, doc/failures.md), and reports the largest of these and the transient:
       0.047 uA (op) and 0.25 uA (transient) at tt, 39.8 uA at ff_hot. The DC solutions agree
       with the transients, so no node floats.
     - powerdown bench (powerdown_current, powerdown_current_hot)
   * - Mismatch
     - Four loop samples at tt were the only mismatch runs.
     - ``make mismatch`` runs 30 fixed-seed samples of the cmfb and vco benches
       (doc/mismatch.md). One sample put the output common mode 5.28 mV off VCM against the
       5 mV budget. The CMFB's poly degeneration resistors set most of it, and at twice their
       area the same draws give 3.74 mV at worst (doc/attempts/cm_error_mismatch.md). The f0
       of VCO P against VCO N spreads by 12.4 % sigma (worst 26.2 %), and
       one trim word serves both, so the difference is not trimmed. The loop forces f_P - f_N
       and its mismatch samples hold, but the count ranges shift. That one is listed.
     - ``make mismatch``; signoff/pending (vco_mismatch)
   * - Unit cells
     - The VCO stage and the RDAC unit were written out 15 times device by device.
     - ``vco_stage`` and ``rdac_unit`` are subcircuits instantiated 15 times, each instance with
       its own mismatch draw.
     - tests/test_size.py; every loop run
   * - Crossed
     - The corners crossed within the specification's ranges were never run.
     - Every block's shortest bench ran once at four crossings (doc/crossed_corners.md). Every
       locked row holds there. A die is trimmed at 27 C and 1.8 V, so the vco bench runs at the
       code that the trim bench finds at each crossing (14, 14, 19, 11), and its third
       harmonic, reach and saturated frequency hold there (saturation 66.0 MHz at ff, -40 C,
       1.62 V, met with no margin). Its frequency misses the plan's +/-15 % budget at ss,
       -40 C, 1.62 V with res and cap low (20.8 MHz). It is listed.
     - ``make crossed``; signoff/pending (vco_crossed)
   * - Model
     - The SNDR rows had no bench, and a model fed by nominal values would not see the drawn
       frontend or the VCO's measured bend.
     - tb/model_bench.py measures every parameter at the corner from block runs of the
       extracted frontend (OP and ON brought out as pins from their layout labels), the CDAC,
       the RDAC with the kit's mismatch, .noise and the VCO bench at the production code. The
       model's SNDR on the second-cut Gm fell short at ff_hot on the VCOs' third harmonic near
       1 MHz, so the Gm was doubled (doc/model.md). A fit through the stopped-ring levels of
       the VCO sweep had read 55.7 dB at ss_cold (doc/failures.md).
     - model bench (sndr_model, sqnr_mismatch), agree bench (model_agreement) at every corner
   * - Model fault
     - A planted circuit fault must move a figure of the model.
     - cdac_unit_tenfold (every CDAC unit at ten times its area) takes the model's SNDR from
       71.4 / 74.7 / 67.6 to 43.4 / 61.5 / 66.1 dB at tt / ss_cold / ff_hot. The first
       candidate, CC at a tenth of its area, left it at 71.8 / 75.0 / 68.2 dB, because in band
       the integrator reaches the VCO through RB. It stays as a listed miss.
     - signoff faults (cdac_unit_tenfold, cc_tenth)
   * - Spectrum
     - The model had not been held against a transistor spectrum.
     - ``make spectrum`` runs the whole loop at tt for 1,024 clocks after READY with a -3 dBFS
       tone and the model on the same record (doc/spectrum.md). The transistor record reads
       65.4 dB in band against 76.0 dB for the model, mostly a third harmonic 9.6 dB higher.
       The analysis so far is in doc/spectrum_gap.md, and the gap is listed.
     - ``make spectrum``; signoff/pending (spectrum_gap)
   * - Flow
     - The sequencer had not been through the flow.
     - flow/run.sh takes rtl/sequencer.sv through the stock ORFS flow (sky130hd) to a routed
       layout with the slow and fast Liberty and a 5 % derate, and flow/sta.tcl times each
       corner alone on the routed database.
     - flow bench (flow_setup, flow_hold, flow_violations)
   * - Drawn
     - The frontend was schematic only.
     - Drawn in Magic Tcl (layout/frontend.tcl), DRC and LVS clean, extracted with capacitance
       and simulated in every bench of both configurations. A planted layout fault
       (pair_drain_swap) is caught by LVS.
     - signoff/frontend.toml; every bench of signoff/norsigma.toml

Review of the model landing
---------------------------

The landing that brought the model, the agreement bench, the production trim, the flow and the
datasheet was read as a design review reads it, with the CI run of commit 3f88a09 on a slow day.
Figures name the run that made them. "Not met" rows stay in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 38 27

   * - Id
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - The SNDR rows passed on a model 10.6 dB above the only transistor record (tt, code 16,
       loop deck settings), mostly a third harmonic. Doubling the VCO bend in the model took
       ff_hot from 69.1 to 62.2 dB, so the circuit at ff_hot may sit below 62 dB.
     - Not fixed yet. scripts/ring_stray.py measures how far each ring's counts stray from its
       curve in a loop run, with tests, and the loop deck takes its reltol and step cap as
       parameters, so `make spectrum` runs tighter than the CI rows. The 4.6 us slices that
       choose the setting and the ff_hot spectrum at code 7 were started and stopped before
       they ended (doc/loop_timing.md, doc/spectrum_gap.md). The ff_hot spectrum at code 7 was
       started again at reltol 5e-4, a setting not yet checked by a slice, and was stopped
       unfinished by the work session's end; its next start ran to its end (below). The 4.6 us slice at the
       loop deck's settings has run to its end: its rings stray 4.05 and 4.66 edges from their
       bench curve, while the vco deck's rings driven by that slice's VP and VN stray 1.64 and
       1.69 at the vco deck's settings and 2.46 and 2.00 at the loop deck's
       (scripts/driven_ring.py, doc/vco_loop.md). So the settings alone give about half the
       loop's straying; the rest comes from what the loop adds to the ring (most likely the
       clocked quantizers on the phases), and whether it is the circuit's is not yet known.
       The reference slice has not been run through the same analysis.
       The ff_hot spectrum at code 7 and reltol 5e-4 ran to its end: 64.4 dB in band on the
       transistors (64.1 with the .noise estimate) against 69.8 dB for the model on the same
       record (doc/spectrum.md), so the circuit at ff_hot sits above 62 dB at those settings,
       not near 58, and the model still reads 5.5 dB above it. No record at settings shown to
       follow the bend exists yet.
     - ``make spectrum CORNER=ff_hot CODE=7``; signoff/pending (spectrum_gap)
   * - R2
     - The model had no VCO mismatch, while the f0 of VCO P against VCO N spreads 12.4 %
       sigma and one trim word serves both.
     - The model draws each seed's f0 and Kv offsets of each VCO from the measured spread
       (12.4 % and 3.8 % sigma of P against N), and the model bench prints the worst SNDR over
       100 seeds with RDAC and VCO mismatch and every noise on, held at 62 dB by a row of our
       own: 68.5 / 73.8 / 63.6 dB at tt / ss_cold / ff_hot in the CI run of 4a86e87. At ff_hot
       that is 1.4 dB short of the 65 dB margin, set by the VCO offset along the rings' bend
       (scripts/sndr_terms.py). One sizing attempt of the current-setting devices halved the spread (5.2 % sigma
       over 15 samples) but ran 25 % fast at ff_hot and settled late. A second (a 1:1 offset
       mirror at L = 1) gave 9.4 % sigma over 30 samples, moved the ff code to 6 and left the
       ff_hot third harmonic at -45.01 dB, so the cell stays at the third cut
       (doc/attempts/vco_mismatch.md). The CI run of 49f2c11 reads 68.2 / 70.1 / 63.7 dB, that of
       3991675 (VCO P alone, VCO N mirrored) 68.3 / 73.9 / 64.9 dB (doc/model.md).
     - model bench (sndr_mismatch); signoff/pending (vco_mismatch)
   * - R3
     - The ring's edges come at unequal spacing, while the model counted edges at equal
       spacing.
     - The vco bench prints odd_edge_fraction, the odd edge's place within an edge pair at
       zero input (tests with known spacings, inverted and swapped phases). The model places
       the odd edge of every pair there (0.288 / 0.317 / 0.180), and the agree bench prints the
       code deviation of the model beside the transistors': 0.87 against 0.87, 0.60 against
       0.64 and 0.95 against 1.10 at tt / ss_cold / ff_hot in the CI run of 4a86e87, where the
       landed model read 0.70, 0.53 and 0.75 (doc/vco_loop.md, doc/model.md). The vco deck with
       the quantizer cells on the phases, clocked at 100 MHz (``make vco-loop``), reads the same
       f0, Kv, reach, saturated frequency and odd edge within 0.1 % and the same third harmonic
       within 0.2 dB at tt and ff_hot, so the model keeps the bare deck's curves. Driven by
       the VP and VN of a 4.6 us loop slice with a tone at tt, the bare rings follow their
       static curve within 1.6 to 1.7 edges over 352 clocks at the vco deck's settings (the
       count's own quantization) and 2.0 to 2.5 at the loop deck's, against 4 to 5 for the
       loop's own rings (scripts/driven_ring.py, doc/vco_loop.md); the driven ring with the
       quantizers on its phases, ss_cold and ff_hot were not run.
     - vco and model benches at every corner; agree bench (loop_code_std, model_code_std)
   * - R4
     - CI took 3 h 17 min on a slow day and ended SIGNOFF FAIL on time-outs: the vco bench
       (10 minutes) at every corner, and both model faults past signoff's 60 minutes.
     - The model bench takes the 27 C code from the table of tb/vco.py, and a row of our own
       (trim_code_table) fails CI when the trim bench's production count gives another code,
       which removes a loop run from every model run, faults included. The agree bench runs
       the vco deck at the settings that hold f0 and Kv. The vco deck's sweep levels are 80 ns
       in place of 120. trim_tail_double is aimed at vco_saturation, on the vco bench, which
       sees the slip at a fraction of the trim bench's cost. The model's figures come from one
       batched run of every lane. Every bench's minutes is three times its longest loaded time.
       A trim code changed partway through one loop run was tried and dropped
       (doc/failures.md). The measured cut is in doc/loop_timing.md. That change did not land:
       its spec group took 6,160 s on the landing machine and the fault group took it past
       7,200 s. The vco deck, which runs fifteen times in a CI run, now runs at reltol 3e-5 with
       a 20 ps cap (half its iterations, the third harmonic within 0.2 dB of the tight deck),
       the model's clock loop runs about 1.8 times faster with equal figures, and the tests run
       beside signoff. The clean-clone CI run of 49f2c11 spent 32.1 loop-run equivalents (42 to
       45 % below the review's) and took 2 h 24 min on a slow day with other runs beside it,
       still past 60 minutes and near the landing limit without them. It did not land either:
       spec group 6,059 s, then the fault group ran out the 7,200 s, because signoff gives each
       fault a quarter of -j and each model fault took two rounds. signoff now runs with -j at
       one and a half times the cores, so each fault runs its corners at once, and the vco, model
       and agree benches run VCO P alone (doc/vco_bench.md). The clean-clone CI run of 3991675
       took 8,158 s with two of our runs beside it (faults 569 s against 1,682 s, 29.75
       loop-run equivalents), about 6,700 s alone: inside the landing limit by 7 %, not within
       60 minutes, which the 25 loop-deck runs hold out of reach on a slow day
       (doc/attempts/ci_time.md, pending row ci_time).
     - scripts/bench_cpu.py on the CI run; the CI time in the README
   * - R5
     - Doubling Gm used most of the loop's margin against its own gain: the counts reach 0
       and 15 near 1.8 times the present Gm at ff_hot.
     - The model bench prints gm_margin, the largest scale of Gm at which the SNDR run's tone
       keeps every count within 1 to 14, at every corner: 1.80 / 2.55 / 1.55 in the CI run of
       4a86e87, 1.85 / 2.50 / 1.55 in that of 49f2c11. Margin for SNDR is to come from the VCO's linearity, not from more Gm.
     - model bench (gm_margin) at every corner
