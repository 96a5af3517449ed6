* supply.sp  kimos idle supply current in both ranges
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 15
.param rsel = 0
.include $ROOT/benches/supply.spice
.include $ROOT/benches/fixture.spice

* source through 1 kohm
vsrc src 0 dc 0.5
rsrc src in 1k

xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4 vdd 0 kimos

.control
set num_threads=1

* operating point from a 400 us settling run
* Newton iteration from the start values lands on false states of the
* replica and class-AB loops, or fails on some mismatch samples, so it is
* skipped and the point always comes from the circuit's own settling.
optran 0 0 0 2u 400u 0

* the bench's 2 uA bias is drawn from the same supply and is counted
foreach range 0 1
  alterparam rsel = $range
  reset
  save i(vdd)
  tran 1u 200u
  meas tran idd avg i(vdd) from=100u to=200u
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
