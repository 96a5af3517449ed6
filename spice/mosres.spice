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
* Carried as capacitance at 1.3 V reverse bias, taken from the kit's pw2dn and
* ps2dn models. Those diodes, with areas in um2, get a series resistance near
* 60 pohm, which breaks ngspice's precision (false current into VCM and noisy
* transients).
* p-well 3.0 x 5.2 um inside a deep n-well 5.0 x 7.2 um at VDD
cpw VCM VDD 8.6f
cdn VSS VDD 17f

.ends mosres
