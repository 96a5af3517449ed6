* noise.sp  kimos output noise over gain, f0/2 to 2f0, both ranges
.include $ROOT/spice/vc_loop.spice
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.param code = 15
.param rsel = 0
.include $ROOT/benches/supply.spice
.include $ROOT/benches/fixture.spice

* source through 1 kohm
vsrc src 0 dc 0.5 ac 1
rsrc src in 1k

xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4 vdd 0 kimos

.control
set num_threads=1

* operating point from a 400 us settling run
* Newton iteration from the start values lands on false states of the
* replica and class-AB loops, or fails on some mismatch samples, so it is
* skipped and the point always comes from the circuit's own settling.
optran 0 0 0 2u 400u 0
set filetype=ascii

* 50 kHz range
alterparam rsel = 0
reset
ac dec 200 5k 500k
meas ac gain_pk max vm(bp)
let g3 = gain_pk/sqrt(2)
meas ac f_lo when vm(bp)=g3 rise=1
meas ac f_hi when vm(bp)=g3 fall=1
let f0 = sqrt(f_lo*f_hi)
let f_start = f0/2
let f_stop = 2*f0
echo "band 50k f0 $&f0 gain $&gain_pk" > noise_50k.meta
noise v(bp) vsrc dec 100 $&f_start $&f_stop 1
write noise_50k.raw all

* 12.5 kHz range
alterparam rsel = 1
reset
ac dec 200 1.25k 125k
meas ac gain_pk max vm(bp)
let g3 = gain_pk/sqrt(2)
meas ac f_lo when vm(bp)=g3 rise=1
meas ac f_hi when vm(bp)=g3 fall=1
let f0 = sqrt(f_lo*f_hi)
let f_start = f0/2
let f_stop = 2*f0
echo "band 12k5 f0 $&f0 gain $&gain_pk" > noise_12k5.meta
noise v(bp) vsrc dec 100 $&f_start $&f_stop 1
write noise_12k5.raw all
.endc
.end
