* -----------------------------------------------------------------------------
* icfoa_n.spice  Inverting ICFOA, class-AB X stage, FVF buffer
* -----------------------------------------------------------------------------

.subckt icfoa_n Y X XS Z ZC W F FS VCM IB VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

* reference diode
* 1 uA in four fingers, so one w=1 l=4 finger is the 0.25 uA unit
xbias_in IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
xbias_nm bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
xbias_pm bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74

* class-AB link gate biases
* replicas at 0.25 uA, output replicas six times the output pair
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
xrep_link_p link_bias_p link_bias_p rep_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xcas_n_src casc_n bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_n_top casc_n casc_n casc_n_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcas_n_bot casc_n_mid casc_n_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_p_snk casc_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_p_dio casc_p casc_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Differential difference input
* -----------------------------------------------------------------------------

* tails
xtail_y tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=16
+ ad=2.32 as=2.61 pd=20.64 ps=23.22
xtail_x tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=16
+ ad=2.32 as=2.61 pd=20.64 ps=23.22

* pairs
xin_y sum Y tail_y tail_y sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xin_yr drive_n VCM tail_y tail_y sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xin_x sum XS tail_x tail_x sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xin_xr drive_n VCM tail_x tail_x sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* load mirror
xload_in sum sum VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xload_out drive_n sum VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* compensation
xcomp_r drive_n comp VSS sky130_fd_pr__res_high_po w=0.35 l=32
xcomp_c comp VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* -----------------------------------------------------------------------------
* Class-AB X stage
* -----------------------------------------------------------------------------

* floating link
xlink_src drive_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_snk drive_n IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_n drive_p link_bias_n drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_p drive_n link_bias_p drive_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pair
xout_n X drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xout_p X drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.26 l=4
+ ad=0.365 as=0.365 pd=3.10 ps=3.10

* -----------------------------------------------------------------------------
* Inverted copies to Z and ZC
* -----------------------------------------------------------------------------

* copies of the output pair
xcopy_n1 copy_cas drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcopy_n2 copy_cas drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcopy_n3 copy_cas drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcopy_n4 copy_cas drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4
+ ad=0.244 as=0.244 pd=2.26 ps=2.26
xcopy_n_cas mirror_p casc_n copy_cas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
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
xdio_n mirror_n mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=16
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
xz_n z_sink mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xz_n_cas Z casc_n z_sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xzc_n ZC mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS crossing mirror
xdio_p mirror_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=8
+ ad=0.487 as=0.487 pd=3.94 ps=3.94
xz_p z_source mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xz_p_cas Z casc_p z_source VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc_p ZC mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Flipped voltage follower, Z to W
* -----------------------------------------------------------------------------

xfvf_src F bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06
xfvf_in F Z W W sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
xfvf_sh W FS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xfvf_cc F VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* well junctions of the input device
xfvf_pw W VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
xfvf_dn VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44

.ends icfoa_n
