* rdac: input resistor and 15-unit resistor DAC between VREFP and VREFN, one side
.subckt rdac VDD VSS VREFP VREFN EN ENB IN SUM D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14

* input resistor
XRIN IN SUM VSS sky130_fd_pr__res_high_po w=1 l=29.6
* 10 kOhm

* unit drivers, tri-state between the references
XMPE0 PE0 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD0 U0 D0 PE0 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND0 U0 D0 NE0 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE0 NE0 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE1 PE1 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD1 U1 D1 PE1 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND1 U1 D1 NE1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE1 NE1 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE2 PE2 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD2 U2 D2 PE2 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND2 U2 D2 NE2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE2 NE2 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE3 PE3 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD3 U3 D3 PE3 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND3 U3 D3 NE3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE3 NE3 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE4 PE4 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD4 U4 D4 PE4 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND4 U4 D4 NE4 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE4 NE4 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE5 PE5 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD5 U5 D5 PE5 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND5 U5 D5 NE5 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE5 NE5 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE6 PE6 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD6 U6 D6 PE6 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND6 U6 D6 NE6 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE6 NE6 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE7 PE7 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD7 U7 D7 PE7 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND7 U7 D7 NE7 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE7 NE7 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE8 PE8 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD8 U8 D8 PE8 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND8 U8 D8 NE8 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE8 NE8 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE9 PE9 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD9 U9 D9 PE9 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND9 U9 D9 NE9 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE9 NE9 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE10 PE10 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD10 U10 D10 PE10 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND10 U10 D10 NE10 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE10 NE10 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE11 PE11 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD11 U11 D11 PE11 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND11 U11 D11 NE11 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE11 NE11 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE12 PE12 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD12 U12 D12 PE12 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND12 U12 D12 NE12 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE12 NE12 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE13 PE13 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD13 U13 D13 PE13 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND13 U13 D13 NE13 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE13 NE13 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPE14 PE14 ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD14 U14 D14 PE14 VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND14 U14 D14 NE14 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE14 NE14 EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt devices with the PMOS well on VREFP, because the sources sit 0.6 V from the rails.
* Each stack stays near 400 Ohm, under 0.5 % of a unit resistor, at the slow corner.

* unit resistors
XRU0 U0 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU1 U1 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU2 U2 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU3 U3 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU4 U4 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU5 U5 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU6 U6 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU7 U7 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU8 U8 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU9 U9 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU10 U10 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU11 U11 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU12 U12 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU13 U13 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
XRU14 U14 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* 100 kOhm each, narrow to keep the summing node capacitance low
.ends rdac
