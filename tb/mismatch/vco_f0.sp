VCO free-running frequency: VCO P and VCO N at zero input with the tt 27 C trim code

* parameters
* code 14 is the tt 27 C code; this deck runs at tt only
.param code=14
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* supplies and sources
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
ven enx 0 pwl(0 0 5n 0 5.1n {vdd})
ren enx en 300
venb enbx 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
renb enbx enb 300
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}
vt3 t3 0 {vdd*bit3}
vt4 t4 0 {vdd*bit4}
* pi-network resistance at the VCO inputs
rp vcm vp 4k
rn vcm vn 4k

* device under test
xbias vdd 0 vrefp vrefn en enb vcm vbn vbv bias
xvcop vdd 0 vcm vbv en enb vp t0 t1 t2 t3 t4 pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 vco
xvcon vdd 0 vcm vbv en enb vn t0 t1 t2 t3 t4 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 vco

* quantizer loads, as in tb/vco.sp
.subckt phase_load VDD VSS PH
XP VDD PH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN VSS PH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
xlp0 vdd 0 pp0 phase_load
xlp1 vdd 0 pp1 phase_load
xlp2 vdd 0 pp2 phase_load
xlp3 vdd 0 pp3 phase_load
xlp4 vdd 0 pp4 phase_load
xlp5 vdd 0 pp5 phase_load
xlp6 vdd 0 pp6 phase_load
xlp7 vdd 0 pp7 phase_load
xlp8 vdd 0 pp8 phase_load
xlp9 vdd 0 pp9 phase_load
xlp10 vdd 0 pp10 phase_load
xlp11 vdd 0 pp11 phase_load
xlp12 vdd 0 pp12 phase_load
xlp13 vdd 0 pp13 phase_load
xlp14 vdd 0 pp14 phase_load
xln0 vdd 0 pn0 phase_load
xln1 vdd 0 pn1 phase_load
xln2 vdd 0 pn2 phase_load
xln3 vdd 0 pn3 phase_load
xln4 vdd 0 pn4 phase_load
xln5 vdd 0 pn5 phase_load
xln6 vdd 0 pn6 phase_load
xln7 vdd 0 pn7 phase_load
xln8 vdd 0 pn8 phase_load
xln9 vdd 0 pn9 phase_load
xln10 vdd 0 pn10 phase_load
xln11 vdd 0 pn11 phase_load
xln12 vdd 0 pn12 phase_load
xln13 vdd 0 pn13 phase_load
xln14 vdd 0 pn14 phase_load

* saved nodes
.save v(vdd) v(pp0) v(pn0)

* control
* With the long offset mirror of mismatch attempt 1, PS settled last, within 1 mV by 500 ns.
* Three periods from there fit before 750 ns down to about 15 MHz. Default tolerances with a
* 100 ps step read f0 within 0.25 % of gear at reltol 1e-5 with a 10 ps cap, as
* doc/attempts/vco_mismatch.md records.
.option klu bypass=1
.tran 50p 750n 0 100p
.control
run
let half = mean(v(vdd))/2
meas tran tp1 when v(pp0)=$&half rise=1 td=500n
meas tran tp2 when v(pp0)=$&half rise=4 td=500n
meas tran tn1 when v(pn0)=$&half rise=1 td=500n
meas tran tn2 when v(pn0)=$&half rise=4 td=500n
let f0_p = 3e-6/(tp2 - tp1)
let f0_n = 3e-6/(tn2 - tn1)
echo "f0_p_mhz = $&f0_p"
echo "f0_n_mhz = $&f0_n"
.endc
.end
