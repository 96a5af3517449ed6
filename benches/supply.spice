* -----------------------------------------------------------------------------
* supply.spice  Steady supply of every bench
* -----------------------------------------------------------------------------

vdd vdd 0 {vdd}
