# kimos design failures

Each failure met while building the filter is listed with its cause and fix.

## 1 Floating logic outputs

The first SPICE netlist of kimos_ctrl left RANGE_ON and the thermometer line 16
unconnected. Yosys maps an output that equals an input (range_on is range_sel,
therm[16] is trim[4]) to the same net, and a SPICE subcircuit cannot alias two
ports. The synthesis script now inserts a kit buffer on every such connection,
and the netlist writer fails when a port has no cell on it.

## 2 Mirror ratios set by finger count

The first mirrors of icfoa_p scaled their outputs with nf. The kit's models
pick a bin from the total width, so a wide multi-finger device carried a
different current per finger than the reference and the ratios were off by
tens of percent. Every ratio is now a count of repeated devices of the unit
size, with nf kept at 3 or less.

## 3 Regular PMOS out of room at 1.62 V

The regular pfet_01v8 has |Vt| near 1 V at ss and -40 C, so the first PMOS
mirrors and cascodes left no saturation margin at 1.62 V. The signal-path
PMOS devices are now pfet_01v8_lvt; the bias block keeps the regular device,
where only one gate-source drop is stacked.

## 4 Replica OTA short of gain

The first vc_ota with regular devices had too little gain to hold the
replica resistance within the trim step. Its input pair and cascodes are now
lvt devices with longer channels, which raised the DC gain.

## 5 Limit cycle in a mirror amplifier

A current-mirror amplifier in the replica loop oscillated in a limit cycle
at power-up. A 5 pF Miller capacitor with 100 kohm in series made it stable.

## 6 Leaking thermometer inverters

The inverters that drive the trim ladder's switches leaked enough at fast and
85 C to move the ladder's taps. Their channels are now 0.5 um long.

## 7 False currents from the well diodes

The kit's pw2dn and ps2dn diodes, given areas in um2, get a series
resistance near 60 pohm. ngspice then reports a false DC current of about
0.5 uA per mosres unit into VCM and noisy transients on the buffer outputs.
The well junctions of mosres and of the buffers are carried as capacitors of
the same value at the working reverse bias.

## 8 Slow bias filter in the first icfoa_n buffer

The first flipped voltage follower fed its current sources through an RC
filter whose resistor was a PMOS that is off at rest. That node took
milliseconds to settle, so operating points and transients started from
false states. The sources now share the stage's PMOS reference, and the
noise this adds is in the noise bench.

## 9 Weak X loop in the first icfoa_n

The first icfoa_n ran its class-AB output pair at 0.05 uA, so the output
stage's gain into the 80 kohm of R4 was about 0.1 and the X loop held X of
B within only about 25 % of -LP. The whole filter read Q 8.2 and a gain of
+12 dB in the 50 kHz range, and THD of -17 to -31 dB. icfoa_n now uses the
X stage of icfoa_p, 0.25 uA at rest, and takes Z and ZC from copies of the
output pair through crossing mirrors.

## 10 False operating points of the whole filter

ngspice's default operating point of the whole filter converged to false
states (Vc 0.95 V, BP 0.05 V). A transient operating point (optran) that is
tried only after Newton iteration still failed on one mismatch sample under
the kit's HSPICE compatibility mode, and a 20 us supply ramp left the bias
and X stages unsettled at slow. Every bench now skips Newton iteration and
takes its operating point from a 400 us settling run from a step start.

## 11 Loop phase read over a whole turn

The loop bench read phase margins of 456 degrees, because the probe's phase
unwrapped over a full turn. The margin is now reduced to one turn before it
is printed.

## 12 DC leaking into the harmonics

The first THD figure of the whole filter was -29 dB, with every harmonic from
the second to the ninth at the same -38 dB. The analysis window, cut by time
on ngspice's rounded grid, held one sample less than four whole cycles, so
the 0.5 V level leaked into each harmonic. The window is now the whole number
of samples that ends at tstop, with its mean taken out, and a test with a
pure sine on 0.5 V on such a grid guards it.

## 13 X loops short of gain for the distortion limit

With the window mended, THD read -37 dB. X of B and X of A were off their
targets by 5 to 8 % with a 3 % second harmonic: the class-AB output pairs ran
at 0.25 uA against a 0.65 uA peak, and the X loop's DC gain into R4 was only
about 18. Output pairs, copies and crossing mirrors are now four units a
side, 1 uA at rest, which raised the DC gain to about 80 and THD to -43 dB.

## 14 Offset current at drive_n

With the output pairs at 1 uA the X stage still showed a 6.4 mV offset,
which the input pairs turned into second harmonic because their gm moves
with the signal. The pair drains sat at different levels (sum 0.685 V,
drive_n 0.53 V), the load mirror's Vds differed, and the link sink (from IB)
did not equal the link source (from bias_p). The load mirror is now lvt
units at the output NMOS density, and the link sink is mirrored from a PMOS
unit like the link source, which leaves about 0.2 mV.

## 15 Copies that did not convey alike

The n and p chains of icfoa_n copied the X current with different ratios,
because the crossing-mirror diodes, Z and ZC sat at different drain
voltages, and the Z sink cascode of stage B sat in triode with Z at X of S.
The even-order content of the two halves then did not cancel. The output
NMOS, every copy and both crossing mirrors now have cascodes from one bias
(casc_x), so every drain in a chain sits at the same level.

## 16 Miller resistor too long

A 300 um res_high_po in series with the Miller capacitor flattened the loop
gain past the output pole, and with the cascodes added the margin of S fell
to 43 degrees. At 150 um the margin is back above 54 degrees at tt and 48 at
slow, with the same loop gain at f0.

## 17 Short cascodes with a false start

Cascodes of w=2 l=0.5 gave the best THD at tt (-52.7 dB), but at fast the
transient settled from a false state (BP 0.84 V) and at slow_rlow the
operating point failed to converge. All NMOS cascodes stay at w=4 l=1.

## 18 Output buffer of S short of gain at fast

The BP follower's loaded gain read 0.965 at fast, under the 0.97 that the
resonator needs. R5/2 loads BP with 6 uS against about 300 uS of follower
gm. The follower is now w=200 l=1 at 20 uA, which reads 0.974 at fast in a
block deck.

## 19 Margin of S at slow_rlow

The X loop of S read 42 degrees at slow_rlow, where the low poly corner
shortens the Miller resistor and moves its zero up. Its Miller capacitor is
now 18 um square (about 0.65 pF), which gives 61 degrees at slow_rlow and 62
to 78 degrees at the other corners, with THD at tt unchanged.

## 20 Generated test cases committed

The synthetic waveform and noise cases were committed as files beside their
generator, and the noise cases were in ngspice's raw format, which the
project does not commit. The tests now have tests/cases/make_cases.py write
every case into a temporary folder for each pytest run, and only the
generator is committed.

## 21 Replica string pinched at code 31

The eight-unit replica first ran at 1 uA, a drop of 0.23 V at code 15 and
0.34 V at code 31. At code 31 the RA end of the string then sat 0.17 V above
VCM, more than the unit's Vov there, so that end pinched off and the mirror
amplifier fell into a limit cycle (RA swinging between 0.6 and 1.1 V at tt).
The sense currents are now 0.67 uA, which puts 0.15 V across the replica at
code 15 and 0.23 V at code 31.

## 22 Replica loop past unity near 200 kHz

The long units give the replica string about 16 pF of channel capacitance,
which feeds Vc forward into RA and cancels the loop's resistive path near
150 kHz. With 20 pF on Vc the loop crossed over at 216 kHz with -83 degrees
at slow_hot, code 31. The mirror amplifier's sink loop also peaked near 200
kHz with its 100 kohm zero resistor. Vc now carries 160 pF and the zero
resistor is 0.7 Mohm, which give 78 to 95 degrees at every corner and code.

## 23 Well capacitors in the drawn core's schematic

LVS of the drawn core refused the ideal capacitors that stood for the well
junctions of mosres and of the BP follower, because Magic extracts no well
junctions. They are gone from both cells. The mosres wells sit between AC
grounds, and the follower's p-well is carried at the top level as a
capacitor on BP.

## 24 Devices lost inside deep n-well rings

The kit's guard ring generator, with its substrate type set to nwell, filled
the ring with n-well and left a fixed bounding box on the cell. Once the GDS
was flattened every NMOS inside a deep n-well ring failed to extract as a
device. The rings are drawn with the dnwell substrate type and the property
is removed.

## 25 Noise from stage S's buffer sink

The unfiltered reference diode of stage S gave 16 uV of the 50 kHz range's
noise, almost all of it through the 20:1 mirror of the buffer sink onto BP.
The sink now has its own degenerated 1 uA diode and a gate filter (1.5 Mohm
and 30 pF of MOS gate, a corner near 3 kHz).

## 26 Degenerated class-AB output pairs short of transconductance

Poly degeneration of 75 to 100 kohm under the output NMOS and its copies
took their noise under the allocation, but left the X stages' transconductance
below the 32 kohm loads. drive_n then swung about 0.25 V at the 1.6 uA peaks,
the short input pairs and the bare load mirror had too little drain
resistance there, and the X loops lost most of their gain on the NMOS half
cycle. THD fell to -27 dB with the redesigned icfoa_n and -40 dB with the
redesigned icfoa_p. In icfoa_n the same degeneration pushed the crossing
mirror's diode out of saturation at the peaks under a cascode gate set for
the rest current. The fixes were input pairs of l=4 with their bodies at VDD,
a cascode on the load mirror output and casc_x set for the peak current in
icfoa_n, and in icfoa_p the degeneration halved to 37.5 kohm with 2 uA tails.

## 27 Lost margin on the PMOS half of icfoa_n

drive_p hears drive_n only through the 0.5 uA class-AB link, and the eight
PMOS output and copy gates on it make a pole near the X loop's crossover.
With the long input pairs stage A's X loop kept only 27 degrees at slow. A
Miller pair from drive_p to X closes the PMOS half locally and gives 55
degrees or more at every corner. Its current reaches X but not Z or ZC,
which lowers Q and the gain in the 50 kHz range.

## 28 Capacitor across R4 after the stages changed

A 5 pF capacitor across R4 offset the excess phase of the first-cut
integrators, whose Q in the 50 kHz range reached 2.32 at slow_hot. With the
recut stages the same capacitor pulled Q to 1.65 and the gain to -1.8 dB at
slow, so it was removed.

## 29 Follower gain limited by its own output conductance

The BP follower's loaded gain stayed near 0.965 however wide it was drawn,
because its own gds (about 9 uS at 38 uA) adds to the 15.6 uS of R5/2. A
native device (nfet_03v3_nvt) with its gate on Z now holds the follower's
drain about 0.5 V above W, so its Vds no longer moves with the signal, and
the gain reads 0.970 to 0.980 over the corners.

## 30 Serpentine resistors in the drawn core

Long res_high_po bodies drawn with the generator's snake option extracted
with lengths that depended on their surroundings in the flat layout, and LVS
failed (1480.5 against 1500 um). They are drawn as straight fingers in
series.

## 31 Stage S tracking lower on the drawn core than on its schematic

X of S tracked IN to 0.959 at fast on the schematic and 0.941 on the
extracted core. The layout drew each 8 um input-pair device as two 4 um
fingers, and in the kit's models a 4 um finger has about half again the
output conductance of one 8 um finger at the same current, so the X loop
lost gain. The schematic now gives the pairs as drawn (nf=2), and a 4 um
channel raises the loop's gain, which gives 0.960 at fast, 0.978 at tt and
0.986 at slow_rlow on the extracted core (stage_s sign-off run at 1496f02).

## 32 Follower gain at slow_hot

The BP follower read 0.9698 at slow_hot, where the low poly corner pulls R5
down and the filter loads BP with about 22 uS against 16 uS at tt. The
follower works near weak inversion, so width alone added only 2 to 4 % of
gm. The sink now carries 42 uA in 21 units and the follower 42 fingers at
the same 1 uA density, which gives 0.972 at slow_hot (sign-off run at
1496f02).

## 33 Overload bench without the drawn core

The crossings configuration listed its overload bench's cells without
stage_s, so the netlist lacked the drawn core and ngspice stopped on an
unknown subcircuit. The cell list now matches the sign-off benches.

## 34 Untrimmed f0 spread from the replica's offset

The untrimmed f0 spread over 8 samples at tt read 2.02 % (sigma/mean)
against 2 %. Per sample, Vc accounted for 1.76 % and the stages for
0.56 %. Scaling each gate's Vc sensitivity by the kit's Pelgrom figures put
the OTA pair first (1.52 %), then the mirror amplifier pairs, the sense
sources, the OTA fold sinks and the mirror load (0.7 to 0.9 % each). The
OTA pair is now 64/8, its fold sinks 15.5/20, the sense sources and tails
10.6/20 (the longest length the models bin) and the mirror amplifier pairs
16/16. The ac bench with 8 samples at tt read 1.37 % and 1.36 % right after
the change, and the sign-off run at 1496f02, whose later changes draw other
mismatch samples, reads 1.19 % and 1.20 %.

## 35 Low 50 kHz gain at slow from the Miller current of icfoa_n

The Miller pairs of icfoa_n draw their current from X, and the Z and ZC
copies carried only the output pair's current, so the 50 kHz gain at slow
sat at -1.12 dB and its three-sigma figure over 8 samples at -1.88 dB
against -1.5 dB. A full copy of the Miller current into Z lifted Q to 2.9
at tt, because its phase advance had been offsetting lags elsewhere in the
loop, and copies taken from the drive nodes cost up to 3 dB of THD.
Capacitors from Y into the copy drains, three quarters of the Miller area,
now give Z part of that current back, which centres the 50 kHz gain
(-0.48 dB at slow, three sigma -1.31 dB in the sign-off run at 1496f02). The larger BP swing costs about
1 dB of THD at tt.

## 36 Ripple on Vc from the replica's sink loop

Vc carried a ripple of about 4 mV peak to peak with a 1.9 us period at slow
and code 31, which made the startup bench's drift test pass or fail on its
phase. The mirror amplifier's loop through the RB sinks had 5 to 41 degrees
of margin, because above the 46 kHz zero of the 5 pF and 0.7 Mohm Miller
network the poly set the loop gain and placed the crossover near 460 kHz.
Shortening the poly alone pulled the crossover onto a resonance of the
replica loop near 100 kHz at code 31. The RB sinks are now a quarter of
their gate area at the same density, with 7.4 pF and 0.35 Mohm, which gives
61 degrees or more at every corner at codes 0 and 31 (sign-off run at
1496f02), and the replica bench
prints this margin against a row of its own.

## 37 Model Q fixed at 1.96 while the transistors moved

The first cut of the Verilog-A model took its ICFOAs as ideal followers with
a fitted X resistance, so its Q stayed at 1.95 to 1.98 at every corner and
code while the transistors read 1.90 at slow and 2.14 at slow_hot, an error
of up to 8.6 %. The model bench now runs each stage alone in its string and
fits the X impedance (resistance and inductance), the tracking pole, each Z
and ZC copy's gain and phase, and a current in each icfoa_n copy that
follows Y directly. That last term, about 100 nS and 0.8 pF, carried about
2 % of the Q error by itself. The Q error is now within 1.3 % at every
corner (doc/model.md, section 2).

## 38 Model's LP output inverted

The first cut of the model gave Z of A and Z of B the opposite sign to the
circuit. BP was unchanged, because the two signs cancel around the loop, so
every BP figure agreed and only LP came out inverted. The block bench that
fits each copy's gain now also reads its sign, and a fit with the wrong sign
fails.

## 39 d_cosim hung on a 33-bit output port

The control bench first passed kimos_ctrl's 33 outputs to ngspice as one
Verilog port, and ngspice waited forever, because the Icarus link carries
at most 32 bits on a port. The wrapper now has two output ports (the
thermometer lines and the range pair), which ngspice reads as one output
node list in declared order. The bench also stops on any ngspice warning,
because a wrong port count only warns.

## 40 $isunknown counted known cell outputs

In Icarus 13, $isunknown read every output of the synthesised netlist as
unknown even at a known level, so the first reset test reported all 2112
outputs. The reset test now compares each bit with 0 and 1 instead, and a
netlist with the range inverter removed reads 64 unknown outputs, as it
must.

## 41 Model bench lost its figure under the R5 fault

With R5 drawn as one unit, f0 doubles before trim, and at code 0 of
slow_rlow, slow_hot and fast three times f0 lay above the model's ac sweep,
which ended at ten times the nominal f0. The third-harmonic measure then
failed, the bench exited, and the fault check of the clean-clone run at
51c7910 found no figure to judge. The sweep now reaches 40 times the
nominal f0, and the faulted model reads 10.2 to 10.8 dB of rejection in the
50 kHz range at those corners, against at least 13.33 dB.
