Front-end noise estimate from .noise, input-referred (an estimate, the loop is open)

* includes
.include $ROOT/cells/frontend.spice

* forcing sources
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ven en 0 {vdd}
venb enb 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vhi hi 0 {vdd}
vlow low 0 0

* differential input, the source sits between INN and INP so it is the differential input
vicm inn 0 {vcm}
vin inp inn dc 0 ac 1

* bias
xbias vdd 0 vrefp vrefn en enb vcm vbn vbv bias

* summing nodes held at the closed-loop operating point, 7 of 15 units at VREFN on each side
xrdp vdd 0 vrefp vrefn en enb inp sp hi hi hi hi hi hi hi low low low low low low low low rdac
xrdn vdd 0 vrefp vrefn en enb inn sn hi hi hi hi hi hi hi low low low low low low low low rdac

* device under test
xfe vdd 0 vcm vbn en enb clamp clampb sp sn vp vn cmc cmc frontend

* load, CDAC and the VCO input gate
xcdp vdd 0 low low low low low low low low low low low low low low low vp cdac
xcdn vdd 0 low low low low low low low low low low low low low low low vn cdac
cgp vp 0 20f
cgn vn 0 20f

* corner temperature, read back for the resistor noise check
btemp tempnode 0 v=temper

.control
* signal power of a -3 dBFS tone, 0.424 V peak differential
let ps = 0.09

* input resistor values and temperature from the operating point
op
let rinp = (v(sp) - v(inp)) / i(vin)
let kt4 = 4 * 1.380649e-23 * (v(tempnode) + 273.15)
let rexpect = kt4 * (rinp + rinp)
set rexpect = $&rexpect

noise v(vp, vn) vin dec 20 1k 1meg 1
setplot noise1
* Rin sits in series with the input, so its output noise must be 4kTR times the
* integrated signal gain. A ratio near 1 shows that the poly model makes noise.
let gain2 = (onoise_spectrum / inoise_spectrum)^2
let rin_model = $rexpect * integ(gain2)
let rin_expect = rin_model[length(rin_model) - 1]
set rin_expect = $&rin_expect
setplot noise2
let snr = 10 * log10(ps / inoise_total^2)
echo "snr_db = $&snr"
let rin_out = onoise_total_r.xrdp.xrin.rbody^2 + onoise_total_r.xrdp.xrin.rhead^2 + onoise_total_r.xrdn.xrin.rbody^2 + onoise_total_r.xrdn.xrin.rhead^2
let rin_ratio = rin_out / $rin_expect
echo "rin_noise_ratio = $&rin_ratio"

noise v(vp, vn) vin dec 20 10 1meg 1
setplot noise4
let snr10 = 10 * log10(ps / inoise_total^2)
echo "snr_10hz_db = $&snr10"
shell python3 $ROOT/scripts/bench_cpu.py --ngspice
.endc
.end
