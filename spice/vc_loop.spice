* -----------------------------------------------------------------------------
* vc_loop.spice  Replica loop that sets the MOS resistor gate Vc
* -----------------------------------------------------------------------------
*
* Eight mosres units (gates at VCS) and vc_ref carry equal currents into RB,
* which is held at 2 VCM - V(RA), and the OTA moves VC until both drops agree.
* VCS is tied to VC and YDS to YD at the top level, which leaves each loop a
* break point for its phase margin.

.subckt vc_loop VC VCS YD YDS VCM IB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VDD VSS

* ------------------------------------------------------------------------ bias

* input diode
xmn0  IB  IB  VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference, 1 uA
xmn1  pb  IB  VSS VSS sky130_fd_pr__nfet_01v8     w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0  pb  pb  VDD VDD sky130_fd_pr__pfet_01v8     w=6 l=8 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* OTA bias, 1 uA into its diode
xmpo  ibo pb  VDD VDD sky130_fd_pr__pfet_01v8     w=6 l=8 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ------------------------------------------------------- replica and reference

* sense currents, about 0.52 uA each at tt
* Their match sets the replica ratio, so both are placed side by side. At a
* fixed current the ratio error falls only with L, and 20 um is the longest
* length the models bin. W is 10.6 rather than 10 because the longer channel
* carries about 6 % less current at the same W/L.
xmpa  RA  pb  VDD VDD sky130_fd_pr__pfet_01v8     w=10.6 l=20 nf=2 ad=1.537 as=3.074 pd=11.18 ps=22.36
xmpr  RR  pb  VDD VDD sky130_fd_pr__pfet_01v8     w=10.6 l=20 nf=2 ad=1.537 as=3.074 pd=11.18 ps=22.36

* replica string, eight units
* 241 kohm at 0.52 uA drops 0.126 V (tt, code 15), so the mirror amplifier's
* offset weighs little against it, and the trim segments stay long enough for
* their switches. At code 31 the drop grows to 0.19 V, and each end of the
* string must stay within the unit's Vov of VCM. With 0.34 V there the RA end
* pinched off and the mirror amplifier fell into a limit cycle.
xu1   RA   ra1  VCS  VCM  VDD VSS mosres
xu2   ra1  ra2  VCS  VCM  VDD VSS mosres
xu3   ra2  ra3  VCS  VCM  VDD VSS mosres
xu4   ra3  ra4  VCS  VCM  VDD VSS mosres
xu5   ra4  ra5  VCS  VCM  VDD VSS mosres
xu6   ra5  ra6  VCS  VCM  VDD VSS mosres
xu7   ra6  ra7  VCS  VCM  VDD VSS mosres
xu8   ra7  RB   VCS  VCM  VDD VSS mosres

* trimmed reference
xref  RR   RB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VDD VSS vc_ref

* ------------------------------------------------------------ mirror amplifier

* tails, the same unit as the sense currents
xmpt1 ta  pb  VDD VDD sky130_fd_pr__pfet_01v8     w=10.6 l=20 nf=2 ad=1.537 as=3.074 pd=11.18 ps=22.36
xmpt2 tb  pb  VDD VDD sky130_fd_pr__pfet_01v8     w=10.6 l=20 nf=2 ad=1.537 as=3.074 pd=11.18 ps=22.36

* pairs, RA and RB against VCM
* The RA and RB devices share the diode side, so YD balances when
* V(RA) + V(RB) = 2 VCM. Each pair has its own n-well tied to its tail,
* because the tails sit half a replica drop apart and a body effect would
* make the two weak-inversion pairs unequal.
* Their offset moves the replica's common mode off VCM, and every 1 mV of
* it moves f0 by about 0.3 %, so each is 256 um2.
xmd1a xd  RA  ta  ta  sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmd1b YD  VCM ta  ta  sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmd2a xd  RB  tb  tb  sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmd2b YD  VCM tb  tb  sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* load mirror
* lvt keeps xd low, so the pairs stay saturated at fast, 85 C, where their
* Vsg is only about 0.3 V. A longer load would match better, but its gate
* lowers the xd pole, and at 5/20 the sink loop lost about 10 degrees at tt.
xmnl1 xd  xd  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmnl2 YD  xd  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* RB sink, two sense currents at the load density
* The NMOS mirror is built of 2 um fingers and the PMOS mirror of 2 um
* fingers, because the narrow-width Vt shift breaks ratios of unequal widths.
* YD then equals V(xd) in balance. Each sink has a quarter of the load's gate
* area, because its gate with the series poly below sets the sink loop's
* second pole. Their offset only moves YD and leaves Vc alone.
xmns_a RB YDS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmns_b RB YDS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller compensation, 7.4 pF and about 0.35 Mohm
* RB carries about 6 pF of closed trim switches at code 0, so the sink pole
* is low. The series poly turns the right-half-plane zero of the sink into a
* left-half-plane zero near 60 kHz. Above that zero the poly rather than the
* capacitor sets the sink loop's crossover (150 to 310 kHz). At 0.7 Mohm the
* crossover reached 460 kHz with 14 degrees left (slow, code 0), and with
* smaller pairs VC rang at 0.5 MHz. Well below 0.3 Mohm the crossover moves
* down onto the replica loop's own resonance near 90 kHz at code 31.
xcm1  YDS  mz   sky130_fd_pr__cap_mim_m3_1 w=42.9 l=42.9
xcm2  YDS  mz   sky130_fd_pr__cap_mim_m3_1 w=42.9 l=42.9
xrz   mz   RB   VSS  sky130_fd_pr__res_high_po w=0.35 l=350

* ------------------------------------------------------- OTA and Vc decoupling

xota  RA   RR   VC   ibo  VDD  VSS vc_ota

* 160 pF on VC
* It sets the dominant pole of the replica loop and holds Vc against the
* signal the unit gates couple into it. The replica string's channel
* capacitance (about 16 pF) feeds Vc forward into RA and cancels the loop's
* resistive path near 150 kHz, so the loop must cross over well below it at
* code 31, where its gain is highest.
xcd1   VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd2   VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd3   VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd4   VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd5   VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd6   VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd7   VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd8   VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd9   VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd10  VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd11  VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd12  VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd13  VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd14  VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd15  VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcd16  VC   VSS  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

.ends vc_loop
