* -----------------------------------------------------------------------------
* icfoa_n.spice  Inverting ICFOA, class-AB X stage, FVF buffer
* -----------------------------------------------------------------------------

.subckt icfoa_n Y X XS Z ZC W F FS VCM IB VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

* reference diode
* Mirror ratios are counts of repeated identical devices, with w=1 l=4 as the
* 0.25 uA unit. Fingered devices do not scale with nf in these models.
xbias_in1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_in2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_in3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_in4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_nm1 bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_nm2 bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_nm3 bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_nm4 bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_pm1 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_pm2 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_pm3 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_pm4 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* class-AB link gate biases
* six output replicas at 0.25 uA set about 0.05 uA at rest in the output pair
xstack_n link_bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_link_n link_bias_n link_bias_n rep_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_out_n1 rep_n rep_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xrep_out_n2 rep_n rep_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xrep_out_n3 rep_n rep_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xrep_out_n4 rep_n rep_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xrep_out_n5 rep_n rep_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xrep_out_n6 rep_n rep_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xstack_p link_bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_link_p link_bias_p link_bias_p rep_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep_out_p1 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
xrep_out_p2 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
xrep_out_p3 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
xrep_out_p4 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
xrep_out_p5 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
xrep_out_p6 rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10

* cascode biases
* lvt stack keeps the copy cascode out of triode at slow
xcas_n_src casc_n bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_n_top casc_n casc_n casc_n_mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcas_n_bot casc_n_mid casc_n_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Differential difference input
* -----------------------------------------------------------------------------

* tails
* 4 uA per pair
xtail_y1 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y2 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y3 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y4 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y5 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y6 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y7 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y8 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y9 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y10 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y11 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y12 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y13 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y14 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y15 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_y16 tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x1 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x2 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x3 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x4 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x5 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x6 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x7 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x8 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x9 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x10 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x11 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x12 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x13 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x14 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x15 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_x16 tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* pairs
* weak inversion for gm, bodies on their own tails for headroom at 1.62 V
xin_y sum Y tail_y tail_y sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xin_yr drive_n VCM tail_y tail_y sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xin_x sum XS tail_x tail_x sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xin_xr drive_n VCM tail_x tail_x sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* load mirror
* long and wide for low flicker, Vgs low enough to keep the pairs saturated at fast
xload_in sum sum VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4
+ ad=2.32 as=3.48 pd=18.32 ps=27.48
xload_out drive_n sum VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4
+ ad=2.32 as=3.48 pd=18.32 ps=27.48

* compensation
* Both gates get their own RC. The loop gain rises about thirty times when
* one output device carries the peak current, and a single RC on drive_n let
* the loop ring while out_p sourced.
xcomp_r drive_n comp VSS sky130_fd_pr__res_high_po w=0.35 l=64
xcomp_c comp VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26

xcomp_rp drive_p comp_p VSS sky130_fd_pr__res_high_po w=0.35 l=64
xcomp_cp comp_p VDD sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* -----------------------------------------------------------------------------
* Class-AB X stage
* -----------------------------------------------------------------------------

* floating link
* 0.5 uA through the link, split evenly at rest
xlink_src1 drive_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_src2 drive_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_snk1 drive_n IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_snk2 drive_n IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_n drive_p link_bias_n drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_p drive_n link_bias_p drive_p VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pair
* low rest current for low Z noise, lvt so both gates fit in 1.62 V at slow
xout_n X drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xout_p X drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10

* -----------------------------------------------------------------------------
* Inverted copies to Z and ZC
* -----------------------------------------------------------------------------

* copies of the output pair
* Each copy is four output devices and each crossing mirror divides by four,
* so copy and diode noise reach Z and ZC at a quarter of their own current.
xcopy_n1 copy_cas drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcopy_n2 copy_cas drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcopy_n3 copy_cas drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcopy_n4 copy_cas drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcopy_n_cas mirror_p casc_n copy_cas VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcopy_p1 mirror_n drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
xcopy_p2 mirror_n drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
xcopy_p3 mirror_n drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10
xcopy_p4 mirror_n drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10

* NMOS crossing mirror
* long units, Vov near 0.12 V at the rest current
xdio_n1 mirror_n mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio_n2 mirror_n mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio_n3 mirror_n mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio_n4 mirror_n mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xz_n z_sink mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xz_n_cas Z casc_n z_sink VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xzc_n ZC mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS crossing mirror
* Z is not cascoded on this side. At 1.62 V a cascode would leave no room for
* 0.6 uA out of Z, and one long device alone still gives about 1 Gohm.
xdio_p1 mirror_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio_p2 mirror_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio_p3 mirror_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xdio_p4 mirror_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xz_p Z mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xzc_p ZC mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Flipped voltage follower, Z to W
* -----------------------------------------------------------------------------

* follower current
* 18 units near 0.21 uA, about 3.8 uA
* The source gates are filtered, because the reference noise on bias_p would
* otherwise dominate the buffer noise. The gate-source tied device is off at
* rest and turns on only to pull bias_f down at power-up.
xfvf_rf bias_f bias_p bias_p bias_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xfvf_cf bias_f VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40

xfvf_src1 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src2 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src3 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src4 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src5 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src6 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src7 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src8 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src9 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src10 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src11 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src12 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src13 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src14 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src15 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src16 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src17 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xfvf_src18 F bias_f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* input device
* own p-well at W, weak inversion for gm and a low Z level
xfvf_in F Z W W sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* shunt device
* Vgs near 0.8 V leaves the input device 0.3 V of Vds, large for low flicker
xfvf_sh W FS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole of the local loop
xfvf_cc F VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* well junctions of the input device
* Drawn p-well is about 240 um2. The pw2dn diode is kept at 60 um2, because
* ngspice draws a false DC current out of its anode that grows with its size.
xfvf_pw W VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
xfvf_dn VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44

.ends icfoa_n
