Model parameters: Gm-C transfer, pi network, follower and CDAC unit

* includes
.include $ROOT/cells/frontend.spice

* tb/model.py gives the frontend its OP and ON nodes as two more pins. The VCO inputs are left
* off here, because a ring takes a minute to reach an operating point; tb/model_load.sp adds them.

* supplies, references, enable, clamp released
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ven en 0 {vdd}
venb enb 0 0
vclamp clamp 0 0
vclampb clampb 0 {vdd}
vhi hi 0 {vdd}
vlow low 0 0

* summing nodes at VCM, differential drive vd
vcmin cmin 0 {vcm}
vd dd 0 dc 0 ac 0
esp sp cmin dd 0 0.5
esn sn cmin dd 0 -0.5

* integrator outputs held at VCM through ammeters, differential AC drive for the pi network
vopsrc opsrc 0 dc {vcm} ac 0
vonsrc onsrc 0 dc {vcm} ac 0
vop opsrc op 0
von onsrc on 0

* device under test with half the CDAC units high
xbias vdd 0 vrefp vrefn en enb vcm vbn vbv bias
xfe vdd 0 vcm vbn en enb clamp clampb sp sn vp vn cmc cmc op on frontend
xcdp vdd 0 hi hi hi hi hi hi hi low low low low low low low low vp cdac
xcdn vdd 0 hi hi hi hi hi hi hi low low low low low low low low vn cdac

* one more CDAC, its output held, for the charge of one unit
vcdout cdout 0 {vcm}
vcdbit cdbit 0 pwl(0 0 5n 0 5.1n {vdd})
xcdunit vdd 0 cdbit low low low low low low low low low low low low low low cdout cdac

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Gm: output current against vd with the outputs held
dc vd -0.15 0.15 0.005
let iop = -i(vop)
let ion = -i(von)
wrdata model_gm.dat iop ion

* follower and direct path: vd drive, outputs held
alter @vd[acmag] = 1
ac dec 20 1k 2g
let hff = v(vp) - v(vn)
let yop = -i(vop)
wrdata model_ff.dat real(hff) imag(hff) real(yop) imag(yop)

* pi network and output admittance: outputs driven, vd quiet
alter @vd[acmag] = 0
alter @vopsrc[acmag] = 0.5
alter @vonsrc[acmag] = -0.5
ac dec 20 1k 2g
let hpi = (v(vp) - v(vn)) / (v(op) - v(on))
let yout = i(vop) / 0.5
wrdata model_pi.dat real(hpi) imag(hpi) real(yout) imag(yout)

* CDAC unit charge: one bit rises at 5 ns
tran 10p 40n
let icd = -i(vcdout)
wrdata model_cdac.dat icd
.endc
.end
