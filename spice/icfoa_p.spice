* -----------------------------------------------------------------------------
* icfoa_p.spice  DDCC-based ICFOA, class-AB X stage, buffer
* -----------------------------------------------------------------------------

.subckt icfoa_p Y X XS Z W VCM IB VDD VSS

* bias reference
* 1 uA diode, 4 unit widths, Vov near 0.25 V for low mirrored noise
xmb1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmb2 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 1 uA PMOS reference, 4 unit widths
xmb3 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pairs
* 1 uA tails
xmt1 ta pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 tb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* wells tied to the tails to keep the tail above saturation at 1.62 V
xm1 na Y  ta ta sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 gn VCM ta ta sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 na XS tb tb sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 gn VCM tb tb sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* shared load
xm5 na na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 gn na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* class-AB drive
xmbp gp pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn gn IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfp gn vfp gp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfn gp vfn gn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* translinear references
xmdp1 np np VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=4 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
xmdp2 vfp vfp np VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp vfp IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn1 nn nn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn2 vfn vfn nn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn vfn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* X output
xmpx px gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=4 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
xmpcx X vcp px VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnx X gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Z output
xmpz pz gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=4 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
xmpcz Z vcp pz VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncz Z vcn nz VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnz nz gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
xmcp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmscp vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcn2 vcn vcn nc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn1 nc nc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmscn vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
xcc1 gn VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcc2 gn VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* output buffer
xmf VDD Z W W sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=10
+ ad=58 as=58 pd=202.9 ps=202.9
xmfb W IB VSS VSS sky130_fd_pr__nfet_01v8 w=30.24 l=8 nf=4
+ ad=8.77 as=8.77 pd=31.4 ps=31.4

.ends icfoa_p
