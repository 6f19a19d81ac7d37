norsigma loop: whole core and sequencer converting a DC input

* includes
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/norsigma_core.spice

* parameters
.param trim=16
.param tpd=20n
.param tstop=1.73u
.param rsource=100
.param vstart={vin}
.param tstep=800n
.param tone=0
.param ftone=292.96875k
.param looptol=1.5e-3
.param loopstep=1n
.param bit0={vdd*(trim-2*floor(trim/2))}
.param bit1={vdd*(floor(trim/2)-2*floor(trim/4))}
.param bit2={vdd*(floor(trim/4)-2*floor(trim/8))}
.param bit3={vdd*(floor(trim/8)-2*floor(trim/16))}
.param bit4={vdd*(floor(trim/16)-2*floor(trim/32))}

* supplies and references
Vsupply vdd_src 0 {vdd}
Vidd vdd_src vdd 0
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 5

* differential input, 0.6 V peak full scale, stepping from vstart to vin at tstep
* A tone (peak, as a fraction of FS) rides on it for the spectrum record. It is zero in every
* row, and a sine source adds no breakpoints.
Vinp inp_dc 0 pwl(0 {vcm+0.3*vstart} {tstep} {vcm+0.3*vstart} {tstep+10n} {vcm+0.3*vin})
Vtonep inp_src inp_dc sin(0 {0.3*tone} {ftone})
Rinp inp_src inp {rsource}
Vinn inn_dc 0 pwl(0 {vcm-0.3*vstart} {tstep} {vcm-0.3*vstart} {tstep+10n} {vcm-0.3*vin})
Vtonen inn_src inn_dc sin(0 {-0.3*tone} {ftone})
Rinn inn_src inn {rsource}

* 100 MHz clock, power-down and trim
* A sine clock, as from a low-jitter generator, puts no breakpoints in the transient. The ctrl
* buffers square it up.
Vclk clk_src 0 sin({vdd/2} {vdd/2} 100meg 5n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+100p} 0)
Rpd pd_src pd 50
Vt0 t0 0 {bit0}
Vt1 t1 0 {bit1}
Vt2 t2 0 {bit2}
Vt3 t3 0 {bit3}
Vt4 t4 0 {bit4}

* sequencer in Icarus
Abridge_in [clk pd] [dclk dpd] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Aseq [dclk dpd] [den dclamp dready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
Abridge_out [den dclamp dready] [en clamp ready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
Cready ready 0 10f

* device under test
Xcore vdd 0 vrefp vrefn inp inn clk en clamp t0 t1 t2 t3 t4
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14
+ norsigma_core

* saved nodes
.save v(clk) v(pd) v(ready) i(vidd) v(xcore.sp) v(xcore.sn) v(xcore.vp) v(xcore.vn) v(xcore.vcm)
.save v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dp8) v(dp9) v(dp10) v(dp11) v(dp12) v(dp13) v(dp14) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(dn10) v(dn11) v(dn12) v(dn13) v(dn14)

* KLU factors this 1,600-device matrix three times faster than SPARSE, and bypass skips
* devices whose terminals have not moved. A reltol of 1.5e-3 with the sine clock matches a gear
* run at 1e-4 and 50 ps on f0 and the code mean, with 20 % fewer iterations (doc/loop_timing.md).
* The spectrum run sets looptol and loopstep tighter, because a ring's bend needs more
* (doc/loop_timing.md, settings on the ring's bend).
.option klu bypass=1 reltol={looptol}

.tran {loopstep} {tstop}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop.dat v(clk) v(pd) v(ready) i(vidd) v(xcore.sp) v(xcore.sn) v(xcore.vp) v(xcore.vn) v(xcore.vcm) v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7) v(dp8) v(dp9) v(dp10) v(dp11) v(dp12) v(dp13) v(dp14) v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7) v(dn8) v(dn9) v(dn10) v(dn11) v(dn12) v(dn13) v(dn14)
rusage elapsed totiter traniter tranpoints tranaccept tranrej
shell python3 $ROOT/scripts/bench_cpu.py --ngspice
.endc
.end
