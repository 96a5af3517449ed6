* ac.sp  kimos centre frequency, Q and gain at code 13, both ranges
.include $ROOT/spice/kimos.spice
.include $ROOT/build/ctrl/kimos_ctrl.spice
.include $ROOT/benches/fixture.spice

* source through 1 kohm
vsrc src 0 dc 0.5 ac 1
rsrc src in 1k

xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4 vdd 0 kimos

.control
set num_threads=1

* 50 kHz range
op
ac dec 400 5k 500k
meas ac gain_pk max vdb(bp)
let g3 = gain_pk - 3.0103
meas ac f_lo when vdb(bp)=g3 rise=1
meas ac f_hi when vdb(bp)=g3 fall=1
let f0 = sqrt(f_lo*f_hi)
let q = f0/(f_hi - f_lo)
echo "f0_50k_hz = $&f0"
echo "q_50k = $&q"
echo "gain_50k_db = $&gain_pk"

* 12.5 kHz range
alterparam rsel = 1
reset
op
ac dec 400 1.25k 125k
meas ac gain_pk max vdb(bp)
let g3 = gain_pk - 3.0103
meas ac f_lo when vdb(bp)=g3 rise=1
meas ac f_hi when vdb(bp)=g3 fall=1
let f0 = sqrt(f_lo*f_hi)
let q = f0/(f_hi - f_lo)
echo "f0_12k5_hz = $&f0"
echo "q_12k5 = $&q"
echo "gain_12k5_db = $&gain_pk"
.endc
.end
