norsigma powerdown: supply current with PD high and the clock stopped

* includes
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/norsigma_core.spice

* parameters
.param trim=16
.param tpd_fall=20n
.param tpd_rise=600n
.param tend=2.7u

* supplies and references
Vsupply vdd_src 0 {vdd}
Vidd vdd_src vdd 0
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 5

* input at zero
Vinp inp_src 0 {vcm}
Rinp inp_src inp 100
Vinn inn_src 0 {vcm}
Rinn inn_src inn 100

* The clock runs 65 cycles and stops low once PD is high
Vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n 65)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} {tpd_fall} {vdd} {tpd_fall+100p} 0 {tpd_rise} 0 {tpd_rise+100p} {vdd})
Rpd pd_src pd 50
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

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
.save i(vidd) v(clk) v(pd)

* KLU factors this 1,600-device matrix three times faster than SPARSE, and bypass skips
* devices whose terminals have not moved. Together they cut the analysis time to 0.44 of a
* plain run (300 ns of the loop at tt).
.option klu bypass=1

.tran 1n {tend}

.control
run
meas tran idd_avg avg i(vidd) from=1.65u to=2.65u
let idd_tran_ua = idd_avg*1e6
echo "idd_tran_ua = $&idd_tran_ua"
rusage traniter tranpoints
shell python3 $ROOT/scripts/bench_cpu.py --ngspice
.endc
.end
