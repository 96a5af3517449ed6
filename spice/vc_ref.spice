* -----------------------------------------------------------------------------
* vc_ref.spice  Trimmed res_high_po reference for the Vc replica loop
* -----------------------------------------------------------------------------
*
* R(code) = R0 (0.75 + 0.0194 code) with R0 = 317.7 kohm, so R(13) equals four
* mosres units (318.4 kohm) at tt. Segment k is in circuit while Tk is high.

.subckt vc_ref P N T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17
+ T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ VDD VSS

* ---------------------------------------------------------------- fixed part
* 0.75 R0 as six 39.7 kohm pieces, long enough that the heads are a small share
xrf1 P    f1   VSS sky130_fd_pr__res_high_po w=0.35 l=38.945
xrf2 f1   f2   VSS sky130_fd_pr__res_high_po w=0.35 l=38.945
xrf3 f2   f3   VSS sky130_fd_pr__res_high_po w=0.35 l=38.945
xrf4 f3   f4   VSS sky130_fd_pr__res_high_po w=0.35 l=38.945
xrf5 f4   f5   VSS sky130_fd_pr__res_high_po w=0.35 l=38.945
xrf6 f5   c31  VSS sky130_fd_pr__res_high_po w=0.35 l=38.945

* ---------------------------------------------------------------- trim segments
* 0.0194 R0 = 6.16 kohm each, segment k spans c(k) to c(k-1), c0 is N
xrs31 c31  c30  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs30 c30  c29  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs29 c29  c28  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs28 c28  c27  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs27 c27  c26  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs26 c26  c25  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs25 c25  c24  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs24 c24  c23  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs23 c23  c22  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs22 c22  c21  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs21 c21  c20  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs20 c20  c19  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs19 c19  c18  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs18 c18  c17  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs17 c17  c16  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs16 c16  c15  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs15 c15  c14  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs14 c14  c13  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs13 c13  c12  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs12 c12  c11  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs11 c11  c10  VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs10 c10  c9   VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs9  c9   c8   VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs8  c8   c7   VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs7  c7   c6   VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs6  c6   c5   VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs5  c5   c4   VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs4  c4   c3   VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs3  c3   c2   VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs2  c2   c1   VSS sky130_fd_pr__res_high_po w=0.35 l=5.225
xrs1  c1   N    VSS sky130_fd_pr__res_high_po w=0.35 l=5.225

* ---------------------------------------------------------------- shorting switches
* lvt W 80 gives under 25 ohm at slow_hot, so 31 closed switches stay near 0.12 step
xms31 c31  g31  c30  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms30 c30  g30  c29  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms29 c29  g29  c28  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms28 c28  g28  c27  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms27 c27  g27  c26  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms26 c26  g26  c25  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms25 c25  g25  c24  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms24 c24  g24  c23  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms23 c23  g23  c22  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms22 c22  g22  c21  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms21 c21  g21  c20  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms20 c20  g20  c19  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms19 c19  g19  c18  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms18 c18  g18  c17  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms17 c17  g17  c16  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms16 c16  g16  c15  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms15 c15  g15  c14  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms14 c14  g14  c13  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms13 c13  g13  c12  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms12 c12  g12  c11  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms11 c11  g11  c10  VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms10 c10  g10  c9   VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms9  c9   g9   c8   VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms8  c8   g8   c7   VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms7  c7   g7   c6   VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms6  c6   g6   c5   VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms5  c5   g5   c4   VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms4  c4   g4   c3   VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms3  c3   g3   c2   VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms2  c2   g2   c1   VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
xms1  c1   g1   N    VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9

* ---------------------------------------------------------------- gate inverters
* a low Tk closes switch k, and the inverter gives it a full VDD gate
xmip31 g31  T31  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin31 g31  T31  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip30 g30  T30  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin30 g30  T30  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip29 g29  T29  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin29 g29  T29  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip28 g28  T28  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin28 g28  T28  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip27 g27  T27  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin27 g27  T27  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip26 g26  T26  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin26 g26  T26  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip25 g25  T25  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin25 g25  T25  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip24 g24  T24  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin24 g24  T24  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip23 g23  T23  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin23 g23  T23  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip22 g22  T22  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin22 g22  T22  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip21 g21  T21  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin21 g21  T21  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip20 g20  T20  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin20 g20  T20  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip19 g19  T19  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin19 g19  T19  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip18 g18  T18  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin18 g18  T18  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip17 g17  T17  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin17 g17  T17  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip16 g16  T16  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin16 g16  T16  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip15 g15  T15  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin15 g15  T15  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip14 g14  T14  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin14 g14  T14  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip13 g13  T13  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin13 g13  T13  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip12 g12  T12  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin12 g12  T12  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip11 g11  T11  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin11 g11  T11  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip10 g10  T10  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin10 g10  T10  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip9  g9   T9   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin9  g9   T9   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip8  g8   T8   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin8  g8   T8   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip7  g7   T7   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin7  g7   T7   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip6  g6   T6   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin6  g6   T6   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip5  g5   T5   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin5  g5   T5   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip4  g4   T4   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin4  g4   T4   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip3  g3   T3   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin3  g3   T3   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip2  g2   T2   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin2  g2   T2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xmip1  g1   T1   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin1  g1   T1   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vc_ref
