* replica.sp  kimos Vc replica and RB sink loop margins, headroom
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 0
.param rsel = 0
.include $ROOT/benches/supply.spice
.include $ROOT/benches/fixture.spice

* source through 1 kohm
vsrc src 0 dc 0.5
rsrc src in 1k

* Tian probes
* Vc drives the filter units, the replica gates sense it through VCS
vpr vcs vc dc 0 ac 0
ipr 0 vcs dc 0 ac 0

* the mirror amplifier drives YD, the RB sinks and their Miller capacitor
* sit on YDS
vps yds yd dc 0 ac 0
ips 0 yds dc 0 ac 0

xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4
+ x_s x_s x_a x_a x_b x_b f_a f_a f_b f_b vc vcs yd yds vdd 0 kimos_open

.control
set num_threads=1

* operating point from a 400 us settling run
* Newton iteration from the start values lands on false states of the
* replica and class-AB loops, or fails on some mismatch samples, so it is
* skipped and the point always comes from the circuit's own settling.
optran 0 0 0 2u 400u 0

* trim codes 0 and 31
foreach trim 0 31
  alterparam code = $trim
  reset
  op
  let headroom = vdd - v(vc)
  echo "# code $trim, Vc $&v(vc) V"
  echo "headroom_v = $&headroom"

  * replica loop, then the RB sink loop
  foreach loop 0 1
    if $loop = 0
      set probe = r
      set drive = vc
      set sense = vcs
      set figure = pm_deg
      set name = "replica loop"
    else
      set probe = s
      set drive = yd
      set sense = yds
      set figure = sink_pm_deg
      set name = "sink loop"
    end
    alter vp$probe acmag = 1
    ac dec 40 1 100meg
    let tv = -v($drive)/v($sense)
    set tvplot = $curplot
    alter vp$probe acmag = 0
    alter ip$probe acmag = 1
    ac dec 40 1 100meg
    let ia = i(vp$probe)
    let ti = ia/(1 - ia)
    let tvv = {$tvplot}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac fc when tdb=0 fall=LAST
    meas ac ph find tph at=fc
    let turns = -floor(-ph/360)
    let pm = 180 + ph - 360*turns
    let tdc = tdb[0]
    alter ip$probe acmag = 0
    echo "# code $trim, $name gain $&tdc dB at 1 Hz, crossover $&fc Hz"
    echo "$figure = $&pm"
  end
end
.endc
.end
