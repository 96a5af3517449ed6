* replica.sp  kimos Vc replica loop phase margin and headroom
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 0
.param rsel = 0
.param vac = 0 iac = 0
.include $ROOT/benches/supply.spice
.include $ROOT/benches/fixture.spice

* source through 1 kohm
vsrc src 0 dc 0.5
rsrc src in 1k

* Tian probe
* Vc drives the filter units, the replica gates sense it through VCS
vpr vcs vc dc 0 ac {vac}
ipr 0 vcs dc 0 ac {iac}

xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4
+ x_s x_s x_a x_a x_b x_b f_a f_a f_b f_b vc vcs vdd 0 kimos_open

.control
set num_threads=1

* trim codes 0 and 31
foreach trim 0 31
  alterparam code = $trim
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let headroom = vdd - v(vc)
  echo "# code $trim, Vc $&v(vc) V"
  echo "headroom_v = $&headroom"
  ac dec 40 1 100meg
  let tv = -v(vc)/v(vcs)
  set tvplot = $curplot
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 40 1 100meg
  let ia = i(vpr)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc when tdb=0 fall=1
  meas ac ph find tph at=fc
  let pm = 180 + ph
  echo "# code $trim, loop gain $&tdb[0] dB at 1 Hz, crossover $&fc Hz"
  echo "pm_deg = $&pm"
end
.endc
.end
