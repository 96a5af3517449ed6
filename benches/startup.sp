* startup.sp  kimos Vc settling after a supply ramp
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 0
.param rsel = 0
.param vc_start = 0
.include $ROOT/benches/fixture.spice

* supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})

* source through 1 kohm
vsrc src 0 dc 0.5
rsrc src in 1k

xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4 vdd 0 kimos

* Vc starts discharged or at the full supply
.ic v(xdut.vc) = {vc_start*vdd}

.control
set num_threads=1

foreach trim 0 31
  foreach start 0 1
    alterparam code = $trim
    alterparam vc_start = $start
    reset
    save v(xdut.vc)
    tran 0.5u 700u uic
    meas tran vc_end find v(xdut.vc) at=700u
    meas tran vc_late find v(xdut.vc) at=600u
    let err = abs(v(xdut.vc)/vc_end - 1)
    let settle = vecmax(time*(err gt 0.01))*1e6
    let drift = abs(vc_late/vc_end - 1)
    if drift > 0.002
      echo "# code $trim, start $start: Vc still drifts at 600 us"
      let settle = 700
    end
    echo "# code $trim, Vc from $start x VDD, ends at $&vc_end V"
    echo "settle_us = $&settle"
  end
end
.endc
.end
