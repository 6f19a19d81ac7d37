VCO transfer: two VCOs driven in opposite directions about VCM, DC sweep, step and saturation

* parameters
* tb/vco.py sets the 27 C trim code of the corner's process. The placeholder stops a run of the
* deck as it stands.
.param code={code_of_process}
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

* supplies and references
vdd vdd 0 {vdd}
* VCO P has its own supply source for its current
vddp vddp 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}

* enable with real edges
ven enx 0 pwl(0 0 5n 0 5.1n {vdd})
ren enx en 300
venb enbx 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
renb enbx enb 300

* trim word
vt0 t0 0 {vdd*bit0}
vt1 t1 0 {vdd*bit1}
vt2 t2 0 {vdd*bit2}
vt3 t3 0 {vdd*bit3}
vt4 t4 0 {vdd*bit4}

* input drive u = VIN_P - VCM = VCM - VIN_N
* zero for 300 ns while the bias starts, the sweep in alternating signs at 80 ns a level, back
* to zero for 120 ns for f0, a 50 mV step for the V-to-F delay, then 450 mV to steer the pairs
* fully for the saturated frequency
* The zero level before the step stays at 120 ns, because the step's delay is read from where
* PB and NB stand at its end. Sweep levels of 80 ns give the third harmonic, f0, Kv and the
* saturated frequency of 120 ns levels (doc/vco_bench.md).
vu u 0 pwl(0n 0 300n 0 300.2n -30m 380n -30m 380.2n 30m 460n 30m 460.2n -60m 540n -60m 540.2n
+ 60m 620n 60m 620.2n -90m 700n -90m 700.2n 90m 780n 90m 780.2n -120m 860n -120m 860.2n 120m
+ 940n 120m 940.2n -170m 1020n -170m 1020.2n 170m 1100n 170m 1100.2n -250m 1180n -250m 1180.2n
+ 250m 1260n 250m 1260.2n 0 1380n 0 1380.1n 50m 1460n 50m 1460.2n 450m 1540n 450m)
edp dp vcm u 0 1
edn dn vcm u 0 -1
* pi-network resistance at the VCO inputs
rp dp vp 4k
rn dn vn 4k

* device under test
* The benches run the deck without VCO N and its loads (tb/vco.py, without_ring_n) unless a run
* has mismatch: without it VCO N is VCO P with its input on the other side of VCM
* (doc/vco_bench.md).
xbias vdd 0 vrefp vrefn en enb vcm vbn vbv bias
xvcop vddp 0 vcm vbv en enb vp t0 t1 t2 t3 t4 pp0 pp1 pp2 pp3 pp4 pp5 pp6 pp7 pp8 pp9 pp10 pp11 pp12 pp13 pp14 vco
xvcon vdd 0 vcm vbv en enb vn t0 t1 t2 t3 t4 pn0 pn1 pn2 pn3 pn4 pn5 pn6 pn7 pn8 pn9 pn10 pn11 pn12 pn13 pn14 vco

* quantizer loads
* each phase drives one sampling flip-flop input (qdff), a 1 um PMOS and a 0.42 um NMOS gate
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
* five phases three stages apart give ten edges a period, and phase 1 places the odd edge
.save v(u) v(vp) v(xvcop.pb) v(xvcop.nb) v(pp0) v(pp1) v(pp3) v(pp6) v(pp9) v(pp12) v(pn0) v(pn3) v(pn6) v(pn9) v(pn12) i(vddp) v(t0) v(t1) v(t2) v(t3) v(t4)

* control
* The third harmonic is a 0.5 % bend in f_P - f_N, and with the default reltol and a 100 ps
* step it moved by up to 3.5 dB against tighter runs, so both are tightened here. A reltol of
* 3e-5 with a 20 ps cap reads it within 0.2 dB of 1e-5 with 10 ps at half the iterations; f0,
* Kv, reach and the saturated frequency hardly move (doc/vco_bench.md).
.option method=gear klu bypass=1 reltol=3e-5
.tran 50p 1540n 0 20p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vco.dat v(u) v(vp) v(xvcop.pb) v(xvcop.nb) v(pp0) v(pp1) v(pp3) v(pp6) v(pp9) v(pp12) v(pn0) v(pn3) v(pn6) v(pn9) v(pn12) i(vddp) v(t0) v(t1) v(t2) v(t3) v(t4)
rusage elapsed
shell python3 $ROOT/scripts/bench_cpu.py --ngspice
.endc
.end
