* norsigma_core: the modulator core, sequencer outside
.subckt norsigma_core VDD VSS VREFP VREFN INP INN CLKIN ENIN CLAMPIN T0 T1 T2 T3 T4
+ DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14

* bias, VCM and control buffers
Xbias VDD VSS VREFP VREFN EN ENB VCM VBN VBV bias
Xctrl VDD VSS CLKIN ENIN CLAMPIN CLK EN ENB CLAMP CLAMPB ctrl

* summing nodes and resistor DACs
Xrdacp VDD VSS VREFP VREFN EN ENB INP SP DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 rdac
Xrdacn VDD VSS VREFP VREFN EN ENB INN SN DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 rdac

* Gm-C, followers and pi network
Xfront VDD VSS VCM VBN EN ENB CLAMP CLAMPB SP SN VP VN CMC CMC frontend

* inner capacitor DACs
Xcdacp VDD VSS DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 VP cdac
Xcdacn VDD VSS DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 VN cdac

* VCOs and quantizers
Xvcop VDD VSS VCM VBV EN ENB VP T0 T1 T2 T3 T4 PP0 PP1 PP2 PP3 PP4 PP5 PP6 PP7 PP8 PP9 PP10 PP11 PP12 PP13 PP14 vco
Xvcon VDD VSS VCM VBV EN ENB VN T0 T1 T2 T3 T4 PN0 PN1 PN2 PN3 PN4 PN5 PN6 PN7 PN8 PN9 PN10 PN11 PN12 PN13 PN14 vco
Xquantp VDD VSS CLK EN ENB PP0 PP1 PP2 PP3 PP4 PP5 PP6 PP7 PP8 PP9 PP10 PP11 PP12 PP13 PP14 DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DP9 DP10 DP11 DP12 DP13 DP14 quantizer
Xquantn VDD VSS CLK EN ENB PN0 PN1 PN2 PN3 PN4 PN5 PN6 PN7 PN8 PN9 PN10 PN11 PN12 PN13 PN14 DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 quantizer

* estimated wire loads
* Routes between blocks outside the drawn frontend, which supplies its own wiring on SP, SN, VP
* and VN. These are estimates, not extracted values: about 0.1 fF/um of metal 1-2 wiring over
* the planned route lengths.
Cwire_vcm VCM VSS 60f
Cwire_clk CLK VSS 80f
Cwire_clkin CLKIN VSS 20f
.ends norsigma_core
