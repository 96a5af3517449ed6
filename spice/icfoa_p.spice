* -----------------------------------------------------------------------------
* icfoa_p.spice  ICFOA+ with class-AB X stage and follower buffer
* -----------------------------------------------------------------------------

.subckt icfoa_p Y X XS Z W PARK VCM IB VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

* reference diode
* 0.25 uA per 1 um finger, the unit of every mirror below. Mirror devices keep
* nf at 3 or less, because the kit picks its bin from the total width and a
* wider multi-finger device carries a different current per finger.
xbias_in_a   IB          IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbias_in_b   IB          IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16

* PMOS reference, 1 uA
xbias_nm_a   bias_p      IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbias_nm_b   bias_p      IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbias_pm_a   bias_p      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbias_pm_b   bias_p      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16

* class-AB link gate biases
* one unit each through replicas of the link and output devices
xstack_n     link_bias_n bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_link_n  link_bias_n link_bias_n rep_n       VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_out_n   rep_n       rep_n       VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack_p     link_bias_p IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_link_p  link_bias_p link_bias_p rep_p       VDD    sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep_out_p   rep_p       rep_p       VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* link sink reference
* The sink copies a PMOS unit as the link source does, so the two cancel and
* no offset current reaches drive_n. Any offset current there leaves the input
* pairs unbalanced, and the pairs then turn the signal into second harmonic.
* The upper diode holds the PMOS drain near drive_p, and the lvt units hold the
* sink gate at the drive_n level.
xlink_rsrc   link_top    bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_rtop   link_top    link_top    link_ref    VSS    sky130_fd_pr__nfet_01v8     w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_ref_0  link_ref    link_ref    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_ref_1  link_ref    link_ref    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode biases
* a narrow long diode sets the output NMOS drains near 0.24 V
xcas_x_src   casc_x      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_x_dio   casc_x      casc_x      VSS         VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* narrow diode against wide cascodes leaves about 0.35 V on the PMOS sources
xcas_p_snk   casc_p      IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_p_dio   casc_p      casc_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Differential difference input
* -----------------------------------------------------------------------------

* tails, 1 uA each
xtail_y_a    tail_y      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_b    tail_y      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_a    tail_x      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_b    tail_x      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16

* pairs
* Y and XS share the sum side, so V(X) settles at 2 VCM - V(Y)
xin_y        sum         Y           tail_y      tail_y sky130_fd_pr__pfet_01v8_lvt w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_yr       drive_n     VCM         tail_y      tail_y sky130_fd_pr__pfet_01v8_lvt w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_x        sum         XS          tail_x      tail_x sky130_fd_pr__pfet_01v8_lvt w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_xr       drive_n     VCM         tail_x      tail_x sky130_fd_pr__pfet_01v8_lvt w=8 l=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* load mirror
* lvt units at the density of the output NMOS, so sum sits at the level of
* drive_n and both pair drains see the same voltage at rest
xload_in_0   sum         sum         VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_1   sum         sum         VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_2   sum         sum         VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_3   sum         sum         VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_0  drive_n     sum         VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_1  drive_n     sum         VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_2  drive_n     sum         VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_3  drive_n     sum         VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Class-AB X stage
* -----------------------------------------------------------------------------

* floating link
* 0.5 uA through the link, split evenly at rest
xlink_src    drive_p     bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_snk_0  drive_n     link_ref    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_snk_1  drive_n     link_ref    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_n      drive_p     link_bias_n drive_n     VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_p      drive_n     link_bias_p drive_p     VDD    sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* output pair
* four units a side, 1 uA at rest: against the 0.65 uA peak X current the pair
* stays near class A, and four times the gm of one unit lifts the X loop's
* DC gain into the 80 kohm of R4 from about 18 to 80
xout_n_0     out_nd      drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n_1     out_nd      drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n_2     out_nd      drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n_3     out_nd      drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p_0     out_pd      drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p_1     out_pd      drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p_2     out_pd      drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p_3     out_pd      drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* output cascodes
* Both sides are cascoded like their copies, so the copies convey the X current
* without an error from the X swing on the output drains.
xout_n_cas   X           casc_x      out_nd      VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xout_p_cas   X           casc_p      out_pd      VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation
* Miller capacitor with a series resistor that moves its zero into the left half plane
* A longer resistor flattens the loop gain past the output pole and costs
* phase margin, so it is kept at l=150. The 18 um square capacitor, larger
* than icfoa_n's, holds 61 degrees at slow_rlow, where 14 um gave 42.
xcomp_c      drive_n     comp                           sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcomp_r      comp        X           VSS                sky130_fd_pr__res_high_po  w=0.35 l=150

* -----------------------------------------------------------------------------
* Z output
* -----------------------------------------------------------------------------

* copies of the output pair, cascoded
xz_n_0       z_sink      drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_1       z_sink      drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_2       z_sink      drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_3       z_sink      drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_cas     Z           casc_x      z_sink      VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xz_p_0       z_src       drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_1       z_src       drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_2       z_src       drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_3       z_src       drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_cas     Z           casc_p      z_src       VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Buffer, Z to W
* -----------------------------------------------------------------------------

* follower
* own p-well at W, weak inversion for gm. R5/2 loads BP with 6 uS, and a
* loaded gain of 0.97 at fast needs about 210 uS. l=1 halves the gds of l=0.5.
xbuf         VDD         Z           W           W      sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=20
+ ad=29.0 as=31.9 pd=205.8 ps=226.38

* sink
* 20 uA in 27 three-unit devices
xbuf_snk_0   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_1   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_2   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_3   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_4   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_5   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_6   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_7   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_8   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_9   buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_10  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_11  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_12  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_13  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_14  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_15  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_16  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_17  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_18  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_19  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_20  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_21  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_22  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_23  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_24  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_25  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_26  buf_cas     IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=3 l=4 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16

* sink cascode
* lvt on the IB gate voltage leaves about 0.15 V on the sink
xbuf_cas     W           IB          buf_cas     VSS    sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5
+ ad=23.2 as=23.2 pd=160.58 ps=160.58

* park level replica
* a 21st follower finger at the same density, its gate and drain on PARK,
* sits one follower Vgs above W, the DC level of Z. The bank parks its open
* units on it.
xpark_src_a  PARK        bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xpark_src_b  PARK        bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xpark_rep    PARK        PARK        W           W      sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends icfoa_p
