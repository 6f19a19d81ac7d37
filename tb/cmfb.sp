Gm-C common-mode loop gain and operating point

* includes
.include $ROOT/cells/frontend.spice

* parameters
.param cmoffset=-0.07

* forcing sources
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ven en 0 {vdd}
venb enb 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vlow low 0 0

* input common mode starts 70 mV low for the tail margin, then returns to VCM
vicm icm 0 {vcm+cmoffset}
vsp spsrc spdc dc 0 ac 0.5
vsn snsrc sndc dc 0 ac -0.5
rsp spsrc sp 4k
rsn snsrc sn 4k

* The integrator is open here, so a DC servo below 1 uHz holds VP - VN near zero.
* Without it a mismatch sample drives the outputs into a rail.
eservo servo 0 vp vn 1
rservo servo servolp 1meg
cservo servolp 0 1
espdc spdc icm servolp 0 -0.5
esndc sndc icm servolp 0 0.5

* bias, with an injection source in series with its VCM output for the loop gain
xbias vdd 0 vrefp vrefn en enb vcmb vbn vbv bias
vinj vcmb vcm dc 0 ac 0

* device under test
xfe vdd 0 vcm vbn en enb clamp clampb sp sn vp vn frontend

* load, CDAC and the VCO input gate
xcdp vdd 0 low low low low low low low low low low low low low low low vp cdac
xcdn vdd 0 low low low low low low low low low low low low low low low vn cdac
cgp vp 0 20f
cgn vn 0 20f

* saved nodes
.save v(sp) v(sn) v(vcm) v(vp) v(vn) v(xfe.op) v(xfe.on) v(xfe.xgmc.s1) v(xfe.xgmc.s2)
.save @m.xfe.xgmc.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xgmc.xm3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xfe.xgmc.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xfe.xgmc.xm4.msky130_fd_pr__nfet_01v8[vdsat]

.control
* tail margin at the low input common mode
op
let margin3 = @m.xfe.xgmc.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xgmc.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margin4 = @m.xfe.xgmc.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xfe.xgmc.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = 1000 * min(margin3, margin4)
echo "tail_margin_mv = $&tail_margin"

* differential gain with the input common mode at VCM
alterparam cmoffset=0
reset
op
let cm_error = 1000 * ((v(xfe.op) + v(xfe.on)) / 2 - v(vcm))
echo "cm_error_mv = $&cm_error"
ac dec 20 1 1g
let ad = (v(xfe.op) - v(xfe.on)) / (v(sp) - v(sn))
let a0 = db(ad[0])
echo "a0_db = $&a0"

* common-mode loop from the VCM injection, T = H/(1 - H)
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vinj[acmag] = 1
ac dec 40 1k 1g
let h = (v(xfe.op) + v(xfe.on)) / 2 / v(vcm)
let t = h / (1 - h)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac ugf when tdb=0 fall=1
meas ac phase_at_ugf find tph when tdb=0 fall=1
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "cmfb_ugf_mhz = $&ugf_mhz"
.endc
.end
