* range.sp  kimos RANGE change under a carrier, both directions
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 15
.param rsel = 0
.param fcarrier = 12.5k
.include $ROOT/benches/supply.spice
.include $ROOT/benches/fixture.spice

* carrier at the new range's f0, 100 mVpp through 1 kohm
vcarrier src cm dc 0 ac 1 sin(0 50m {fcarrier})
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

* each new range's f0 at code 15
foreach range 1 0
  alterparam rsel = $range
  reset
  let f_nominal = 50e3/(1 + 3*$range)
  let f_start = f_nominal/10
  let f_stop = f_nominal*10
  ac dec 100 $&f_start $&f_stop
  meas ac gain_pk max vm(bp)
  let g3 = gain_pk/sqrt(2)
  meas ac f_lo when vm(bp)=g3 rise=1
  meas ac f_hi when vm(bp)=g3 fall=1
  let f_new = sqrt(f_lo*f_hi)
  let step = 1/(400*f_new)
  let tstop = 200e-6 + 12/f_new
  if $range = 1
    set f_12k5 = "$&f_new"
    set step_12k5 = "$&step"
    set tstop_12k5 = "$&tstop"
  else
    set f_50k = "$&f_new"
    set step_50k = "$&step"
    set tstop_50k = "$&tstop"
  end
  destroy all
end

* 50 kHz to 12.5 kHz, 200 us after the settling run, then 12 periods
alterparam rsel = 0
alterparam rflip = 1
alterparam tflip = 200u
alterparam fcarrier = $f_12k5
reset
save v(bp)
tran $step_12k5 $tstop_12k5 0 $step_12k5
linearize v(bp)
wrdata range_to_12k5.txt v(bp)
echo "tflip 200e-6 f0 $f_12k5 tstop $tstop_12k5" > range_to_12k5.meta

* 12.5 kHz to 50 kHz
alterparam rsel = 1
alterparam rflip = -1
alterparam tflip = 200u
alterparam fcarrier = $f_50k
reset
save v(bp)
tran $step_50k $tstop_50k 0 $step_50k
linearize v(bp)
wrdata range_to_50k.txt v(bp)
echo "tflip 200e-6 f0 $f_50k tstop $tstop_50k" > range_to_50k.meta
.endc
.end
