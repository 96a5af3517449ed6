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
xrep_out_n   rep_n       rep_n       rep_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* two 75 kohm units in series, four times the output group's 37.5 kohm
xrep_deg_0   rep_ns      rep_n1      VSS                sky130_fd_pr__res_high_po   w=0.35 l=75
xrep_deg_1   rep_n1      VSS         VSS                sky130_fd_pr__res_high_po   w=0.35 l=75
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
* sink gate at the drive_n level. The upper diode is a wide lvt device, because
* the degeneration under the lower units already lifts the chain by 0.15 V.
xlink_rsrc   link_top    bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_rtop   link_top    link_top    link_ref    VSS    sky130_fd_pr__nfet_01v8_lvt w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlink_ref_0  link_ref    link_ref    link_ref_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_ref_1  link_ref    link_ref    link_ref_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_ref_r0 link_ref_s  link_ref_m  VSS                sky130_fd_pr__res_high_po   w=0.35 l=150
xlink_ref_r1 link_ref_m  VSS         VSS                sky130_fd_pr__res_high_po   w=0.35 l=150

* cascode biases
* The diode sits on 0.15 V of poly, which leaves about 0.24 V on the output
* NMOS and Z copies above their 0.05 V of degeneration.
xcas_x_src   casc_x      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_x_dio   casc_x      casc_x      casc_x_s    VSS    sky130_fd_pr__nfet_01v8     w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_x_deg   casc_x_s    VSS         VSS                sky130_fd_pr__res_high_po   w=0.35 l=600
* narrow diode against wide cascodes leaves about 0.35 V on the PMOS sources
xcas_p_snk   casc_p      IB          VSS         VSS    sky130_fd_pr__nfet_01v8     w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_p_dio   casc_p      casc_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Differential difference input
* -----------------------------------------------------------------------------

* tails, 2 uA each
* Twice the first cut's tail current doubles the pair gm, which raises the X
* loop gain at f0 and lowers the pairs' share of the X noise voltage.
xtail_y_a    tail_y      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_b    tail_y      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_c    tail_y      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_y_d    tail_y      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_a    tail_x      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_b    tail_x      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_c    tail_x      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xtail_x_d    tail_x      bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16

* pairs
* Y and XS share the sum side, so V(X) settles at 2 VCM - V(Y). The layout
* draws each device as two 4 um fingers, which carry half again the gds of
* one 8 um finger, so nf=2 is given here. The long channel moves the X loop's
* pole from about 50 kHz to 30 kHz at ff, which leaves the loop error at f0
* nearer quadrature, so X follows IN more closely.
xin_y        sum         Y           tail_y      tail_y sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xin_yr       drive_n     VCM         tail_y      tail_y sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xin_x        sum         XS          tail_x      tail_x sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xin_xr       drive_n     VCM         tail_x      tail_x sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* load mirror
* lvt units at the density of the output NMOS, 2 uA on 37.5 kohm, so sum
* sits near the level of drive_n and both pair drains see one voltage
xload_in_0   sum         sum         load_in_s   VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_1   sum         sum         load_in_s   VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_2   sum         sum         load_in_s   VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_3   sum         sum         load_in_s   VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_4   sum         sum         load_in_s   VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_5   sum         sum         load_in_s   VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_6   sum         sum         load_in_s   VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_7   sum         sum         load_in_s   VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_in_deg load_in_s   VSS         VSS                sky130_fd_pr__res_high_po   w=0.35 l=37.5
xload_out_0  drive_n     sum         load_out_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_1  drive_n     sum         load_out_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_2  drive_n     sum         load_out_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_3  drive_n     sum         load_out_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_4  drive_n     sum         load_out_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_5  drive_n     sum         load_out_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_6  drive_n     sum         load_out_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_7  drive_n     sum         load_out_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out_deg load_out_s VSS         VSS                sky130_fd_pr__res_high_po   w=0.35 l=37.5

* -----------------------------------------------------------------------------
* Class-AB X stage
* -----------------------------------------------------------------------------

* floating link
* 0.5 uA through the link, split evenly at rest
xlink_src    drive_p     bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xlink_snk_0  drive_n     link_ref    link_snk_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_snk_1  drive_n     link_ref    link_snk_s  VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_snk_r0 link_snk_s  link_snk_m  VSS                sky130_fd_pr__res_high_po   w=0.35 l=150
xlink_snk_r1 link_snk_m  VSS         VSS                sky130_fd_pr__res_high_po   w=0.35 l=150
xlink_n      drive_p     link_bias_n drive_n     VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlink_p      drive_n     link_bias_p drive_p     VDD    sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* output pair
* Four units a side, 1 uA at rest. The NMOS side sits on 37.5 kohm, because
* the kit's NMOS stays near 0.5 pA/rtHz at 1 uA in any inversion. At 75 kohm
* drive_n swung 0.24 V at the 1.7 uA peak of the X current and the X error
* of S reached -24 dB of IN in second harmonic. The Z copies must keep the
* same units and resistor.
xout_n_0     out_nd      drive_n     out_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n_1     out_nd      drive_n     out_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n_2     out_nd      drive_n     out_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n_3     out_nd      drive_n     out_ns      VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n_deg   out_ns      VSS         VSS                sky130_fd_pr__res_high_po   w=0.35 l=37.5
* 4 pF across the resistor puts its corner near 500 kHz, so the X loop sees the
* full NMOS gm at its crossover. A PMOS gate to VDD is used because an NMOS
* gate at 0.15 V does not invert.
xout_n_byp   VDD         out_ns      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=24 l=20
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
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
* phase margin, so it is kept at l=150. The 21 um square capacitor holds
* the margin at slow_rlow with the drawn core's wiring on X.
xcomp_c      drive_n     comp                           sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcomp_r      comp        X           VSS                sky130_fd_pr__res_high_po  w=0.35 l=150

* -----------------------------------------------------------------------------
* Z output
* -----------------------------------------------------------------------------

* copies of the output pair, cascoded
xz_n_0       z_sink      drive_n     z_ns        VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_1       z_sink      drive_n     z_ns        VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_2       z_sink      drive_n     z_ns        VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_3       z_sink      drive_n     z_ns        VSS    sky130_fd_pr__nfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xz_n_deg     z_ns        VSS         VSS                sky130_fd_pr__res_high_po   w=0.35 l=37.5
xz_n_byp     VDD         z_ns        VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=24 l=20
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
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
* Own p-well at W, weak inversion at 1 uA a finger. R5/2 loads BP with
* 16 uS at tt and about 21 uS where the replica pulls R5 down with the low
* poly corner. Near weak inversion gm only grows with current, so 42 uA is
* needed to hold 0.972 at ss and 85 C with the drain bootstrapped.
xbuf         buf_drain   Z           W           W      sky130_fd_pr__nfet_01v8_lvt w=630 l=1.5 nf=42
+ ad=91.35 as=95.7 pd=646.59 ps=677.38

* drain bootstrap
* A native device with its gate on Z holds the follower's drain about 0.5 V
* above W, so the drain follows the source and the follower's gds drops out
* of the gain. Its Vgs sits near -0.15 V, which leaves 0.5 V on each device
* at ss, -40 C and 1.62 V.
xbuf_cas     VDD         Z           buf_drain   VSS    sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48

* sink reference
* Own 1 uA diode on one degeneration unit, off the bias_p line
xbuf_src_a   buf_ref     bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbuf_src_b   buf_ref     bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbuf_dio_a   buf_ref     buf_ref     buf_ref_s   VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbuf_dio_b   buf_ref     buf_ref     buf_ref_s   VSS    sky130_fd_pr__nfet_01v8     w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xbuf_dio_deg buf_ref_s   VSS         VSS                sky130_fd_pr__res_high_po   w=0.35 l=150

* sink gate filter
* 1.5 Mohm and 30 pF put the corner near 3 kHz. The 42:1 mirror would
* otherwise carry 42 times the reference noise onto BP. A larger time
* constant must not delay the operating point past the benches' settling.
xbuf_filt    buf_ref     buf_gate    VSS                sky130_fd_pr__res_high_po   w=0.35 l=1500
xbuf_cap_0   VSS         buf_gate    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=90 l=20
+ ad=26.1 as=26.1 pd=180.58 ps=180.58
xbuf_cap_1   VSS         buf_gate    VSS         VSS    sky130_fd_pr__nfet_01v8_lvt w=90 l=20
+ ad=26.1 as=26.1 pd=180.58 ps=180.58

* sink
* 42 uA in 21 units at the reference density, on 3.57 kohm (0.15 V). The
* sink needs no cascode, because degeneration leaves its gds far below the
* 16 uS load.
xbuf_snk_0   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_1   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_2   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_3   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_4   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_5   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_6   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_7   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_8   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_9   W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_10  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_11  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_12  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_13  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_14  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_15  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_16  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_17  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_18  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_19  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_20  W           buf_gate    buf_snk_s   VSS    sky130_fd_pr__nfet_01v8     w=3 l=1.5 nf=3
+ ad=0.58 as=0.58 pd=5.16 ps=5.16
xbuf_snk_deg buf_snk_s   VSS         VSS                sky130_fd_pr__res_high_po   w=2.85 l=30.4

* park level replica
* a 43rd follower finger at the same density, its gate and drain on PARK,
* sits one follower Vgs above W, the DC level of Z. The bank parks its open
* units on it.
xpark_src_a  PARK        bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xpark_src_b  PARK        bias_p      VDD         VDD    sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xpark_rep    PARK        PARK        W           W      sky130_fd_pr__nfet_01v8_lvt w=15 l=1.5 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58

.ends icfoa_p
