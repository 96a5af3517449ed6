* loop.sp  kimos phase margin of every local feedback loop
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 15
.param rsel = 0
.include $ROOT/benches/supply.spice
.include $ROOT/benches/fixture.spice

* source through 1 kohm
vsrc src 0 dc 0.5 ac 0
rsrc src in 1k

* Tian probes
* each loop is broken between its driving node and its sense gate
vps xs_s x_s dc 0 ac 0
ips 0 xs_s dc 0 ac 0
vpa xs_a x_a dc 0 ac 0
ipa 0 xs_a dc 0 ac 0
vpb xs_b x_b dc 0 ac 0
ipb 0 xs_b dc 0 ac 0
vpfa fs_a f_a dc 0 ac 0
ipfa 0 fs_a dc 0 ac 0
vpfb fs_b f_b dc 0 ac 0
ipfb 0 fs_b dc 0 ac 0

xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4
+ x_s xs_s x_a xs_a x_b xs_b f_a fs_a f_b fs_b vc vc yd yd vdd 0 kimos_open

.control
set num_threads=1

* operating point from a 400 us settling run
* Newton iteration from the start values lands on false states of the
* replica and class-AB loops, or fails on some mismatch samples, so it is
* skipped and the point always comes from the circuit's own settling.
optran 0 0 0 2u 400u 0

* 50 kHz range only
* The banks hang on high-impedance Z outputs, outside every probed loop, so
* the 12.5 kHz range adds nothing here.
foreach range 0

  * X loop of S
  alter @vps[acmag] = 1
  ac dec 40 100 200meg
  let tv = -v(x_s)/v(xs_s)
  set tvplot = $curplot
  alter @vps[acmag] = 0
  alter @ips[acmag] = 1
  ac dec 40 100 200meg
  let ia = i(vps)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_s when tdb=0 fall=LAST
  meas ac ph_s find tph at=fc_s
  let turns = -floor(-ph_s/360)
  let pm = 180 + ph_s - 360*turns
  echo "# range $range, X loop of S: $&pm deg at $&fc_s Hz"
  echo "sum_pm_deg = $&pm"
  alter @ips[acmag] = 0

  * X loop of A
  alter @vpa[acmag] = 1
  ac dec 40 100 200meg
  let tv = -v(x_a)/v(xs_a)
  set tvplot = $curplot
  alter @vpa[acmag] = 0
  alter @ipa[acmag] = 1
  ac dec 40 100 200meg
  let ia = i(vpa)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_a when tdb=0 fall=LAST
  meas ac ph_a find tph at=fc_a
  let turns = -floor(-ph_a/360)
  let pm = 180 + ph_a - 360*turns
  echo "# range $range, X loop of A: $&pm deg at $&fc_a Hz"
  echo "int_pm_deg = $&pm"
  alter @ipa[acmag] = 0

  * buffer loop of A
  alter @vpfa[acmag] = 1
  ac dec 40 100 200meg
  let tv = -v(f_a)/v(fs_a)
  set tvplot = $curplot
  alter @vpfa[acmag] = 0
  alter @ipfa[acmag] = 1
  ac dec 40 100 200meg
  let ia = i(vpfa)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac peak_fa max tdb
  if peak_fa > 0
    meas ac fc_fa when tdb=0 fall=LAST
    meas ac ph_fa find tph at=fc_fa
    let turns = -floor(-ph_fa/360)
    let pm = 180 + ph_fa - 360*turns
    echo "# range $range, buffer loop of A: $&pm deg at $&fc_fa Hz"
    echo "int_pm_deg = $&pm"
  else
    echo "# range $range, buffer loop of A: loop gain peaks at $&peak_fa dB, so it has no crossing"
  end
  alter @ipfa[acmag] = 0

  * X loop of B
  alter @vpb[acmag] = 1
  ac dec 40 100 200meg
  let tv = -v(x_b)/v(xs_b)
  set tvplot = $curplot
  alter @vpb[acmag] = 0
  alter @ipb[acmag] = 1
  ac dec 40 100 200meg
  let ia = i(vpb)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_b when tdb=0 fall=LAST
  meas ac ph_b find tph at=fc_b
  let turns = -floor(-ph_b/360)
  let pm = 180 + ph_b - 360*turns
  echo "# range $range, X loop of B: $&pm deg at $&fc_b Hz"
  echo "fb_pm_deg = $&pm"
  alter @ipb[acmag] = 0

  * buffer loop of B
  * B's follower only loads its own ZC. With Z of B held near 0.5 V by X of S,
  * its shunt device sits in triode and the loop may never reach unity gain.
  alter @vpfb[acmag] = 1
  ac dec 40 100 200meg
  let tv = -v(f_b)/v(fs_b)
  set tvplot = $curplot
  alter @vpfb[acmag] = 0
  alter @ipfb[acmag] = 1
  ac dec 40 100 200meg
  let ia = i(vpfb)
  let ti = ia/(1 - ia)
  let tvv = {$tvplot}.tv
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac peak_fb max tdb
  if peak_fb > 0
    meas ac fc_fb when tdb=0 fall=LAST
    meas ac ph_fb find tph at=fc_fb
    let turns = -floor(-ph_fb/360)
    let pm = 180 + ph_fb - 360*turns
    echo "# range $range, buffer loop of B: $&pm deg at $&fc_fb Hz"
    echo "fb_pm_deg = $&pm"
  else
    echo "# range $range, buffer loop of B: loop gain peaks at $&peak_fb dB, so it has no crossing"
  end
  alter @ipfb[acmag] = 0
end

* loaded buffer gains at 50 kHz
alterparam rsel = 0
reset
alter @vsrc[acmag] = 1
ac lin 1 50k 50k
let gain_s = mag(v(bp)/v(xdut.z_s))
let gain_a = mag(v(lp)/v(xdut.z_a))
echo "gain_buf_s = $&gain_s"
echo "gain_buf_a = $&gain_a"
.endc
.end
