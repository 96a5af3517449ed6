* stage_s.sp  X tracking of the drawn core with its real loads
.include $ROOT/spice/stage_s.spice
.include $ROOT/benches/supply.spice

* references
vcm vcm 0 0.5
vc  vc  0 1.15
ib  vdd ib 1u

* source through 1 kohm
vsrc src 0 dc 0.5 ac 1
rsrc src in 1k

* X sensed in place, as in kimos
xdut in x x z bp park vc vcm ib vdd 0 stage_s

* loads
* C1 at its 100 pF fixed part, and R5/2 with the output pin on BP. The 10 Mohm
* from Z to PARK stands in for the filter's DC loop, which holds Z one
* follower Vgs above BP, and is 300 times the impedance of C1 at 50 kHz.
cz  z  0   100p
rz  z  park 10meg
rbp bp vcm 64k
cbp bp 0   2p

.control
set num_threads=1
save v(x) v(in) v(z) v(bp)
op
let x_offset_mv = (v(x) - 0.5) * 1000
echo "x_offset_mv = $&x_offset_mv"
ac lin 1 50k 50k
let x_track = -real(v(x) / v(in))
echo "x_track = $&x_track"
.endc
.end
