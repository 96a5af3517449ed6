* -----------------------------------------------------------------------------
* icfoa_n.spice  Inverting ICFOA, class-AB X stage, FVF buffer
* -----------------------------------------------------------------------------

.subckt icfoa_n Y X XS Z ZC W VCM IB VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

* reference diode
* 1 uA in four 0.25 uA fingers, the unit of every mirror below
xbias_in IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
* 1 uA into the PMOS reference
xbias_nm bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
* lvt because the plain pfet needs 1.2 V of Vsg at this density
xbias_pm bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74

* class-AB link gate biases
* one unit each, replicas of the output and link devices
xstack_n link_bias_n bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_link_n link_bias_n link_bias_n rep_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_out_n rep_n rep_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xstack_p link_bias_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_link_p link_bias_p link_bias_p rep_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_out_p rep_p rep_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode biases
* NMOS stack puts the Z sink drains near 0.6 V, like the X sink
xcas_n_src casc_n bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_n_top casc_n casc_n casc_n_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcas_n_bot casc_n_mid casc_n_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* long diode leaves about 0.4 V across the Z source, so Z can reach 1.1 V at 1.62 V
xcas_p_snk casc_p IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_p_dio casc_p casc_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Differential difference input
* -----------------------------------------------------------------------------

* tails
* 4 uA per pair sets the X voltage noise near 30 nV/rtHz
xtail_y tail_y bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=16
+ ad=2.32 as=2.61 pd=20.64 ps=23.22
xtail_x tail_x bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=16
+ ad=2.32 as=2.61 pd=20.64 ps=23.22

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
* Vgs near 0.66 V keeps the lvt pairs saturated at ff, 85 C
xload_in sum sum VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xload_out drive_n sum VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* compensation
* series resistor adds a zero, so the X loop crosses on it above the X pole
xcomp_r drive_n comp VSS sky130_fd_pr__res_high_po w=0.35 l=32
xcomp_c comp VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* -----------------------------------------------------------------------------
* Class-AB X stage
* -----------------------------------------------------------------------------

* floating link
* 0.5 uA through the link, split evenly at rest
xlink_src drive_p bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_snk drive_n IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_n drive_p link_bias_n drive_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_p drive_n link_bias_p drive_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pair
* 0.25 uA at rest for low Z noise, lvt so both gates fit in 1.62 V at ss, -40 C
xout_n X drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p X drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Inverted copies to Z and ZC
* -----------------------------------------------------------------------------

* copies of the output pair
* the NMOS copy is cascoded so its drain sits near X, not near VDD
xcopy_n copy_cas drive_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_n_cas mirror_p casc_n copy_cas VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xcopy_p mirror_n drive_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS crossing mirror
* narrow and long for low gm, pole still above 5 MHz
xdio_n mirror_n mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xz_n z_sink mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xz_n_cas Z casc_n z_sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xzc_n ZC mirror_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS crossing mirror
xdio_p mirror_p mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xz_p z_source mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xz_p_cas Z casc_p z_source VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xzc_p ZC mirror_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Flipped voltage follower, Z to W
* -----------------------------------------------------------------------------

* 3 uA follower current, 12 units
xfvf_src follow bias_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06
* input device in its own p-well at W, weak inversion for gm and a low Z level
xfvf_in follow Z W W sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
* narrow shunt device so its Vgs leaves the input device 0.3 V of Vds
xfvf_sh W follow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* sets the dominant pole of the local loop
xfvf_cc follow VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* well junctions of the input device
xfvf_pw W VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
xfvf_dn VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=112 perim=44

.ends icfoa_n
