* -----------------------------------------------------------------------------
* icfoa_n.spice  Inverting ICFOA with a second Z output, class-AB X stage, FVF buffer
* -----------------------------------------------------------------------------
*
* The input pairs, class-AB X stage and its compensation are those of icfoa_p,
* so both stage kinds hold X with the same loop. Z and ZC are inverted copies
* of the X current taken through crossing mirrors: the PMOS copy feeds an
* NMOS mirror that sinks from Z and ZC, and the NMOS copy feeds a PMOS mirror
* that sources into them, so Iz = Izc = -Ix. No node has a time constant
* slower than the X loop.

.subckt icfoa_n Y X XS Z ZC W F FS PARK VCM IB VDD VSS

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
* phase margin, so it is kept at l=150.
xcomp_c      drive_n     comp                           sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcomp_r      comp        X           VSS                sky130_fd_pr__res_high_po  w=0.35 l=150

* -----------------------------------------------------------------------------
* Inverted copies to Z and ZC
* -----------------------------------------------------------------------------

* copies of the output pair
* same devices and cascodes as the output pair, so each carries the X current's half
xcopy_n_0    copy_n_d    drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_n_1    copy_n_d    drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_n_2    copy_n_d    drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_n_3    copy_n_d    drive_n     VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_n_cas  mirror_p    casc_x      copy_n_d    VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_p_0    copy_p_d    drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p_1    copy_p_d    drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p_2    copy_p_d    drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p_3    copy_p_d    drive_p     VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p_cas  mirror_n    casc_p      copy_p_d    VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS crossing mirror, 1:1:1, four units a side
* four lvt units a side at 1 uA keep the diode near 0.5 V; l=4 puts its
* pole above 5 MHz, under 1 degree at 50 kHz
xdio_n_0     dio_nd      mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio_n_1     dio_nd      mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio_n_2     dio_nd      mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdio_n_3     dio_nd      mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* diode cascode, so the diode, Z and ZC drains all sit near 0.24 V
xdio_n_cas   mirror_n    casc_x      dio_nd      VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xz_n_0       z_sink      mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_1       z_sink      mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_2       z_sink      mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_3       z_sink      mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* Z lands on the bank and is cascoded
xz_n_cas     Z           casc_x      z_sink      VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* ZC is cascoded only so that its drains match those of Z and the diode
xzc_n_0      zc_sink     mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc_n_1      zc_sink     mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc_n_2      zc_sink     mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc_n_3      zc_sink     mirror_n    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc_n_cas    ZC          casc_x      zc_sink     VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS crossing mirror, 1:1:1, four units a side
xdio_p_0     dio_pd      mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_p_1     dio_pd      mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_p_2     dio_pd      mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_p_3     dio_pd      mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* diode cascode, so all three PMOS drains sit near 1.47 V
xdio_p_cas   mirror_p    casc_p      dio_pd      VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xz_p_0       z_src       mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_1       z_src       mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_2       z_src       mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_3       z_src       mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_cas     Z           casc_p      z_src       VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xzc_p_0      zc_src      mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_p_1      zc_src      mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_p_2      zc_src      mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_p_3      zc_src      mirror_p    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_p_cas    ZC          casc_p      zc_src      VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Flipped voltage follower, Z to W
* -----------------------------------------------------------------------------

* follower current
* 16 units of the 0.25 uA PMOS reference, about 4 uA
xfvf_src_0   F           bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xfvf_src_1   F           bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xfvf_src_2   F           bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xfvf_src_3   F           bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xfvf_src_4   F           bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xfvf_src_5   F           bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xfvf_src_6   F           bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xfvf_src_7   F           bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16

* input device
* own p-well at W, weak inversion for gm and a low Z level
xfvf_in      F           Z           W           W      sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* shunt device
* Vgs near 0.8 V leaves the input device 0.3 V of Vds, large for low flicker
xfvf_sh      W           FS          VSS         VSS    sky130_fd_pr__nfet_01v8 w=4 l=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole of the local loop
xfvf_cc      F           VSS                            sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* park level replica
* the input device's density at 0.5 uA, its gate and drain on PARK, sits one
* follower Vgs above W, the DC level of Z. The bank parks its open units on it.
xpark_src    PARK        bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xpark_rep    PARK        PARK        W           W      sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* well junctions of the input device
* p-well about 16 x 16 um in a deep n-well about 20 x 20 um, carried as
* capacitance at the working reverse bias, as in icfoa_p
cfvf_pw      W           VDD      80f
cfvf_dn      VSS         VDD      60f

.ends icfoa_n
