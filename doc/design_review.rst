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
     - Not built yet. The model must take its tone at a coherent bin just below 333 kHz and at
       one low frequency and report the lower SNDR.
     - signoff/pending (model)
   * - 3
     - The production trim count was undefined, and the trim row bypassed the script that will
       set the code.
     - Not built yet. The count is sum(DP) + sum(DN) over a stated number of clocks after READY
       at zero input and code 16, and the trim row must take its code from that script with
       the clamp released.
     - signoff/pending (production trim script)
   * - 4
     - A floating node in power-down drifts over milliseconds, so a 2 us hold sees leakage only.
     - Still open. A hold of milliseconds made the powerdown transient too slow for CI, so the
       bench holds 2 us as before. The DC solution with PD high and the clock stopped low and
       high is listed in signoff/pending.
     - signoff/pending (powerdown_floating)
