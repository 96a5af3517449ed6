* -----------------------------------------------------------------------------
* bias.spice  Bias mirrors from IBIAS for every block
* -----------------------------------------------------------------------------
*
* IBIAS (2 uA) enters an NMOS diode. Each output IBn sources 1 uA into the
* NMOS diode of one block (S, A, B and the replica loop).

.subckt bias IBIAS IB1 IB2 IB3 IB4 VDD VSS

* input diode
* two units of the mirror device, 1 uA each, L = 4 for matching
xmn0a IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn0b IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 1 uA into the PMOS diode
xmn1 PD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS diode and outputs
* W/L = 2/4 keeps Vsg near 0.75 V, so IBn stays saturated down to about 0.9 V
xmp0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 IB1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 IB2 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3 IB3 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 IB4 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
