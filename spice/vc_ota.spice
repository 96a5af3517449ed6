* -----------------------------------------------------------------------------
* vc_ota.spice  Folded-cascode OTA driving the Vc line
* -----------------------------------------------------------------------------
*
* OUT rises with INP - INN. The output load is a single long PMOS, not a
* cascode, so OUT keeps a gain of a few hundred up to 0.2 V below VDD.

.subckt vc_ota INP INN OUT IB VDD VSS

* ------------------------------------------------------------------------ bias

* input diode
xmn0  IB   IB  VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=4  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* PMOS reference, 1 uA
xmn1  pb   IB  VSS  VSS sky130_fd_pr__nfet_01v8     w=2   l=4  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmp0  pb   pb  VDD  VDD sky130_fd_pr__pfet_01v8     w=2   l=4  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* cascode gate, two stacked diodes at 1 uA
* The upper diode copies the cascode, so each fold node sits one lvt Vgs
* (about 0.45 V) above VSS, which leaves the cascodes room under d1.
xmp1  nc   pb  VDD  VDD sky130_fd_pr__pfet_01v8     w=2   l=4  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmn2  nc   nc  ns   VSS sky130_fd_pr__nfet_01v8     w=2   l=1  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmn3  ns   ns  VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4   l=1  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------ input pair

* tail, about 3 uA
xmpt  tail pb  VDD  VDD sky130_fd_pr__pfet_01v8     w=8   l=4  nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

* pair, near weak inversion for gm
* 512 um2 each holds the offset near 0.7 mV. Every 1 mV here moves f0 by
* 0.8 %, because it lands on the 0.13 V replica drop.
xmpi1 f1   INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=64  l=8  nf=4 ad=9.28  as=13.92 pd=65.16 ps=97.74
xmpi2 f2   INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=64  l=8  nf=4 ad=9.28  as=13.92 pd=65.16 ps=97.74

* ------------------------------------------------------------- folded branches

* sinks, about 2.13 uA each
* The output branch keeps about 0.67 uA, under half the input device current,
* which raises the gain and keeps the load in weak inversion.
* At a fixed current their mismatch falls only with L, so they take the
* longest length the models bin (20 um). W/L is 0.78 rather than 0.8,
* which keeps the fold current of the shorter version.
xmnf1 f1   IB  VSS  VSS sky130_fd_pr__nfet_01v8     w=15.5 l=20 nf=2 ad=2.248 as=4.495 pd=16.08 ps=32.16
xmnf2 f2   IB  VSS  VSS sky130_fd_pr__nfet_01v8     w=15.5 l=20 nf=2 ad=2.248 as=4.495 pd=16.08 ps=32.16

* cascodes, about 0.67 uA each
xmnc1 d1   nc  f1   VSS sky130_fd_pr__nfet_01v8     w=2   l=1  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
xmnc2 OUT  nc  f2   VSS sky130_fd_pr__nfet_01v8     w=2   l=1  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* load mirror
* long for output resistance, wide for a Vsd(sat) near 0.1 V
xmpl1 d1   d1  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16  l=16 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
xmpl2 OUT  d1  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16  l=16 nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58

.ends vc_ota
