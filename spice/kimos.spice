* -----------------------------------------------------------------------------
* kimos.spice  kimos top level and its open-loop view
* -----------------------------------------------------------------------------
*
* kimos_open brings out each loop's break point: XS of every stage, the
* shunt gate FS of each flipped voltage follower, the replica gate VCS and
* the RB sink gate YDS of the replica's mirror amplifier.
* kimos ties them, so benches that break a loop use kimos_open and every
* other bench uses kimos.

.subckt kimos_open IN BP LP VCM IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ X_S XS_S X_A XS_A X_B XS_B F_A FS_A F_B FS_B VC VCS YD YDS VDD VSS

* bias and control
xbias IBIAS IB_S IB_A IB_B IB_LOOP VDD VSS bias
xctrl TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ RANGE_ON RANGE_OFF VDD VSS kimos_ctrl

* replica loop
xloop VC VCS YD YDS VCM IB_LOOP
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ VDD VSS vc_loop

* stage S, summing and first integrator
* R1 is inside stage_s, four units from X of S to IN
xs IN X_S XS_S Z_S BP PARK_S VC VCM IB_S VDD VSS stage_s
xc1 Z_S PARK_S RANGE_ON RANGE_OFF VDD VSS capbank

* stage A, second integrator and damping
* ZC carries -Ix like Z, so the damping current adds at X of S
xa BP X_A XS_A Z_A X_S LP F_A FS_A PARK_A VCM IB_A VDD VSS icfoa_n
xc2 Z_A PARK_A RANGE_ON RANGE_OFF VDD VSS capbank

* R5, four units from X of A to BP
xr5a X_A R5_1 VC VCM VDD VSS mosres
xr5b R5_1 R5_2 VC VCM VDD VSS mosres
xr5c R5_2 R5_3 VC VCM VDD VSS mosres
xr5d R5_3 BP VC VCM VDD VSS mosres

* stage B, low-pass feedback
* its ZC returns to its own idle buffer output, a low-impedance dummy load
xb LP X_B XS_B X_S ZC_B ZC_B F_B FS_B PARK_B VCM IB_B VDD VSS icfoa_n

* R4, one unit from X of B to LP
xr4 X_B LP VC VCM VDD VSS mosres


* wire estimates
* routing over the 0.4 mm2 bank area sets the larger values
cw_in     IN      VSS 0.10p
cw_xs     X_S     VSS 0.20p
cw_xa     X_A     VSS 0.20p
cw_xb     X_B     VSS 0.20p
cw_zs     Z_S     VSS 0.15p
cw_za     Z_A     VSS 0.15p
cw_bp     BP      VSS 0.20p
* p-well of the BP follower in its deep n-well, 31 x 20 um, at the working
* reverse bias; the drawn core's extraction carries no well junctions
cwell_bp  BP      VDD 0.20p
cw_lp     LP      VSS 0.30p
cw_zcb    ZC_B    VSS 0.02p
cw_vc     VC      VSS 0.50p
cw_r5_1   R5_1    VSS 0.01p
cw_r5_2   R5_2    VSS 0.01p
cw_r5_3   R5_3    VSS 0.01p
cw_ibs    IB_S    VSS 0.05p
cw_iba    IB_A    VSS 0.05p
cw_ibb    IB_B    VSS 0.05p
cw_ibl    IB_LOOP VSS 0.05p
cw_ron    RANGE_ON VSS 0.10p
cw_roff   RANGE_OFF VSS 0.10p
cw_t1     T1      VSS 0.02p
cw_t2     T2      VSS 0.02p
cw_t3     T3      VSS 0.02p
cw_t4     T4      VSS 0.02p
cw_t5     T5      VSS 0.02p
cw_t6     T6      VSS 0.02p
cw_t7     T7      VSS 0.02p
cw_t8     T8      VSS 0.02p
cw_t9     T9      VSS 0.02p
cw_t10    T10     VSS 0.02p
cw_t11    T11     VSS 0.02p
cw_t12    T12     VSS 0.02p
cw_t13    T13     VSS 0.02p
cw_t14    T14     VSS 0.02p
cw_t15    T15     VSS 0.02p
cw_t16    T16     VSS 0.02p
cw_t17    T17     VSS 0.02p
cw_t18    T18     VSS 0.02p
cw_t19    T19     VSS 0.02p
cw_t20    T20     VSS 0.02p
cw_t21    T21     VSS 0.02p
cw_t22    T22     VSS 0.02p
cw_t23    T23     VSS 0.02p
cw_t24    T24     VSS 0.02p
cw_t25    T25     VSS 0.02p
cw_t26    T26     VSS 0.02p
cw_t27    T27     VSS 0.02p
cw_t28    T28     VSS 0.02p
cw_t29    T29     VSS 0.02p
cw_t30    T30     VSS 0.02p
cw_t31    T31     VSS 0.02p
.ends kimos_open

.subckt kimos IN BP LP VCM IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
xopen IN BP LP VCM IBIAS RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ X_S X_S X_A X_A X_B X_B F_A F_A F_B F_B VC VC YD YD VDD VSS kimos_open
.ends kimos
