* loop.sp  kimos phase margin of every local feedback loop
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 13
.param rsel = 0
.param vac_s = 0 iac_s = 0 vac_a = 0 iac_a = 0 vac_b = 0 iac_b = 0
.param vac_in = 0 vac_fa = 0 iac_fa = 0 vac_fb = 0 iac_fb = 0
.include $ROOT/benches/supply.spice
.include $ROOT/benches/fixture.spice

* source through 1 kohm
vsrc src 0 dc 0.5 ac {vac_in}
rsrc src in 1k

* Tian probes
* each loop is broken between its driving node and its sense gate
vps xs_s x_s dc 0 ac {vac_s}
ips 0 xs_s dc 0 ac {iac_s}
vpa xs_a x_a dc 0 ac {vac_a}
ipa 0 xs_a dc 0 ac {iac_a}
vpb xs_b x_b dc 0 ac {vac_b}
ipb 0 xs_b dc 0 ac {iac_b}
vpfa fs_a f_a dc 0 ac {vac_fa}
ipfa 0 fs_a dc 0 ac {iac_fa}
vpfb fs_b f_b dc 0 ac {vac_fb}
ipfb 0 fs_b dc 0 ac {iac_fb}

xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4
+ x_s xs_s x_a xs_a x_b xs_b f_a fs_a f_b fs_b vc vc vdd 0 kimos_open

.control
set num_threads=1

* one range after the other
foreach range 0 1
  alterparam rsel = $range

  * X loop of S
  alterparam vac_s = 1
  reset
  ac dec 40 100 200meg
  let tv = -v(x_s)/v(xs_s)
  set tvplot = $curplot
  alterparam vac_s = 0
  alterparam iac_s = 1
  reset
  ac dec 40 100 200meg
  let ia = i(vps)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_s when tdb=0 fall=1
  meas ac ph_s find tph at=fc_s
  let pm = 180 + ph_s
  echo "# range $range, X loop of S: $&pm deg at $&fc_s Hz"
  echo "sum_pm_deg = $&pm"
  alterparam iac_s = 0

  * X loop of A
  alterparam vac_a = 1
  reset
  ac dec 40 100 200meg
  let tv = -v(x_a)/v(xs_a)
  set tvplot = $curplot
  alterparam vac_a = 0
  alterparam iac_a = 1
  reset
  ac dec 40 100 200meg
  let ia = i(vpa)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_a when tdb=0 fall=1
  meas ac ph_a find tph at=fc_a
  let pm = 180 + ph_a
  echo "# range $range, X loop of A: $&pm deg at $&fc_a Hz"
  echo "int_pm_deg = $&pm"
  alterparam iac_a = 0

  * buffer loop of A
  alterparam vac_fa = 1
  reset
  ac dec 40 100 200meg
  let tv = -v(f_a)/v(fs_a)
  set tvplot = $curplot
  alterparam vac_fa = 0
  alterparam iac_fa = 1
  reset
  ac dec 40 100 200meg
  let ia = i(vpfa)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_fa when tdb=0 fall=1
  meas ac ph_fa find tph at=fc_fa
  let pm = 180 + ph_fa
  echo "# range $range, buffer loop of A: $&pm deg at $&fc_fa Hz"
  echo "int_pm_deg = $&pm"
  alterparam iac_fa = 0

  * X loop of B
  alterparam vac_b = 1
  reset
  ac dec 40 100 200meg
  let tv = -v(x_b)/v(xs_b)
  set tvplot = $curplot
  alterparam vac_b = 0
  alterparam iac_b = 1
  reset
  ac dec 40 100 200meg
  let ia = i(vpb)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_b when tdb=0 fall=1
  meas ac ph_b find tph at=fc_b
  let pm = 180 + ph_b
  echo "# range $range, X loop of B: $&pm deg at $&fc_b Hz"
  echo "fb_pm_deg = $&pm"
  alterparam iac_b = 0

  * buffer loop of B
  alterparam vac_fb = 1
  reset
  ac dec 40 100 200meg
  let tv = -v(f_b)/v(fs_b)
  set tvplot = $curplot
  alterparam vac_fb = 0
  alterparam iac_fb = 1
  reset
  ac dec 40 100 200meg
  let ia = i(vpfb)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_fb when tdb=0 fall=1
  meas ac ph_fb find tph at=fc_fb
  let pm = 180 + ph_fb
  echo "# range $range, buffer loop of B: $&pm deg at $&fc_fb Hz"
  echo "fb_pm_deg = $&pm"
  alterparam iac_fb = 0
end

* loaded buffer gains at 50 kHz
alterparam rsel = 0
alterparam vac_in = 1
reset
ac lin 1 50k 50k
let gain_s = mag(v(bp)/v(xdut.z_s))
let gain_a = mag(v(lp)/v(xdut.z_a))
echo "# buffer gain S $&gain_s"
echo "# buffer gain A $&gain_a"
.endc
.end
