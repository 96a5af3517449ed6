* -----------------------------------------------------------------------------
* fixture.spice  References, pin drive and load of every bench
* -----------------------------------------------------------------------------
*
* A deck sets the trim code and range (.param code, rsel) before it includes
* this file, and may change them with alterparam and reset. The supply comes
* from supply.spice, or from the deck's own ramp. Logic pins follow VDD as
* pins tied to the supply do.

.param trim_b0 = {code - 2*floor(code/2)}
.param trim_b1 = {floor(code/2) - 2*floor(code/4)}
.param trim_b2 = {floor(code/4) - 2*floor(code/8)}
.param trim_b3 = {floor(code/8) - 2*floor(code/16)}
.param trim_b4 = {floor(code/16) - 2*floor(code/32)}

* references
vcm   vcm 0 0.5
ibias vdd ibias 2u

* range and trim pins
* RANGE steps from rsel by rflip at tflip with a 1 us edge, for the range
* bench. Every other bench keeps rflip at 0.
.param rflip = 0
.param tflip = 1
brange range 0 v = v(vdd)*({rsel} + {rflip}*min(max((time - {tflip})/1u, 0), 1))
etrim0 trim0 0 vdd 0 {trim_b0}
etrim1 trim1 0 vdd 0 {trim_b1}
etrim2 trim2 0 vdd 0 {trim_b2}
etrim3 trim3 0 vdd 0 {trim_b3}
etrim4 trim4 0 vdd 0 {trim_b4}

* output load
cload bp 0 2p
