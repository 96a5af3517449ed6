* -----------------------------------------------------------------------------
* stage_s.spice  Summing stage S with its R1 string, the drawn core
* -----------------------------------------------------------------------------

.subckt stage_s IN X XS Z BP PARK VC VCM IB VDD VSS

* ICFOA+
xs IN X XS Z BP PARK VCM IB VDD VSS icfoa_p

* R1, four units from X to IN
xr1a X    r1_1 VC VCM VDD VSS mosres
xr1b r1_1 r1_2 VC VCM VDD VSS mosres
xr1c r1_2 r1_3 VC VCM VDD VSS mosres
xr1d r1_3 IN   VC VCM VDD VSS mosres

.ends stage_s
