* rdac: input resistor and 15-unit resistor DAC between VREFP and VREFN, one side

* one unit: tri-state driver between the references and its unit resistor
.subckt rdac_unit VSS VREFP VREFN EN ENB D SUM
XMPE PE ENB VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPD U D PE VREFP sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMND U D NE VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNE NE EN VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt devices with the PMOS well on VREFP, because the sources sit 0.6 V from the rails.
* Each stack stays near 400 Ohm, under 0.5 % of a unit resistor, at the slow corner.
XRU U SUM VSS sky130_fd_pr__res_high_po w=0.35 l=99.4
* 100 kOhm, narrow to keep the summing node capacitance low
.ends rdac_unit

.subckt rdac VDD VSS VREFP VREFN EN ENB IN SUM D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14

* input resistor
XRIN IN SUM VSS sky130_fd_pr__res_high_po w=1 l=29.6
* 10 kOhm

* units, one instance each so every unit keeps its own mismatch draw
XU0 VSS VREFP VREFN EN ENB D0 SUM rdac_unit
XU1 VSS VREFP VREFN EN ENB D1 SUM rdac_unit
XU2 VSS VREFP VREFN EN ENB D2 SUM rdac_unit
XU3 VSS VREFP VREFN EN ENB D3 SUM rdac_unit
XU4 VSS VREFP VREFN EN ENB D4 SUM rdac_unit
XU5 VSS VREFP VREFN EN ENB D5 SUM rdac_unit
XU6 VSS VREFP VREFN EN ENB D6 SUM rdac_unit
XU7 VSS VREFP VREFN EN ENB D7 SUM rdac_unit
XU8 VSS VREFP VREFN EN ENB D8 SUM rdac_unit
XU9 VSS VREFP VREFN EN ENB D9 SUM rdac_unit
XU10 VSS VREFP VREFN EN ENB D10 SUM rdac_unit
XU11 VSS VREFP VREFN EN ENB D11 SUM rdac_unit
XU12 VSS VREFP VREFN EN ENB D12 SUM rdac_unit
XU13 VSS VREFP VREFN EN ENB D13 SUM rdac_unit
XU14 VSS VREFP VREFN EN ENB D14 SUM rdac_unit
.ends rdac
