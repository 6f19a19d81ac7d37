* pinet: capacitive-pi network between the Gm-C outputs and the VCO inputs
.subckt pinet VSS OP ON FP FN VP VN

* integrating capacitors
XCL1 OP VSS sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
XCL2 ON VSS sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
* 0.7 pF, the gmc compensation caps add 1.8 pF per side

* coupling
XCC1 VP OP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCC2 VN ON sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* 1 pF
XRB1 OP VP VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRB2 ON VN VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* 100 kOhm, 300 ns with the 3 pF at the VCO input

* feedforward
XCF1 VP FP sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCF2 VN FN sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* 0.3 pF

* shunt
XC21 VP VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XC22 VN VSS sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* 1.5 pF, brings the VCO input to about 3 pF so CC/(CC+C2) is near 0.33
.ends pinet
