* -----------------------------------------------------------------------------
* icfoa_n.spice  Inverting ICFOA with a second Z output and FVF buffer
* -----------------------------------------------------------------------------

.subckt icfoa_n Y X XS Z ZC W F FS PARK VCM IB VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

* reference diode, 1 uA
* 0.25 uA per 1 um finger, the unit of the bias mirrors. Mirror devices keep
* nf at 3 or less, because the kit picks its bin from the total width.
xbias_in_0   IB          IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbias_in_1   IB          IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16

* NMOS gate filter
* 1 Mohm into about 65 pF of gate puts the corner near 2.4 kHz. A lower
* corner would leave the gates short of their level after the 400 us start
* run, and a larger resistor would add more noise than the diode it filters.
xbias_in_rf  IB          ib_f        VSS                sky130_fd_pr__res_high_po  w=0.35 l=1000
xbias_in_cf_0 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_1 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_2 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_3 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_4 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_5 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_6 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_7 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_8 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_9 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_10 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_in_cf_11 VSS         ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* PMOS reference, 1 uA
xbias_nm_0   bias_p      ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbias_nm_1   bias_p      ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbias_pm_0   bias_p      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbias_pm_1   bias_p      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16

* PMOS gate filter
xbias_pm_rf  bias_p      bias_f      VSS                sky130_fd_pr__res_high_po  w=0.35 l=1000
xbias_pm_cf_0 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_1 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_2 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_3 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_4 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_5 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_6 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_7 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_8 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_9 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_10 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xbias_pm_cf_11 VDD         bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* class-AB link gate biases
* one unit each through replicas of the link and output devices
xstack_n     link_bias_n bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_link_n  link_bias_n link_bias_n rep_n       VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_out_n   rep_n       rep_n       rep_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_out_rn  rep_ns      VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=400
xstack_p     link_bias_p ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_link_p  link_bias_p link_bias_p rep_p       rep_p  sky130_fd_pr__pfet_01v8_lvt w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xrep_out_p   rep_p       rep_p       rep_ps      VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_out_rp  VDD         rep_ps      VSS                sky130_fd_pr__res_high_po  w=0.35 l=400

* link sink reference
* The sink copies a PMOS unit as the link source does, so the two cancel and
* no offset current reaches drive_n. The upper diode holds the PMOS drain
* near drive_p.
xlink_rsrc_0 link_top    bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_rtop   link_top    link_top    link_ref    VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_ref_0  link_ref    link_ref    link_ref_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlink_ref_1  link_ref    link_ref    link_ref_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlink_ref_r  link_ref_s  VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=200

* cascode biases
* The NMOS level is a narrow diode over 0.2 V of poly. The Z-path mirror
* units must keep their Vds at the 2.5 uA peak, when their own 100 kohm
* drops 0.25 V, or the crossing diode leaves saturation and its gate jumps.
xcas_x_src   casc_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_x_dio   casc_x      casc_x      casc_x_s    VSS    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas_x_r     casc_x_s    VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=800
* the narrow diode leaves about 0.4 V on the degenerated PMOS units
xcas_p_snk   casc_p      ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_p_dio   casc_p      casc_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Differential difference input
* -----------------------------------------------------------------------------

* tails, 5 uA each
* The pair current sets the X follower's input noise, which stage B must hold
* near a third of the thermal noise power of R4.
xtail_y_0    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_1    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_2    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_3    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_4    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_5    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_6    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_7    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_8    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_9    tail_y      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_0    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_1    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_2    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_3    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_4    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_5    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_6    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_7    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_8    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_9    tail_x      bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16

* pairs
* Y and XS share the sum side, so V(X) settles at 2 VCM - V(Y). Wide devices
* in weak inversion give the most gm for the tail current. The l=4 channel
* raises their drain resistance at drive_n, and the body at VDD lifts the
* tails near 1 V, so the pairs stay saturated while drive_n swings to 0.8 V.
xin_y        sum         Y           tail_y      VDD    sky130_fd_pr__pfet_01v8_lvt w=60 l=4 nf=4
+ ad=8.7 as=13.05 pd=61.16 ps=91.74
xin_yr       drive_n     VCM         tail_y      VDD    sky130_fd_pr__pfet_01v8_lvt w=60 l=4 nf=4
+ ad=8.7 as=13.05 pd=61.16 ps=91.74
xin_x        sum         XS          tail_x      VDD    sky130_fd_pr__pfet_01v8_lvt w=60 l=4 nf=4
+ ad=8.7 as=13.05 pd=61.16 ps=91.74
xin_xr       drive_n     VCM         tail_x      VDD    sky130_fd_pr__pfet_01v8_lvt w=60 l=4 nf=4
+ ad=8.7 as=13.05 pd=61.16 ps=91.74

* load mirror
* 0.15 V of degeneration sets its noise by the resistors, and the short
* devices keep the pole at sum above the X loop's crossover. The output side
* is cascoded, because drive_n swings 0.27 V under the degenerated output
* pair and the bare l=1 drain held the X loop's gain near 5 there.
xload_in     sum         sum         load_in_s   VSS    sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xload_in_r   load_in_s   VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=30
xload_out    load_out_d  sum         load_out_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xload_out_r  load_out_s  VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=30
xload_cas    drive_n     casc_x      load_out_d  VSS    sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* -----------------------------------------------------------------------------
* Class-AB X stage
* -----------------------------------------------------------------------------

* floating link
* 0.5 uA through the link, split evenly at rest. The PMOS device sits in its
* own n-well at drive_p. With its body at VDD its threshold rises to about
* 0.85 V at ss and -40 C, and the link and its replica run out of headroom.
xlink_src_0  drive_p     bias_f      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_snk_0  drive_n     link_ref    link_snk_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlink_snk_1  drive_n     link_ref    link_snk_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlink_snk_r  link_snk_s  VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=200
xlink_n      drive_p     link_bias_n drive_n     VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_p      drive_n     link_bias_p drive_p     drive_p sky130_fd_pr__pfet_01v8_lvt w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* output pair, 1 uA a side at rest
* Four units a side over one 100 kohm resistor (0.1 V), the group of every
* Z-path mirror below. The resistors set the current noise near 0.3 pA/rtHz
* a side. PMOS units in strong inversion left the class-AB link no headroom
* at ss, -40 C and 1.62 V and were noisier than the degenerated ones. The
* NMOS side has no cascode, because its degeneration gives X over 100 Mohm.
xout_n_0     X           drive_n     out_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n_1     X           drive_n     out_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n_2     X           drive_n     out_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n_3     X           drive_n     out_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n_r     out_ns      VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=100
xout_p_0     out_pd      drive_p     out_ps      VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p_1     out_pd      drive_p     out_ps      VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p_2     out_pd      drive_p     out_ps      VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p_3     out_pd      drive_p     out_ps      VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p_r     VDD         out_ps      VSS                sky130_fd_pr__res_high_po  w=0.35 l=100
xout_p_cas   X           casc_p      out_pd      VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensation
* Miller capacitor with a series resistor that moves its zero into the left
* half plane. The resistor is longer than 1/gm of the degenerated output pair
* (about 100 kohm), or the zero stays too high to save the margin of A.
xcomp_c      drive_n     comp                                sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcomp_r      comp        X           VSS                sky130_fd_pr__res_high_po  w=0.35 l=300
* PMOS side, as on drive_n
* drive_p hears drive_n only through the 0.5 uA link, and its eight gates
* put a pole near the X loop's crossover. A Miller pair of its own closes
* the PMOS half locally and lifts A from 27 to 56 degrees at worst (20 um
* square; 14 um gave 46). Only part of the Miller current reaches Z through
* the copy below, so each added picofarad lowers the peak gain and raises
* the noise over gain.
xcomp_cp     drive_p     comp_p                              sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcomp_rp     comp_p      X           VSS                sky130_fd_pr__res_high_po  w=0.35 l=300

* Miller current copy
* Y sits at the mirror image of X about VCM, so capacitors from Y into the
* copy drains give Z and ZC back part of the current that the Miller pairs
* draw from X. Three quarters of the pairs' area centres the 50 kHz gain at
* slow and adds about 0.9 pF to the node that drives Y. Full copies put Z
* within 2 degrees of X at f0 but lifted Q to 2.9 at tt, because the loop's
* other lags are then left uncorrected. Copies taken from the drive nodes
* instead carried the nonlinear drive swing into Z (up to 3 dB more THD) and
* more than doubled the gain change over the trim range. The 300 um poly in
* series, as in the Miller pairs, keeps A's margin, which fell about 7
* degrees at tt without it.
xcopy_c      Y           copy_c                              sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcopy_r      copy_c      copy_n_d    VSS                sky130_fd_pr__res_high_po  w=0.35 l=300
xcopy_cp     Y           copy_c_p                            sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
xcopy_rp     copy_c_p    copy_p_d    VSS                sky130_fd_pr__res_high_po  w=0.35 l=300

* -----------------------------------------------------------------------------
* Inverted copies to Z and ZC
* -----------------------------------------------------------------------------

* copies of the output pair
xcopy_n_0    copy_n_d    drive_n     copy_ns     VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_n_1    copy_n_d    drive_n     copy_ns     VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_n_2    copy_n_d    drive_n     copy_ns     VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_n_3    copy_n_d    drive_n     copy_ns     VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_n_r    copy_ns     VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=100
xcopy_n_cas  mirror_p    casc_x      copy_n_d    VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_p_0    copy_p_d    drive_p     copy_ps     VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p_1    copy_p_d    drive_p     copy_ps     VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p_2    copy_p_d    drive_p     copy_ps     VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p_3    copy_p_d    drive_p     copy_ps     VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_p_r    VDD         copy_ps     VSS                sky130_fd_pr__res_high_po  w=0.35 l=100
xcopy_p_cas  mirror_n    casc_p      copy_p_d    VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS crossing mirror, 1:1:1
xdio_n_0     dio_nd      mirror_n    dio_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_n_1     dio_nd      mirror_n    dio_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_n_2     dio_nd      mirror_n    dio_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_n_3     dio_nd      mirror_n    dio_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_n_r     dio_ns      VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=100
xdio_n_cas   mirror_n    casc_x      dio_nd      VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xz_n_0       z_sink      mirror_n    z_ns        VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_n_1       z_sink      mirror_n    z_ns        VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_n_2       z_sink      mirror_n    z_ns        VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_n_3       z_sink      mirror_n    z_ns        VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_n_r       z_ns        VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=100
* Z lands on the bank and is cascoded
xz_n_cas     Z           casc_x      z_sink      VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* ZC lands on X of S and needs no cascode
xzc_n_0      ZC          mirror_n    zc_ns       VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_n_1      ZC          mirror_n    zc_ns       VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_n_2      ZC          mirror_n    zc_ns       VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_n_3      ZC          mirror_n    zc_ns       VSS    sky130_fd_pr__nfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_n_r      zc_ns       VSS         VSS                sky130_fd_pr__res_high_po  w=0.35 l=100

* PMOS crossing mirror, 1:1:1
xdio_p_0     dio_pd      mirror_p    dio_ps      VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_p_1     dio_pd      mirror_p    dio_ps      VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_p_2     dio_pd      mirror_p    dio_ps      VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_p_3     dio_pd      mirror_p    dio_ps      VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdio_p_r     VDD         dio_ps      VSS                sky130_fd_pr__res_high_po  w=0.35 l=100
xdio_p_cas   mirror_p    casc_p      dio_pd      VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xz_p_0       z_src       mirror_p    z_ps        VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_1       z_src       mirror_p    z_ps        VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_2       z_src       mirror_p    z_ps        VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_3       z_src       mirror_p    z_ps        VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xz_p_r       VDD         z_ps        VSS                sky130_fd_pr__res_high_po  w=0.35 l=100
xz_p_cas     Z           casc_p      z_src       VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xzc_p_0      zc_src      mirror_p    zc_ps       VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_p_1      zc_src      mirror_p    zc_ps       VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_p_2      zc_src      mirror_p    zc_ps       VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_p_3      zc_src      mirror_p    zc_ps       VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc_p_r      VDD         zc_ps       VSS                sky130_fd_pr__res_high_po  w=0.35 l=100
xzc_p_cas    ZC          casc_p      zc_src      VDD    sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* -----------------------------------------------------------------------------
* Flipped voltage follower, Z to W
* -----------------------------------------------------------------------------

* follower reference
* A strong-inversion PMOS unit of its own, filtered like the bias gates,
* because the follower source turns gate noise straight into W noise. The
* 16:1 mirror multiplies the sink's flicker noise, so the sink is long and wide.
xfvf_ref_snk fvf_bias    ib_f        VSS         VSS    sky130_fd_pr__nfet_01v8     w=4 l=16
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xfvf_ref     fvf_bias    fvf_bias    VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_rf      fvf_bias    fvf_bias_f  VSS                sky130_fd_pr__res_high_po  w=0.35 l=1000
xfvf_cf_0    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_1    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_2    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_3    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_4    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_5    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_6    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_7    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_8    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_9    VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_10   VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfvf_cf_11   VDD         fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8     w=40 l=20 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* follower current
* 16 units of the follower reference, 4 uA
xfvf_src_0   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_1   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_2   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_3   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_4   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_5   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_6   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_7   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_8   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_9   F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_10  F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_11  F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_12  F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_13  F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_14  F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xfvf_src_15  F           fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* input device
* own p-well at W, weak inversion for gm and a low Z level
xfvf_in      F           Z           W           W      sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* shunt device
* Vgs near 0.8 V leaves the input device 0.3 V of Vds, large for low flicker
xfvf_sh      W           FS          VSS         VSS    sky130_fd_pr__nfet_01v8 w=4 l=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole of the local loop
* 20 um square, because 16 um left about 42 degrees at tt
xfvf_cc      F           VSS                            sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* park level replica
* the input device's density at 0.5 uA, its gate and drain on PARK, sits one
* follower Vgs above W, the DC level of Z. The bank parks its open units on it.
xpark_src_0  PARK        fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_src_1  PARK        fvf_bias_f  VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_rep    PARK        PARK        W           W      sky130_fd_pr__nfet_01v8_lvt w=5 l=4 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* well junctions of the input device
* p-well about 16 x 16 um in a deep n-well about 20 x 20 um, carried as
* capacitance at the working reverse bias, as in icfoa_p
cfvf_pw      W           VDD      80f
cfvf_dn      VSS         VDD      60f

.ends icfoa_n
