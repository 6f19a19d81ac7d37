Bias start-up from a supply ramp with EN low and from enable

* includes
.include $ROOT/cells/frontend.spice

* parameters
.param tramp=500n ten1=700n toff=1500n ten2=1800n

* forcing sources
* VDD ramps with EN low and ENB following the supply, then EN rises twice. The DC values
* are the running state, for the operating point that sets the window.
vdd vdd 0 dc {vdd} pwl(0 0 10n 0 {10n+tramp} {vdd})
vrefp vrefp 0 dc {vrefp} pwl(0 0 10n 0 {10n+tramp} {vrefp})
vrefn vrefn 0 dc {vrefn} pwl(0 0 10n 0 {10n+tramp} {vrefn})
ven enx 0 dc {vdd} pwl(0 0 {ten1} 0 {ten1+100p} {vdd} {toff} {vdd} {toff+100p} 0 {ten2} 0 {ten2+100p} {vdd})
ren enx en 300
venb enbx 0 dc 0 pwl(0 0 10n 0 {10n+tramp} {vdd} {ten1} {vdd} {ten1+100p} 0 {toff} 0 {toff+100p} {vdd} {ten2} {vdd} {ten2+100p} 0)
renb enbx enb 300
vclamp clamp 0 dc {vdd} pwl(0 0 10n 0 {10n+tramp} {vdd})
vclampb clampb 0 0
vsum sum 0 {vcm}
rsp sum sp 4k
rsn sum sn 4k
vlow low 0 0

* device under test
xbias vdd 0 vrefp vrefn en enb vcm vbn vbv bias

* loads: clamped frontend on VBN, both VCOs on VBV
* The VCOs are held disabled: a running ring has no operating point, so with them enabled the
* DC solution below failed at ss_cold. Their tail and trim gates load VBV the same either way.
xfe vdd 0 vcm vbn en enb clamp clampb sp sn vp vn cmc cmc frontend
xvcop vdd 0 vcm vbv low vdd vp low low low low vdd pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 vco
xvcon vdd 0 vcm vbv low vdd vn low low low low vdd pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 vco

* unit current replicas
* One unit device on each bias line, drain at VDD, reads the unit current that the line sets.
* A stuck Vgs/R loop leaves VBV some 10 % low but its unit current near a quarter of the DC
* value, so the window is judged on these currents.
vunitn vdd unitn 0
xunitn unitn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunitv vdd unitv 0
xunitv unitv vbv 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The bias loop also has a DC solution with no current, so the solver starts in the running
* state. The transient starts from a dead supply and is not helped by this.
.nodeset v(vbn)=0.8 v(vbv)=0.7

* saved nodes
.save v(vbn) v(vbv) v(en) v(vdd) i(vunitn) i(vunitv)

* control
.control
* DC solution with the supply up and EN high
op
let unitn_dc = i(vunitn)
let unitv_dc = i(vunitv)
set unitn_dc = $&unitn_dc
set unitv_dc = $&unitv_dc
let unitn_ua = unitn_dc * 1e6
let unitv_ua = unitv_dc * 1e6
echo "unitn_dc_ua = $&unitn_ua"
echo "unitv_dc_ua = $&unitv_ua"

tran 200p 2600n

* EN threshold from the settled supply
meas tran vddf find v(vdd) at=600n
let half = vddf/2

* case 1: supply ramp with EN low, then EN rising
meas tran ten1 when v(en)=$&half rise=1
meas tran vbn1 find v(vbn) at=1480n
meas tran vbv1 find v(vbv) at=1480n

* case 2: enable with the supply up
meas tran ten2 when v(en)=$&half rise=2
meas tran vbn2 find v(vbn) at=2580n
meas tran vbv2 find v(vbv) at=2580n

* A case counts as settled once VBN and VBV are inside 2 % of their own final values and
* both unit currents inside 10 % of the DC solution. A Vgs/R loop stuck in its zero state
* never enters the second window, so its start time runs to the end of the case.
let dc1 = (abs(i(vunitn)/$unitn_dc - 1) gt 0.1) + (abs(i(vunitv)/$unitv_dc - 1) gt 0.1)
let out1 = ((abs(v(vbn)/vbn1 - 1) gt 0.02) + (abs(v(vbv)/vbv1 - 1) gt 0.02) + dc1) gt 0
let out2 = ((abs(v(vbn)/vbn2 - 1) gt 0.02) + (abs(v(vbv)/vbv2 - 1) gt 0.02) + dc1) gt 0
let last1 = vecmax(out1 * (time gt ten1) * (time lt 1480e-9) * time)
let last2 = vecmax(out2 * (time gt ten2) * (time lt 2580e-9) * time)
let ramp_ns = (last1 - ten1)*1e9
let enable_ns = (last2 - ten2)*1e9
let start_ns = ramp_ns
if enable_ns > ramp_ns
  let start_ns = enable_ns
end
echo "ramp_ns = $&ramp_ns"
echo "enable_ns = $&enable_ns"
echo "start_ns = $&start_ns"

* final unit currents against the DC solution, worst of both cases
meas tran unitn1 find i(vunitn) at=1480n
meas tran unitv1 find i(vunitv) at=1480n
meas tran unitn2 find i(vunitn) at=2580n
meas tran unitv2 find i(vunitv) at=2580n
let unitn_error = 100 * max(abs(unitn1/$unitn_dc - 1), abs(unitn2/$unitn_dc - 1))
let unitv_error = 100 * max(abs(unitv1/$unitv_dc - 1), abs(unitv2/$unitv_dc - 1))
echo "unitn_dc_error_pct = $&unitn_error"
echo "unitv_dc_error_pct = $&unitv_error"
echo "vbn_final = $&vbn2"
echo "vbv_final = $&vbv2"
shell python3 $ROOT/scripts/bench_cpu.py --ngspice
.endc
.end
