* range.sp  kimos RANGE change under a carrier, both directions
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 15
.param rsel = 0
.param fcarrier = 12.5k
.include $ROOT/benches/supply.spice
.include $ROOT/benches/fixture.spice

* carrier, 100 mVpp through 1 kohm
vcarrier src cm 0 sin(0 50m {fcarrier})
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

* 50 kHz to 12.5 kHz, 200 us after the settling run, then 12 periods
alterparam rsel = 0
alterparam rflip = 1
alterparam tflip = 200u
alterparam fcarrier = 12.5k
reset
save v(bp)
tran 0.2u 1160u 0 0.2u
linearize v(bp)
wrdata range_to_12k5.txt v(bp)
echo "tflip 200e-6 f0 12500 tstop 1160e-6" > range_to_12k5.meta

* 12.5 kHz to 50 kHz
alterparam rsel = 1
alterparam rflip = -1
alterparam tflip = 200u
alterparam fcarrier = 50k
reset
save v(bp)
tran 0.05u 440u 0 0.05u
linearize v(bp)
wrdata range_to_50k.txt v(bp)
echo "tflip 200e-6 f0 50000 tstop 440e-6" > range_to_50k.meta
.endc
.end
