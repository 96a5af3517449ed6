* -----------------------------------------------------------------------------
* mosres.spice  Unit MOS resistor, Tsividis pair in deep n-well
* -----------------------------------------------------------------------------
*
* 32 kohm at Vc near 1.12 V (tt, 27 C). A and B must sit symmetric about VCM,
* so the even-order triode term cancels. The p-well is at VCM, which removes
* the body effect and keeps Vc at least 0.2 V below VDD at slow_hot, code 0.

.subckt mosres A B VC VCM VDD VSS

* pair, drain and source swapped
* W/L = 0.33 puts Vov near 0.2 V at 32 kohm (tt). Sized from slow_hot at
* code 0 (0.69 of nominal on the low poly corner), where the replica loop
* holds Vc at 1.36 V. L = 10 keeps the string's odd-order terms low at the
* lowest Vov. At L = 20 the channel put several pF on every X node, which
* cut the X loops' gain at f0 and cost 3 dB of THD.
xm1 A VC B VCM sky130_fd_pr__nfet_01v8_lvt w=3.3 l=10 nf=1
+ ad=0.957 as=0.957 pd=7.18 ps=7.18
xm2 B VC A VCM sky130_fd_pr__nfet_01v8_lvt w=3.3 l=10 nf=1
+ ad=0.957 as=0.957 pd=7.18 ps=7.18

* The p-well (at VCM) and the deep n-well (at VDD) sit between AC grounds,
* so their junctions carry no signal and are left out.

.ends mosres
