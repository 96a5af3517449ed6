* carrier.sp  kimos two-carrier selection at code 15, both ranges
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 15
.param rsel = 0
.include $ROOT/benches/supply.spice
.include $ROOT/benches/fixture.spice

* both carriers, 50 mVpp each, through 1 kohm
vtone1 src tone 0 sin(0 25m 12.5k)
vtone2 tone cm 0 sin(0 25m 50k)
vsrccm cm 0 0.5
rsrc src in 1k

xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4 vdd 0 kimos

.control
set num_threads=1

* operating point from a 400 us settling run
* Newton iteration from the start values lands on false states of the
* replica and class-AB loops, or fails on some mismatch samples, so it is
* skipped and the point always comes from the circuit's own settling.
optran 0 0 0 2u 400u 0
set wr_singlescale
set wr_vecnames

* 50 kHz range, settled over 9 time constants of the band
alterparam rsel = 0
reset
save v(bp) v(src)
tran 0.2u 320u 0 0.2u
linearize v(bp) v(src)
wrdata carrier_50k.txt v(bp) v(src)
echo "f0 12500 tstop 320e-6 selected 4 other 1" > carrier_50k.meta

* 12.5 kHz range
alterparam rsel = 1
reset
save v(bp) v(src)
tran 0.2u 640u 0 0.2u
linearize v(bp) v(src)
wrdata carrier_12k5.txt v(bp) v(src)
echo "f0 12500 tstop 640e-6 selected 1 other 4" > carrier_12k5.meta
.endc
.end
