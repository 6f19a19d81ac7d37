* cdac: 15-unit capacitor DAC into the VCO input, one side
.subckt cdac VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 OUT

* unit drivers, a high bit pulls its capacitor and OUT down
XMP0 B0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0 B0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1 B1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 B1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 B2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 B2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 B3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 B3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4 B4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 B4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5 B5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 B5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6 B6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 B6 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7 B7 D7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 B7 D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP8 B8 D8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN8 B8 D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9 B9 D9 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN9 B9 D9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10 B10 D10 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN10 B10 D10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP11 B11 D11 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN11 B11 D11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP12 B12 D12 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN12 B12 D12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP13 B13 D13 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN13 B13 D13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP14 B14 D14 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN14 B14 D14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverters, the 8 fF load settles in well under 1 ns

* unit capacitors, bottom plate on the driver
XC0 OUT B0 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC1 OUT B1 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC2 OUT B2 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC3 OUT B3 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC4 OUT B4 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC5 OUT B5 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC6 OUT B6 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC7 OUT B7 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC8 OUT B8 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC9 OUT B9 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC10 OUT B10 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC11 OUT B11 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC12 OUT B12 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC13 OUT B13 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
XC14 OUT B14 sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
* 8 fF each
.ends cdac
