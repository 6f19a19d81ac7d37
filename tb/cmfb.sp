Gm-C common-mode loop gain, step, tail margin and operating point

* includes
.include $ROOT/cells/frontend.spice

* parameters
.param cmoffset=-0.07
.param tstep=300n
.param vstep=10m
.csparam tstep={tstep}

* forcing sources
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ven en 0 {vdd}
venb enb 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}

* input common mode starts 70 mV low for the tail margin, then returns to VCM
vicm icm 0 {vcm+cmoffset}
vsp spsrc spdc dc 0 ac 0
vsn snsrc sndc dc 0 ac 0
rsp spsrc sp 4k
rsn snsrc sn 4k

* The integrator is open here, so a DC servo below 1 uHz holds VP - VN near zero.
* Without it a mismatch sample drives the outputs into a rail.
eservo servo 0 vp vn 1
rservo servo servolp 1meg
cservo servolp 0 1
espdc spdc icm servolp 0 -0.5
esndc sndc icm servolp 0 0.5

* bias
* The constant-gm core and the VCM divider of the bias cell, as kit devices in the bench, so
* VBN and VCM follow the corner as they do in the core and the bench holds the frontend alone.
* The nodeset keeps the core out of its zero-current state.
xref1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 refg vbn refs 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefr refs 0 0 sky130_fd_pr__res_high_po w=1 l=29
xref3 vbn refg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref4 refg refg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.nodeset v(vbn)=0.6
xdiv1 vrefp vcm 0 sky130_fd_pr__res_high_po w=1 l=62
xdiv2 vcm vrefn 0 sky130_fd_pr__res_high_po w=1 l=62
xdecap vcm 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* device under test, common-mode loop broken between CMO and CMG
xfe vdd 0 vcm vbn en enb clamp clampb sp sn vp vn cmo cmg frontend
vtian cmg cmo dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+1n} {vstep})
itian 0 cmg dc 0 ac 0

* load, CDAC and the VCO input gate
* One MIM a side, 140 fF, stands for the 15 CDAC units of 8 fF (every bit low) and about
* 20 fF of VCO gate.
xloadp vp 0 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22
xloadn vn 0 sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22

* tail sink replicas
* Copies of one tail sink, gates driven from VBT, stand in for the sinks so the margin needs
* no device of the frontend and also runs on an extracted netlist. The first sits at the
* lower sink drain voltage and gives Vds - Vdsat. The second has its drain ramped down slowly
* and gives the drop of the drain that cuts the sink current by 1 %.
bgate gatecopy 0 v=v(xfe.xgmc.vbt)
breplica copy 0 v=min(v(xfe.xgmc.s1), v(xfe.xgmc.s2))
xreplica copy gatecopy 0 0 sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.6 ps=200.6
vramp ramp 0 dc 0.6 pwl(0 0.6 6u 0)
xramp ramp gatecopy 0 0 sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.6 ps=200.6

* saved nodes
.save v(sp) v(sn) v(vcm) v(vp) v(vn) v(xfe.op) v(xfe.on) v(xfe.xgmc.s1) v(xfe.xgmc.s2)
.save v(cmo) v(cmg) i(vtian) i(vramp) v(ramp) v(copy)
.save @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat]

.control
* tail margin at the low input common mode
op
let sink_vds = v(copy)
set sink_vds = $&sink_vds
let tail_margin = 1000 * (sink_vds - @m.xreplica.msky130_fd_pr__nfet_01v8[vdsat])
echo "tail_margin_mv = $&tail_margin"
tran 10n 6u
let sink_current = -i(vramp)
let at_vds = vecmax(sink_current * (v(ramp) le $sink_vds))
let below = sink_current lt 0.99 * at_vds
let edge = vecmax(below * v(ramp))
let drop_1pct = 1000 * ($sink_vds - edge)
echo "tail_drop_1pct_mv = $&drop_1pct"

* offset, common-mode error and DC gain with the input common mode at VCM
alterparam cmoffset=0
reset
op
let offset = 1000 * (v(sp) - v(sn))
echo "offset_mv = $&offset"
let cm_error = 1000 * ((v(xfe.op) + v(xfe.on)) / 2 - v(vcm))
echo "cm_error_mv = $&cm_error"
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = -0.5
ac dec 20 1 1g
let ad = (v(xfe.op) - v(xfe.on)) / (v(sp) - v(sn))
let a0 = db(ad[0])
echo "a0_db = $&a0"

* common-mode loop gain by Tian's probe, a voltage run then a current run
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vtian[acmag] = 1
ac dec 40 1k 1g
set voltage_run = $curplot
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 1k 1g
let cross = {$voltage_run}.i(vtian) * v(cmg) - {$voltage_run}.v(cmg) * i(vtian)
let t = 1 / (1 / (2 * cross + {$voltage_run}.v(cmg) + i(vtian)) - 1)
let tdb = db(t)
let tph = 180 * cph(t) / pi
let t0_db = tdb[0]
echo "cmfb_t0_db = $&t0_db"
meas ac ugf when tdb=0 fall=1
meas ac phase_at_ugf find tph when tdb=0 fall=1
* T is positive at DC in a negative-feedback loop, so its phase there is a whole turn
let dc_turns = nint(tph[0] / 360)
let dc_phase = tph[0] - 360 * dc_turns
let pm_deg = 180 + phase_at_ugf - 360 * dc_turns
if abs(dc_phase) > 90
  echo "the common-mode loop is positive at DC"
  let pm_deg = 0
end
* A phase that rises above its DC value means a second loop closes beside the probe (the
* compensation on the CMO side), so the probe does not break every path and gives no margin.
if pm_deg > 180
  echo "the phase rises before unity gain: the probe does not break every path"
  let pm_deg = 0
end
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "cmfb_ugf_mhz = $&ugf_mhz"

* step of 10 mV in series between CMO and CMG, closed-loop response at CMO
let tend = tstep + 700e-9
let tbefore = tstep - 5e-9
let tafter = tstep + 690e-9
set tstart = $&tstep
set tend = $&tend
set tbefore = $&tbefore
set tafter = $&tafter
tran 0.5n $tend
meas tran before find v(cmo) at=$tbefore
meas tran after find v(cmo) at=$tafter
let swing = after - before
let excursion = vecmax((v(cmo) - before) * swing / abs(swing) * (time gt $tstart))
let overshoot_pct = 100 * (excursion / abs(swing) - 1)
echo "overshoot_pct = $&overshoot_pct"

* margin of a two-pole loop with this overshoot, 76.3 deg (critical damping) when none
let pm_step_deg = 76.35
if overshoot_pct > 0.01
  let lnos = ln(overshoot_pct / 100)
  let zeta = -lnos / sqrt(pi^2 + lnos^2)
  let pm_step_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
end
echo "pm_step_deg = $&pm_step_deg"
shell python3 $ROOT/scripts/bench_cpu.py --ngspice
.endc
.end
