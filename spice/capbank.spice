* -----------------------------------------------------------------------------
* capbank.spice  Integrating capacitor bank, 40 pF or 160 pF
* -----------------------------------------------------------------------------

.subckt capbank TOP RANGE VDD VSS

* fixed 40 pF
* four 10 pF MIM units, 70.6 um square, bottom plate at VSS
xcf0 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcf1 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcf2 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcf3 TOP VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* switched 40 pF, unit 1
xcs00 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcs01 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcs02 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcs03 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* about 100 ohm on, far below the 320 kohm of 40 pF at 12.5 kHz
xms0 BOT0 RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* met3 bottom plate to substrate, area and fringe, estimate
cbp0 BOT0 VSS 0.3p

* switched 40 pF, unit 2
xcs10 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcs11 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcs12 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcs13 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* about 100 ohm on, far below the 320 kohm of 40 pF at 12.5 kHz
xms1 BOT1 RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* met3 bottom plate to substrate, area and fringe, estimate
cbp1 BOT1 VSS 0.3p

* switched 40 pF, unit 3
xcs20 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcs21 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcs22 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcs23 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* about 100 ohm on, far below the 320 kohm of 40 pF at 12.5 kHz
xms2 BOT2 RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* met3 bottom plate to substrate, area and fringe, estimate
cbp2 BOT2 VSS 0.3p

.ends capbank
