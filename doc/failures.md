# Design failures

Each failure met while designing the first-cut transistors, with its cause and the fix that
went in. Blocks are in the order of the signal path.

## Front end (gmc, follower, pinet)

- **Tail sinks in triode at 0.83 V input CM.** The sinks at the unit overdrive left about
  -8 mV of Vds margin. A local low-overdrive bias (VBT) for the sinks and a wider pair (W/L 180)
  fixed it.
- **CMFB out of range at 1.62 V.** The pfet_01v8 loads have a threshold near 1.06 V at ss_cold,
  so the CMFB output sat near 0.5 V. The loads and the CMFB mirror are pfet_01v8_lvt now.
- **Low DC gain.** The plain lvt pair gave A0 of 38 to 41 dB. A cascode with a fixed diode-stack
  gate was in triode at ff_hot, so the cascode gate now follows a replica of the pair's source.
- **Noise set by tail flicker (66.5 dB).** In a split tail the sink noise reaches the
  differential output directly. The sinks are 500 um2 at a higher overdrive.
- **Outputs slewed off VCM at clamp release.** Forcing both OP and ON to VCM left the CMFB
  to integrate its own offset and its output railed. The clamp now shorts OP to ON and lets the
  CMFB hold their common mode.
- **Clamps open at ss_cold.** Standard-threshold gates barely conduct at 0.9 V from a 1.62 V
  supply. The clamp switches are lvt.
- **Slow wake.** 24 pF of sink gates on a 10 uA diode took over 1 us to charge, and the tails
  started before the CMFB, so the outputs fell by 0.7 V. A 40 uA VBT diode, smaller sinks and a
  CMFB run from VBN brought settling under 300 ns.
- **Slow bias start.** Large CMFB sinks on VBN (400 um2) slowed the bias cell's own start. They
  were removed.
- **CM offset of 18 mV sigma.** In a split-tail degenerated CMFB the sink mismatch times the
  degeneration becomes offset. Shared CMFB tails and a half-scale load-replica mirror give
  2 mV sigma.
- **Extra integrator zero.** A nulling resistor in series with each Miller capacitor put a zero
  near 15 MHz into the integrator. One nulling resistor at the common node avoids it.

## Resistor DAC

- **Drivers too weak.** With the PMOS well at VDD and sources 0.6 V from the rails, body effect
  gave 1.5 to 2.8 kOhm against a 500 Ohm budget. The drivers are lvt, with the PMOS well on
  VREFP.

## Bias and VCO

- **Plain PMOS mirrors had no headroom.** A pfet_01v8 w=4 l=1 carries only 6 uA at
  Vgs = -1.2 V, so every mirror moved to pfet_01v8_lvt. The lvt device needs L >= 0.35, so the
  power-down clamps stay plain pfet.
- **Bad model bins.** At ss a pfet w=0.42 l=20 fails the BSIM parameter check, and at ff so does
  a pfet_lvt w=0.55 l=1. They became l=8 and w=1.1 l=2.
- **Second current loop stuck at zero.** The Vgs/R loop of the VCO current has a stable zero
  state, and VBV stayed low until about 500 ns, which left the trim frequency 25 % low. A 0.5 uA
  sink from the running reference now pulls it out, and both currents settle in about 100 ns.
- **Ring frequency moved with the simulator settings.** The same deck gave 22.0, 25.7 and
  24.4 MHz with the default reltol. The trim and drift decks run gear, reltol = 1e-4 and a 50 ps
  maximum step.
- **Trim range missed ss.** Code 31 reached only 24.5 MHz at ss with res high. The starve
  devices went from w = 0.8 to 0.9, about 12 % more ring current.
- **Slow NB node.** NB ran at a fifth of the ring current, which put its pole near 50 MHz. It
  now runs at the full sum, for 10 uA more a VCO.
- **Frequency falls as VDD rises.** Equal starving makes every node swing the full rail, so the
  period goes as VDD over I, and the 27 C code misses its drift budget at ff. One attempt is
  recorded in doc/attempts/vco_supply_drift.md, and the item is on the pending list.

## Quantizer and control

- **Clock NAND drew from VDD in power-down.** With the clock input on the output side of the
  NAND stack, a running clock pumps the stack node from VDD. EN is on the output side now, in
  ctrl and in the quantizer.
- **Power-down current needs a stopped ring.** The sampling flip-flops' first stage is
  transparent with EN low, so a phase that still toggles draws current. The VCO holds every PH at
  a rail in power-down.
- **Bench window narrower than the flip-flop's setup shift at ss.** The sampling point moves more
  than 100 ps ahead of the clock crossing at ss, so one clock read 7 edges against 8. The
  quantizer bench excludes edges within 200 ps of the clock and still checks the running total.

## Benches

- **cmfb bench outputs railed under mismatch.** With the integrator open, a mismatch sample
  drives the outputs to a rail. The bench closes a DC servo below 1 uHz on VP - VN only.
- **Powerdown bench too slow for a millisecond hold.** A 2.5 ms hold with the clock stopped
  low and then high was meant to show floating nodes, but the run had not finished after 20
  minutes at tt. The bench holds 2 us, and the longer case is on the pending list.
- **A gated clock source kept the time step small.** A pulse source multiplied by a gate still
  sets a breakpoint at every edge. The powerdown clock is a pulse source with a cycle count.
- **Logic fault voided instead of caught.** The sequencer bench reported each miss with
  $error, and signoff voids a run whose output says ERROR, so the planted clamp_late fault gave
  no figure at all. The benches print their misses as plain lines now and end with the count.
- **Loop bench took over 15 minutes.** The transient's print step of 20 ps also set its largest
  time step, so ngspice took at least 86,500 points. The step is 1 ns now, and edges still get
  small steps from the truncation-error control.

## Layout

- **Gate bar shorted a multi-finger switch.** For a gate shorter than 0.26 um with several
  fingers, the kit's MOSFET generator alternates the poly contacts between the top and the
  bottom of the device, so a gate strap drawn across the middle of their extent shorted drain,
  source and gate (LVS reported VDD shorted to ENB). The 0.15 um switches are drawn as single
  fingers now.

## Common-mode loop

- **CMFB margin read from the wrong loop.** The first cut gave 80.5 deg from a source in series
  with VCM, which also feeds the cascode replica and the clamps, so that loop gain carried a
  feed-forward path. A Tian probe between CMO and CMG then gave no margin at all (its phase rose
  from +27 deg at 1 kHz to +210 deg at 10 MHz), and a 10 mV step at the same place overshot by
  36 to 37 %. Both came from the nulling resistor XRZ, which ran from the Miller caps to CMO, so
  the Miller path closed a second loop beside the probe and the step reached CMO through it
  before the loop answered. XRZ now ends on CMG. The closed circuit is unchanged, because CMO
  and CMG are one net in norsigma_core, and every common-mode loop now passes through the probe.
  The probe reads 75.0 to 85.6 deg and the step overshoots by 0.9 to 1.0 % on the extracted
  frontend (`signoff run signoff/frontend.toml`, tt, ss_cold and ff_hot), and 76.4 to 86.7 deg
  with 0.3 to 0.4 % on the schematic (`signoff sim signoff/norsigma.toml cmfb`), so no device
  of the compensation needed a new value.

## VCO, second cut

- **Trim DAC beside the pair.** The first cut added the trim current at PB, beside the V-to-I
  pair, so a -3 dBFS tone swung most of the pair's own tail: the third harmonic of f_P - f_N
  was -26 dB, the count difference reached only 9.1 and the ring saturated at 42 MHz (tb/vco.sp
  on the first-cut cell, tt). The trim DAC is now the pair's split tail, res_high_po between the
  sources sets Kv, and a fixed current taken out of PB lets the VIN side run at about 1.4 times
  the ring current.
- **Short ring devices widen the process spread.** With the ring mirror and starve devices at
  L=0.5 the PB pole moved near 180 MHz, but code 31 reached only 24.0 MHz at ss (27 C, 1.8 V,
  res high), outside the trim range. The ring devices are back at L=1.
- **PB diode out of headroom at ss_cold.** Halving the ring mirror widths for speed left PB at
  0.58 V at ss_cold, so the pair ran in triode: Kv fell to 73 MHz/V and the ring saturated at
  32 MHz. The diodes are W/L 4 again and the NB pass device is w=2.
- **Bad model bin.** pfet_01v8_lvt w=0.55 l=1 fails its Pclm check at ff, so the starve device
  is l=1.09.

## Loop and its checks

- **Settling count too short at ss_cold.** The sequencer's settling count was cut from 64 to 48
  clocks to shorten every loop run, because the loop settles within two clocks of the clamp
  release at tt. At ss_cold and +0.5 FS the ready_settled figure rose from 0.94 to 3.9 % FS,
  because the pi network's RB pole (about 300 ns) was still settling in the 32-clock window.
  N_SETTLE stays at 64.
- **Planted trim fault no longer caught.** With the trim DAC in the tail, the old slip (half the
  MSB bank) still left the 23 units that ss needs, so vco_trim passed. Wiring the MSB switches to
  T3 was tried next and dropped: code 31 still reached 29.2 MHz at ss, so the search could land
  near 25 MHz. A tail-base pair at half width failed at ss_cold as meant (17.4 MHz at code 31),
  but at tt it stopped the ring at code 0, and a bench that cannot measure is an error rather
  than a catch. The planted fault is now the tail-base pair at twice its width, which runs the
  ring above 38 MHz even at code 0 (trim bench at tt and ss_cold, 55 to 78 % off).
- **Start-up reference that did not converge.** The start-up bench judges the bias against its
  DC solution. With both VCO rings enabled, the operating point failed at tt and ss_cold on the
  extracted frontend (gmin and source stepping both failed) and ngspice fell back to a
  transient solution near zero current, so start_ns read 780 ns. A running ring has no
  operating point. The bench now holds the VCOs disabled, whose tail and trim gates load VBV the
  same, and starts the solver from the running state of the bias loop.
- **VCO bench accurate in frequency but not in bend.** The vco bench ran gear at the default
  reltol with a 100 ps step, checked only on f0, Kv and the saturated frequency. Its third
  harmonic read up to 2.7 dB better than tighter runs (ff_hot -44.4 against -43.9 dB on the
  second cut, and -46.6 dB with longer levels), because a frequency error that depends on the
  ring current looks like a bend. The bench now runs reltol 1e-5 with a 10 ps step
  (doc/vco_bench.md), and the attempts were measured again at those settings.
- **False power-down operating point.** With the third-cut VCO the power-down DC solution with
  the clock low at ff_hot needed gmin stepping and ended with the ctrl buffers at mid-rail and
  0.54 A from VDD, a solution that satisfies Newton's test but not the circuit (the same deck
  with the second-cut VCO, or without signoff's start-up settings, gave 39.7 uA). The bench now
  seeds Newton at the buffers' power-down levels with .nodeset and rejects any solution whose
  core EN, ENB, CLAMP or CLK sits away from its rail.
- **Uneven trim steps.** Bit 0 of the trim DAC was one unit on SA, while every higher bit
  splits its units over SA and SB, and an SA unit moves f0 about four times as much as an SB
  unit. The odd steps were about 1 MHz and every carry out of bit 0 about 0.2 MHz, so the
  trimmed error could reach about 2 %. Bit 0 is now half a unit on each side.
- **Crossed trim bench without the frontend.** tb/crossed/crossed.toml still listed gmc,
  follower and pinet after the trim bench stopped including cells/frontend.spice, so its trim
  runs failed at every crossing with an unknown subcircuit. It lists frontend now.
- **SNDR short at the band edge.** The first model runs on the second-cut Gm gave 59.9 dB at
  ff_hot against 62 for the tone just below 333 kHz (62.8 dB on a short run once the fit below
  was fixed), while the 50 kHz tone read 71 dB. Runs with linear VCO curves reached 72 dB, so
  the VCOs' third harmonic near 1 MHz set it, where the loop gain ahead of the VCOs is lowest.
  The pair's degeneration resistor went from 3.8 to 1.35 kOhm, which doubles Gm, and the model
  then gives 67.6 dB at ff_hot with the loop still stable at the measured V-to-F delay
  (doc/model.md).
- **Stopped-ring levels in the VCO fit.** The vco bench's sweep reaches -250 mV, where a ring
  stops (0 Hz, and at ss_cold already at -170 mV). The model bench passed these levels to the
  model's fifth-order fit, which bent the whole curve to meet the kink, and the ss_cold SNDR
  read 55.7 dB against 72.5 without them. Levels where a ring stopped are now left out of its
  table, and the model carries the curve on along its end slope down to 0 Hz.
- **A planted fault the model did not see.** The pi network's coupling capacitors drawn at a
  tenth of their area (tests/faults/cc_tenth.patch) left the model's SNDR at 69.1 dB at tt on
  the second-cut Gm, because within the band the integrator reaches the VCO through RB, and CC
  only shapes the response above the RB pole (near 0.5 MHz). The fault stays listed as a miss,
  and a CDAC unit drawn at ten times its area (cdac_unit_tenfold) is the model's fault.
- **A minute for a ring's operating point.** The first model block deck carried both VCOs on
  VP and VN, and every point of its DC sweep failed gmin and source stepping and fell back on a
  transient operating point (5.6 minutes for the deck). The VCO inputs now sit only on a
  separate deck with one AC run.
- **A planted fault that crashed the trim bench.** With trim_tail_double the production count
  at code 16 folds (the ring runs above 50 MHz) and reads in range, the bench picked code 31,
  and the released loop count folded again, so its check against the clamped ring stopped the
  bench with an error. signoff counts a crash as no catch. The bench now keeps the clamped
  frequency when the ring runs beyond what a count can read, and an out-of-range count gives
  the end code's figure, so the row fails on its figure (149 % at tt).
- **CMFB common mode under mismatch.** One of 30 samples put the Gm-C output common mode
  5.28 mV from VCM against the plan's 5 mV. Larger sense pairs or a larger mirror did not help;
  the CMFB's poly degeneration resistors set it, and at twice their area the worst sample reads
  3.74 mV (doc/attempts/cm_error_mismatch.md).
- **A trim code changed partway through one loop run.** To save the trim bench's second loop
  run, the trim pins were moved with `alter` at 1.44 us in the same transient and 32 more
  clocks were counted after ten clocks of settling. The code matched at every corner, but the
  released count read +0.4, -1.3 and +2.9 % off the two-run figure at tt, ss_cold and ff_hot,
  because the step on the trim pins moves the VP and VN common mode, which recovers through the
  RB pole (about 370 ns). Settling it would cost as much as the second run, so the bench keeps
  two runs (doc/trim_timing.md).
- **Time-outs set on a fast day.** The vco bench's 10 minutes and the model bench's 60 ran out
  on a day when a loop run took 44 minutes with eleven jobs on eight cores, so the whole
  landing failed. Every bench's minutes is now three times its longest time measured under load.
- **A matched VCO that ran fast when hot.** The first attempt at matching VCO P and VCO N gave
  the offset mirror and the NB diode longer channels (XMOD at L = 8 against XMOS at L = 4, XMND
  at L = 1 against the ring's L = 0.5). It halved the f0 spread at tt, but mirrors of unequal L
  change their ratio from 27 to 125 C, and the ring ran 25 % fast at ff_hot (reach 11.46,
  saturated 67.13 MHz). The cell went back to the third cut; a mirror keeps one L on both sides,
  and ff_hot is run first (doc/attempts/vco_mismatch.md).
- **A late offset-mirror node.** The same attempt put 36 um2 of gate on PS, discharged after
  power-down by XMOB's 1.8 uA alone, so PS settled only near 500 ns and the first levels of the
  vco bench read Kv of the two VCOs 3.7 % apart with no mismatch. Less gate on PS or more
  current in XMOB is needed before the next attempt.
- **A landing past the CI limit.** The CI of the model landing's follow-up ran its spec group in
  6,160 s on a slow day, and the fault group, which reruns the model bench at three corners for
  each model fault, took it past 7,200 s, so nothing landed. The vco deck, which runs fifteen
  times in a CI run, now runs at half its iterations, and the tests run beside signoff
  (doc/loop_timing.md).
- **Cheap vco settings that flattered the bend.** With the vco deck's step cap at 50 to 200 ps
  the third harmonic at ff_hot read up to 0.8 dB better than at 10 ps, where the row has 0.5 dB
  of margin. The step cap sets the cost, so the deck keeps a 20 ps cap and takes reltol 3e-5,
  which reads within 0.2 dB of the tight deck (doc/vco_bench.md).
- **A charge tolerance that broke the loop deck.** chgtol at ten times its default took the
  loop slice's timepoints to a third but its iterations only to 0.8, read f0 4.8 % low and
  doubled the code rms, as the TSPC flip-flops missed ring edges. The loop deck keeps the
  default (doc/loop_timing.md).
- **A long offset-mirror output out of saturation.** A matching candidate took XMOS to l = 4 at
  W/L 1.25. At ff_hot and VIN 0.1 V below VCM its Vds - Vdsat fell to -0.15 V, and the third
  harmonic read -41.5 dB against -45. XMOS stays at w = 8, l = 1, and attempt 2 made XMOD a copy
  of it (doc/attempts/vco_mismatch.md).
- **Gate area on VBV against the start-up.** The same candidate put the tail pair and XMOB as
  series stacks of L = 1 devices, about 40 um2 more gate per VCO on VBV, and the bias start-up
  at ss_cold went to 343 ns against 300. Attempt 2 left the tail alone and shrank the bit 0
  trim units to make room for the larger XMOB.
- **Matching that cost the bend's margin.** Attempt 2 (a 1:1 offset mirror at L = 1) took the
  f0 spread of P against N from 12.4 to 9.4 % sigma only, widened the 27 C process spread so the
  ff code moved from 7 to 6, and left the ff_hot third harmonic at -45.01 dB with a longer delay
  at every corner. The cell stays at the third cut. The third cut itself reads -44.80 dB at
  ff_hot with code 6, so its margin on that row is less than one trim code.
- **A second landing past the CI limit.** The CI of commit 49f2c11 on the landing machine ran
  its spec group in 6,059 s, and the fault group then ran out the 7,200 s. signoff gives each of
  the four faults an equal share of -j, two runs at a time on eight cores, so each model fault
  ran its three corners in two rounds of the model bench, whose two-ring vco deck took most of
  each. signoff now runs with -j at one and a half times the cores, so each fault runs its three
  corners at once, and the model bench runs VCO P alone, which has no mismatch to tell from VCO
  N, at under half the CPU (doc/loop_timing.md, doc/vco_bench.md).
- **Start-up drift read as bend.** With VCO P alone, the vco bench pairs its -30 mV level with
  its +30 mV level 80 ns later. At ss_cold the ring is still speeding up then, by about 70 kHz,
  and the odd fit reads that as bend: -66.3 dB against -83.7 with both rings, where the drift
  cancels. The row keeps 21 dB of margin there, so the deck was not changed in this change; a
  longer first level is the fix (doc/vco_bench.md).
