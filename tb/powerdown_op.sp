norsigma powerdown: DC solution with PD high and the clock stopped

* includes
.include $ROOT/cells/frontend.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/norsigma_core.spice

* parameters
.param trim=16
.param clock_high=0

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

* clock stopped low or high, PD high
Vclk clk_src 0 {clock_high*vdd}
Rclk clk_src clk 50
Vpd pd_src 0 {vdd}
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
* d_cosim passes no value from Icarus at a DC operating point (all its outputs read 0), so
* two gates apply PD's asynchronous reset (EN low, CLAMP high) as the sequencer does.
Apdb dpd dpdb pd_invert
.model pd_invert d_inverter rise_delay=1p fall_delay=1p
Aen [den dpdb] den_pd en_gate
.model en_gate d_and rise_delay=1p fall_delay=1p
Aclamp [dclamp dpd] dclamp_pd clamp_gate
.model clamp_gate d_or rise_delay=1p fall_delay=1p
Abridge_out [den_pd dclamp_pd dready] [en clamp ready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
Cready ready 0 10f

* device under test
Xcore vdd 0 vrefp vrefn inp inn clk en clamp t0 t1 t2 t3 t4
+ dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dp12 dp13 dp14
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14
+ norsigma_core

* operating point check
* The capacitor opens at DC and holds this node at 1 V, while a transient operating point
* (ngspice's last resort when Newton, gmin and source stepping fail) starts it at 0 V.
Vcheck check_src 0 1
Rcheck check_src check 1g
Ccheck check 0 1

* Newton starts from the power-down levels of the core's control buffers. From anywhere else
* it can end on a solution with those buffers at mid-rail (0.54 A at ff_hot), which the bench
* rejects by reading the same nodes.
.nodeset v(xcore.en)=0 v(xcore.enb)={vdd} v(xcore.clamp)={vdd} v(xcore.clk)=0

* saved nodes
.save i(vidd) v(vdd) v(clk) v(en) v(clamp) v(check) v(xcore.en) v(xcore.enb) v(xcore.clamp) v(xcore.clk)

* KLU factors this 1,600-device matrix three times faster than SPARSE, and bypass skips
* devices whose terminals have not moved. Together they cut the analysis time to 0.44 of a
* plain run (300 ns of the loop at tt).
.option klu bypass=1

.control
op
let idd_op_ua = i(vidd)*1e6
let converged = v(check) gt 0.99
echo "idd_op_ua = $&idd_op_ua"
echo "op_converged = $&converged"
echo "op_clk_v = $&v(clk)"
echo "op_en_v = $&v(en)"
echo "op_clamp_v = $&v(clamp)"
echo "op_vdd_v = $&v(vdd)"
echo "op_core_en_v = $&v(xcore.en)"
echo "op_core_enb_v = $&v(xcore.enb)"
echo "op_core_clamp_v = $&v(xcore.clamp)"
echo "op_core_clk_v = $&v(xcore.clk)"
.endc
.end
