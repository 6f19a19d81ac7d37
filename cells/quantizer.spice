* phase quantizer for one ring VCO, 15 first-differenced bits
.subckt quantizer VDD VSS CLK EN ENB PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14

* local clock gating and drivers
* EN gates the clock again here, so every flip-flop sits in its CK-low state in power-down
* whatever level CLK is left at. The latches take the early pair CKE/CKEB and the
* flip-flops the late CK, to avoid the TSPC output glitch reaching a latch still open.
* NAND sized for 15 latch gates and the CKE driver
XPG1 CKEB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPG2 CKEB EN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNG1 CKEB EN SG VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNG2 SG CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CKE drives 15 latch gates and the predriver
XPE CKE CKEB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNE CKE CKEB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* predriver at fan-out 4, final driver for 120 flip-flop gates plus route
XPD CKD CKE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND CKD CKE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC CK CKD VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNC CK CKD VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* bit 0
XS0 VDD VSS CK PH0 A0 qdff
XP0 VDD VSS CK A0 B0 qdff
XX0 VDD VSS A0 B0 E0 qxor
XL0 VDD VSS CKE CKEB E0 D0 qlatch
* power-down: A high and B low make E and D low, minimum size as they only hold
XFA0 A0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB0 B0 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XS1 VDD VSS CK PH1 A1 qdff
XP1 VDD VSS CK A1 B1 qdff
XX1 VDD VSS A1 B1 E1 qxor
XL1 VDD VSS CKE CKEB E1 D1 qlatch
XFA1 A1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB1 B1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XS2 VDD VSS CK PH2 A2 qdff
XP2 VDD VSS CK A2 B2 qdff
XX2 VDD VSS A2 B2 E2 qxor
XL2 VDD VSS CKE CKEB E2 D2 qlatch
XFA2 A2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB2 B2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XS3 VDD VSS CK PH3 A3 qdff
XP3 VDD VSS CK A3 B3 qdff
XX3 VDD VSS A3 B3 E3 qxor
XL3 VDD VSS CKE CKEB E3 D3 qlatch
XFA3 A3 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB3 B3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
XS4 VDD VSS CK PH4 A4 qdff
XP4 VDD VSS CK A4 B4 qdff
XX4 VDD VSS A4 B4 E4 qxor
XL4 VDD VSS CKE CKEB E4 D4 qlatch
XFA4 A4 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB4 B4 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 5
XS5 VDD VSS CK PH5 A5 qdff
XP5 VDD VSS CK A5 B5 qdff
XX5 VDD VSS A5 B5 E5 qxor
XL5 VDD VSS CKE CKEB E5 D5 qlatch
XFA5 A5 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB5 B5 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 6
XS6 VDD VSS CK PH6 A6 qdff
XP6 VDD VSS CK A6 B6 qdff
XX6 VDD VSS A6 B6 E6 qxor
XL6 VDD VSS CKE CKEB E6 D6 qlatch
XFA6 A6 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB6 B6 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 7
XS7 VDD VSS CK PH7 A7 qdff
XP7 VDD VSS CK A7 B7 qdff
XX7 VDD VSS A7 B7 E7 qxor
XL7 VDD VSS CKE CKEB E7 D7 qlatch
XFA7 A7 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB7 B7 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 8
XS8 VDD VSS CK PH8 A8 qdff
XP8 VDD VSS CK A8 B8 qdff
XX8 VDD VSS A8 B8 E8 qxor
XL8 VDD VSS CKE CKEB E8 D8 qlatch
XFA8 A8 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB8 B8 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 9
XS9 VDD VSS CK PH9 A9 qdff
XP9 VDD VSS CK A9 B9 qdff
XX9 VDD VSS A9 B9 E9 qxor
XL9 VDD VSS CKE CKEB E9 D9 qlatch
XFA9 A9 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB9 B9 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 10
XS10 VDD VSS CK PH10 A10 qdff
XP10 VDD VSS CK A10 B10 qdff
XX10 VDD VSS A10 B10 E10 qxor
XL10 VDD VSS CKE CKEB E10 D10 qlatch
XFA10 A10 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB10 B10 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 11
XS11 VDD VSS CK PH11 A11 qdff
XP11 VDD VSS CK A11 B11 qdff
XX11 VDD VSS A11 B11 E11 qxor
XL11 VDD VSS CKE CKEB E11 D11 qlatch
XFA11 A11 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB11 B11 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 12
XS12 VDD VSS CK PH12 A12 qdff
XP12 VDD VSS CK A12 B12 qdff
XX12 VDD VSS A12 B12 E12 qxor
XL12 VDD VSS CKE CKEB E12 D12 qlatch
XFA12 A12 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB12 B12 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 13
XS13 VDD VSS CK PH13 A13 qdff
XP13 VDD VSS CK A13 B13 qdff
XX13 VDD VSS A13 B13 E13 qxor
XL13 VDD VSS CKE CKEB E13 D13 qlatch
XFA13 A13 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB13 B13 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 14
XS14 VDD VSS CK PH14 A14 qdff
XP14 VDD VSS CK A14 B14 qdff
XX14 VDD VSS A14 B14 E14 qxor
XL14 VDD VSS CKE CKEB E14 D14 qlatch
XFA14 A14 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB14 B14 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
