* -----------------------------------------------------------------------------
* mosres.spice  Unit MOS resistor, Tsividis pair in deep n-well
* -----------------------------------------------------------------------------
*
* 80 kohm at Vc near 1.16 V (tt, 27 C). A and B must sit symmetric about VCM,
* so the even-order triode term cancels. The p-well is at VCM, which removes
* the body effect and keeps Vc at least 0.2 V below VDD at slow_hot, code 0.

.subckt mosres A B VC VCM VDD VSS

* pair, drain and source swapped
* L/W = 7.1 puts Vov near 0.19 V at 80 kohm (tt)
xm1 A VC B VCM sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2 B VC A VCM sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* well junctions
* p-well 3.0 x 5.2 um inside a deep n-well 5.0 x 7.2 um at VDD
xdpw VCM VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=15.6 perim=16.4
xddn VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=36 perim=24.4

.ends mosres
