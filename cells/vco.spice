* vco: current-starved 15-stage ring, degenerated Gm-CCO input with the trim DAC in its tail
.subckt vco VDD VSS VCM VBV EN ENB VIN T0 T1 T2 T3 T4 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14

* v-to-i
* lvt pair with a split tail, only the VIN side feeds the ring
* L=0.5 halves the drain capacitance on PB against L=1 at the same W/L
* The pair runs near weak inversion when hot, so about 0.9 kOhm in each source adds to XRD
* for the third harmonic at ff_hot, at the cost of about 11 % of Kv.
XMI1 PB VIN SPA VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRSA SPA SA VSS sky130_fd_pr__res_high_po w=1 l=2
XMI2 VDD VCM SPB VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRSB SPB SB VSS sky130_fd_pr__res_high_po w=1 l=2
* about 9 kOhm with the source resistors sets Kv near 130 MHz/V at tt
XRD SA SB VSS sky130_fd_pr__res_high_po w=1 l=26

* tail base, 11.3 uA a side (2.26 VBV units), puts code 14 near 25 MHz at tt
XMTA SA VBV VSS VSS sky130_fd_pr__nfet_01v8 w=4.52 l=1 ad=1.311 as=1.311 pd=9.62 ps=9.62
XMTB SB VBV VSS VSS sky130_fd_pr__nfet_01v8 w=4.52 l=1 ad=1.311 as=1.311 pd=9.62 ps=9.62

* trim dac in the tail
* unit is 0.41 uA (W/L 0.164 against 2 for a 5 uA VBV unit), about 2.6 % of f0
* bit 0 is half a unit on each side, bit k a bank of 2^(k-1) units on each side
* A unit on SA moves f0 about four times as much as one on SB, so bit 0 on SA alone made the
* odd steps about 1 MHz and every carry out of bit 0 about 0.2 MHz.
* a bit that is off dumps its current into VDD, so no unit drain floats
XMIP0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0A TD0A VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=10 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS0A SA T0 TD0A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR0A VDD TB0 TD0A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0B TD0B VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=10 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS0B SB T0 TD0B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR0B VDD TB0 TD0B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1A TD1A VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=5 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS1A SA T1 TD1A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1A VDD TB1 TD1A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1B TD1B VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=5 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS1B SB T1 TD1B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1B VDD TB1 TD1B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2A TD2A VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=5 m=2 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS2A SA T2 TD2A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2A VDD TB2 TD2A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2B TD2B VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=5 m=2 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS2B SB T2 TD2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2B VDD TB2 TD2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3A TD3A VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=5 m=4 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS3A SA T3 TD3A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3A VDD TB3 TD3A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3B TD3B VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=5 m=4 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS3B SB T3 TD3B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3B VDD TB3 TD3B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4A TD4A VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=5 m=8 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS4A SA T4 TD4A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4A VDD TB4 TD4A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4B TD4B VBV VSS VSS sky130_fd_pr__nfet_01v8 w=0.82 l=5 m=8 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
XMS4B SB T4 TD4B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4B VDD TB4 TD4B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* offset current
* XMOS takes about 10 uA out of PB and XRS gives about 5 uA back at tt, so the VIN side runs at
* about 1.5 times the ring current and swings a smaller fraction of its current for the same Kv.
* The ring stops below about -170 mV at ss_cold, and between -170 and -250 mV at tt.
* The XRS share rises with VDD, and when hot also with the fall of the PB diode's Vsg, so it
* offsets part of the ring period's growth with VDD. The unequal starving in vco_stage takes
* most of the rest.
XMOB PS VBV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOD PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.1 l=1.1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMOS PB PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 220 kOhm, opened in power-down, when PB sits at VDD
XRS PB RS VSS sky130_fd_pr__res_high_po w=0.35 l=220
XMRS RS EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring current mirror
* each PMOS starve device gets 0.20 of the diode current, each NMOS one 0.60
* W/L 4 keeps PB near 0.74 V at ss_cold, and 0.67 V at the top of the -3 dBFS swing
* L=0.5 throughout the ring would put the PB pole near 200 MHz but widens the process spread
* of the frequency to -29/+38 %, past the trim range, so the PMOS ring devices stay at L=1
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC NX PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The NMOS side only sets the short falling edge, so it runs at L=0.5. That quarters the
* capacitance on NB, whose settling set the V-to-F delay at L=1 (4.4 against 1.8 ns for PB at tt).
XMND NX NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.218 l=0.5 ad=0.6432 as=0.6432 pd=5.016 ps=5.016
* NB is reached through a pass device so power-down can lift NB to VDD without current
* w=2 so the pass device drops little at ss_cold, where its gate overdrive is smallest
XMNP NX EN NB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
XMCP PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCS PS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCN NB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring
X0 VDD VSS PB NB ENB N14 N0 PH0 vco_stage
X1 VDD VSS PB NB ENB N0 N1 PH1 vco_stage
X2 VDD VSS PB NB ENB N1 N2 PH2 vco_stage
X3 VDD VSS PB NB ENB N2 N3 PH3 vco_stage
X4 VDD VSS PB NB ENB N3 N4 PH4 vco_stage
X5 VDD VSS PB NB ENB N4 N5 PH5 vco_stage
X6 VDD VSS PB NB ENB N5 N6 PH6 vco_stage
X7 VDD VSS PB NB ENB N6 N7 PH7 vco_stage
X8 VDD VSS PB NB ENB N7 N8 PH8 vco_stage
X9 VDD VSS PB NB ENB N8 N9 PH9 vco_stage
X10 VDD VSS PB NB ENB N9 N10 PH10 vco_stage
X11 VDD VSS PB NB ENB N10 N11 PH11 vco_stage
X12 VDD VSS PB NB ENB N11 N12 PH12 vco_stage
X13 VDD VSS PB NB ENB N12 N13 PH13 vco_stage
X14 VDD VSS PB NB ENB N13 N14 PH14 vco_stage
.ends

* one ring stage with its phase buffer
.subckt vco_stage VDD VSS PB NB ENB IN OUT PH
* The NMOS side is starved three times less than the PMOS side. The falling edge is then short
* and most of the period is the rising edge reaching the next NMOS threshold, which moves less
* with VDD than a full-swing edge does. A larger ratio widens the process spread past the trim
* range. In power-down OUT is pulled low and PB sits at VDD.
* l=1.09 keeps the lvt starve device out of the bin whose parameter check fails at ff
XMSP A PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.88 l=1.09 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
XMWP OUT IN A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMWN OUT IN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN B NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XMZ OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum buffer restores full swing, about 2 fF on the ring node
XMBP PH OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN PH OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
