* -----------------------------------------------------------------------------
* fixture.spice  Supplies, references and pin drive of every bench
* -----------------------------------------------------------------------------
*
* Trim code and range are parameters (code, rsel), so a deck changes them with
* alterparam and reset. The pins are driven as the logic inputs they are.

.param code = 13
.param rsel = 0
.param trim_b0 = {code - 2*floor(code/2)}
.param trim_b1 = {floor(code/2) - 2*floor(code/4)}
.param trim_b2 = {floor(code/4) - 2*floor(code/8)}
.param trim_b3 = {floor(code/8) - 2*floor(code/16)}
.param trim_b4 = {floor(code/16) - 2*floor(code/32)}

* supplies and references
vdd   vdd 0 {vdd}
vcm   vcm 0 0.5
ibias vdd ibias 2u

* range and trim pins
vrange range 0 {vdd*rsel}
vtrim0 trim0 0 {vdd*trim_b0}
vtrim1 trim1 0 {vdd*trim_b1}
vtrim2 trim2 0 {vdd*trim_b2}
vtrim3 trim3 0 {vdd*trim_b3}
vtrim4 trim4 0 {vdd*trim_b4}

* output load
cload bp 0 2p
