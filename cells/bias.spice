* bias: constant-gm reference, temperature-flat VCO current, VCM divider
.subckt bias VDD VSS VREFP VREFN EN ENB VCM VBN VBV

* constant-gm core
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4 for the gm ratio, one mismatch draw is fine here
XMN2 PG VBN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 9.4 kOhm sets 10 uA in the unit device at tt 27 C
XRS NS VSS VSS sky130_fd_pr__res_high_po w=1 l=29
* lvt mirror keeps headroom at 1.62 V and -40 C
XMP1 VBN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vgs over r, falls with temperature
* wide MA runs near weak inversion for a steep negative tempco
XMA DA G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 78 kOhm gives about 7.5 uA
XRG G VSS VSS sky130_fd_pr__res_high_po w=0.5 l=120
XMB PQ DA G VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ1 PQ PQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 DA PQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* flat sum for the VCO units
* widths set the ratio 0.38 of rising to falling share, flat within 2 % over -40..125 C
XMPV VBV PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.1 l=2 ad=0.32 as=0.32 pd=2.78 ps=2.78
XMQV VBV PQ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48
* unit device, 5 uA
XMV VBV VBV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* long pull-up draws about 1 uA once the reference runs
XMSP SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide detector so SU stays low at -40 C
XMSD SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSI PG SU VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSJ PQ SU G VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The vgs-over-r loop has a stable zero state that SU releases too early, so a small
* sink from the running reference (about 0.5 uA, 1/20 unit) keeps it out of that state.
XMSK PQ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down clamps, minimum size
XMCG PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCQ PQ EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCV VBV ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCD DA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCS SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vcm divider
* left on in power-down so VCM never floats; it runs from the reference pins
XRV1 VREFP VCM VSS sky130_fd_pr__res_high_po w=1 l=62
XRV2 VCM VREFN VSS sky130_fd_pr__res_high_po w=1 l=62
* 3.2 pF decap for the clamp and CMFB
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
