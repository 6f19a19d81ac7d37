Model parameters: pi network with the VCO inputs on VP and VN

* includes
.include $ROOT/cells/frontend.spice

* tb/model.py sets the trim code and gives the frontend its OP and ON nodes as two more pins.
* The rings have no stable operating point, so ngspice falls back on a transient one (about a
* minute), and this deck keeps to the one AC run that needs the VCO inputs.
.param code=16
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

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
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}
vt3 t3 0 {vdd*bit3}
vt4 t4 0 {vdd*bit4}

* summing nodes at VCM
vsp sp 0 {vcm}
vsn sn 0 {vcm}

* integrator outputs driven differentially about VCM
vop op 0 dc {vcm} ac 0.5
von on 0 dc {vcm} ac -0.5

* device under test with half the CDAC units high and the VCOs running
xbias vdd 0 vrefp vrefn en enb vcm vbn vbv bias
xfe vdd 0 vcm vbn en enb clamp clampb sp sn vp vn cmc cmc op on frontend
xcdp vdd 0 hi hi hi hi hi hi hi low low low low low low low low vp cdac
xcdn vdd 0 hi hi hi hi hi hi hi low low low low low low low low vn cdac
xvcop vdd 0 vcm vbv en enb vp t0 t1 t2 t3 t4 pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 vco
xvcon vdd 0 vcm vbv en enb vn t0 t1 t2 t3 t4 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 vco

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 20 1k 2g
let hpi = (v(vp) - v(vn)) / (v(op) - v(on))
wrdata model_load.dat real(hpi) imag(hpi)
.endc
.end
