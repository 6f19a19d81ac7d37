* gmc: degenerated lvt pair Gm-C integrator with DDA common-mode feedback
.subckt gmc VDD VSS VCM VBN EN ENB CLAMP CLAMPB SP SN OP ON VP VN CMO CMG

* input pair, OP is the drain of the SN device
XM1 C1 SP S1 VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.6 ps=180.6
XM2 C2 SN S2 VSS sky130_fd_pr__nfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.6 ps=180.6
* 45 um2 each for flicker, W/L 180 keeps Vgs low for tail headroom
XRS S1 S2 VSS sky130_fd_pr__res_high_po w=1 l=3
* 1.35 kOhm between the sources sets Gm near 0.33 mS a side (0.67 mS differential). The
* model put the SNDR at ff_hot about 5 dB higher than with 3.8 kOhm, where the VCO's third
* harmonic ate the margin, and the loop stays stable with the measured V-to-F delay.

* cascodes
XM17 ON VC C1 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM18 OP VC C2 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* needed for A0 above 100, the pair alone gives about 85

* split tail
XM3 S1 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.6 ps=200.6
XM4 S2 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=5 ad=29 as=29 pd=200.6 ps=200.6
* 80 uA each at a low overdrive for tail headroom at 0.83 V input. The split tail
* puts sink noise straight into the differential output, so the sinks are 500 um2 for flicker.

* local bias, low-overdrive sink gate
XB1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 VBT PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB4 VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=5 ad=14.5 as=14.5 pd=100.6 ps=100.6
* XB4 is half a tail sink and runs at 40 uA, so the 8 pF of sink gates on VBT
* settle in about 150 ns after EN rises

* cascode gate from a replica of the pair source
XB5 VC PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB6 VC VC RA VSS sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.087 as=1.087 pd=8.08 ps=8.08
XRC RA SR VSS sky130_fd_pr__res_high_po w=1 l=60
XB7 VDD VCM SR VSS sky130_fd_pr__nfet_01v8_lvt w=11.25 l=0.5 ad=3.262 as=3.262 pd=23.08 ps=23.08
XB8 SR VBT VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=5 ad=7.25 as=7.25 pd=50.58 ps=50.58
* XB7 and XB6 run at the current density of the pair and of the cascodes, so the pair
* keeps 10 uA x 20 kOhm = 0.2 V across it at every corner. XB8 sinks both 10 uA branches.

* loads
* The load gates (CMG) and the CMFB amplifier output (CMO) are separate pins, joined by a
* strap in norsigma_core, so the cmfb testbench can break the common-mode loop there.
XM5 ON CMG D1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
XM6 OP CMG D2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2.5 ad=23.2 as=23.2 pd=160.6 ps=160.6
* 200 um2 each for flicker, L=2.5 for output resistance
XRL1 VDD D1 VSS sky130_fd_pr__res_high_po w=2 l=8
XRL2 VDD D2 VSS sky130_fd_pr__res_high_po w=2 l=8
* about 1.5 kOhm of source degeneration keeps the load gm below Gm and raises ro

* CMFB sense, two degenerated lvt pairs comparing OP and ON with VCM
XM7 X OP T1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM8 CMO VCM T2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM9 X ON T3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM10 CMO VCM T4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt and W/L 16 for tail headroom at 0.9 V
XRD1 T1 TA VSS sky130_fd_pr__res_high_po w=1 l=20.4
XRD2 T2 TA VSS sky130_fd_pr__res_high_po w=1 l=20.4
XRD3 T3 TB VSS sky130_fd_pr__res_high_po w=1 l=20.4
XRD4 T4 TB VSS sky130_fd_pr__res_high_po w=1 l=20.4
* 7.5 kOhm each sets the common-mode transconductance near 200 uS. The tail is shared
* so a sink mismatch adds no offset, at the cost of 0.15 V of headroom. These resistors and
* XRM1, XRM2 set most of the CM error under mismatch, so they are drawn at twice the area
* the value needs (doc/attempts/cm_error_mismatch.md).
XM11 TA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM13 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* four units each. The CMFB runs from VBN rather than the slower VBT, so after EN rises
* it turns the loads on before the tails pull the outputs down.

* CMFB mirror
XM15 X X M1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM16 CMO X M2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRM1 VDD M1 VSS sky130_fd_pr__res_high_po w=2 l=16.6
XRM2 VDD M2 VSS sky130_fd_pr__res_high_po w=2 l=16.6
* A half-scale copy of a load with its 3 kOhm degeneration, so X sits at the CMC
* level at every corner and the mirror adds little CM offset

* CMFB compensation
XCM1 OP CMZ sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCM2 ON CMZ sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
* 1.8 pF each, also part of the differential integrating capacitance
XRZ CMZ CMG VSS sky130_fd_pr__res_high_po w=1 l=17
* We share one nulling resistor between both Miller caps. CMZ carries no differential
* signal, so the resistor adds no zero to the integrator. About 6 kOhm puts the CM zero
* in the left half-plane. It ends on CMG, the load side of the strap, because a probe at
* the strap then breaks every common-mode loop. On CMO the Miller path would close a
* second loop beside the probe.

* clamps
XMC1 OP CLAMP ON VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 OP CLAMPB ON VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC5 VP CLAMP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC6 VP CLAMPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC7 VN CLAMP VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC8 VN CLAMPB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt, because a standard-threshold gate at 0.9 V barely conducts at ss_cold 1.62 V
* We short OP to ON rather than forcing both to VCM, so the CMFB stays closed and holds
* them at VCM. Forcing both would leave the CMFB amplifier to integrate its own offset
* into a rail, and the outputs would slew far off VCM at release.

* power-down
XMP1 CMO EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 X EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 VBT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 VC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS gates go to VDD and NMOS bias gates to VSS, so nothing conducts
.ends gmc
