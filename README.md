# kimos

kimos is a tunable MOS-C band-pass filter IP on SKY130 for the analog front end of a wearable bio-impedance chip. It selects a 12.5 kHz or 50 kHz excitation carrier with a Q of 2 and 0 dB of gain at f0, from a 1.62 to 1.98 V supply over -40 to 85 C. The filter is a Kerwin-Huelsman-Newcomb biquad of three inverting current feedback op-amps (ICFOA). Every resistor is a string of MOS resistor units across an ICFOA's X terminal and the node that drives its own Y terminal, so the two ends swing in opposite directions about VCM and the square-law term of the triode current cancels ("MOS-C Realization of KHN Biquad Using Inverting Current Feedback Operational Amplifiers", section 3). A replica loop sets the common gate voltage Vc of all units against a trimmed res_high_po reference.

## 1 Block diagram

```
            R1 (4 units)              R5 (4 units)             R4 (1 unit, 5 pF across)
        +---/\/\/\---+            +---/\/\/\---+           +---/\/\/\---+
        |            |            |            |           |            |
 IN ----+--Y  [S] X--+    BP -----+--Y  [A] X--+   LP -----+--Y  [B] X--+
           icfoa_p                   icfoa_n                  icfoa_n
            Z --C1-- W=BP             Z --C2-- W=LP            Z ---> X of S
            (stage_s, drawn)          ZC -----> X of S

 Vc: vc_loop (8-unit replica, vc_ref geometric trim ladder, vc_ota) drives every unit
 C1, C2: capbank, 100 pF (RANGE low) or 400 pF (RANGE high); the switched 300 pF
         is parked on PARK, a replica of its Z node's DC level, while open
 kimos_ctrl: TRIM4..0 to the 31-line thermometer code, RANGE drive
```

Each unit is 32 kohm at the nominal code, so R1 = R5 = 128 kohm and R4 = 32 kohm, and f0 = 1/(2 pi R C). The trim ladder sets R(code) = Rn x 1.025^(code - 15), 0.690 to 1.485 of its nominal value, and code 15 is mid-scale.

## 2 Results

The figures below come from one run of `bash .ci/run` on a clean clone of commit cb40856 on 2026-12-25, whose `signoff run signoff/kimos.toml` simulated the drawn core from its extraction and every other block from its schematic. The whole of .ci/run took 24 minutes on 8 cores and 156 CPU-minutes, so a 2-core machine needs about 80 minutes. It ended SIGNOFF OPEN, with every failed item on the pending list. The tt column is the typical corner, and the worst of the run is taken over the five corners or, for the mismatch rows, over the 8 mismatch samples. The control logic's rows come from the flow bench, which times the slow and fast Liberty corners in one run, and from the control-logic bench, which has no process corner; both are judged under tt. The model rows compare the Verilog-A model with the schematic at each corner. The table was typed out from that run's figures by tools/results_table.py.

| Row | Limit | Unit | tt | Worst of the run | Where |
|---|---|---|---|---|---|
| Centre frequency, 12.5 kHz range, after trim | at least 11500, at most 13500 | Hz | 12604 | 12075 | slow_hot |
| Centre frequency, 50 kHz range, after trim | at least 46000, at most 54000 | Hz | 50279 | 48173 | slow_hot |
| Centre frequency, 12.5 kHz range, after trim, within 4 % | at least 12000, at most 13000 | Hz | 12604 | 12075 | slow_hot |
| Centre frequency, 50 kHz range, after trim, within 4 % | at least 48000, at most 52000 | Hz | 50279 | 48173 | slow_hot |
| Centre frequency, 12.5 kHz range, mid-scale trim code | no limit | Hz | 12604 | 10488 to 17642 | all |
| Centre frequency, 50 kHz range, mid-scale trim code | no limit | Hz | 50279 | 41770 to 70462 | all |
| Quality factor, 12.5 kHz range | at least 1.7, at most 2.3 |  | 1.976 | 1.951 | slow |
| Quality factor, 50 kHz range | at least 1.7, at most 2.3 |  | 1.981 | 2.143 | slow_hot |
| Band-pass gain at f0, 12.5 kHz range | at least -1.5, at most 1.5 | dB | -0.1623 | -0.2853 | slow_rlow |
| Band-pass gain at f0, 50 kHz range | at least -1.5, at most 1.5 | dB | -0.1394 | 0.6048 | slow_hot |
| Quality factor, 12.5 kHz range, mismatch | at least 1.7, at most 2.3 |  | 1.958 to 2.007 | 1.958 | tt sample 6 |
| Quality factor, 50 kHz range, mismatch | at least 1.7, at most 2.3 |  | 1.939 to 2.023 | 1.939 | tt sample 6 |
| Band-pass gain at f0, 12.5 kHz range, mismatch | at least -1.5, at most 1.5 | dB | -0.5374 to 0.1004 | -0.5374 | tt sample 6 |
| Band-pass gain at f0, 50 kHz range, mismatch | at least -1.5, at most 1.5 | dB | -0.6245 to 0.08345 | -0.6245 | tt sample 6 |
| THD, 100 mVpp at f0, 12.5 kHz range | at most -45 | dB | -44.99 | -43.12 | fast |
| THD, 100 mVpp at f0, 50 kHz range | at most -45 | dB | -46.32 | -43.4 | fast |
| THD, 100 mVpp at f0, 12.5 kHz range, stretch | at most -55 | dB | -44.99 | -43.12 | fast |
| THD, 100 mVpp at f0, 50 kHz range, stretch | at most -55 | dB | -46.32 | -43.4 | fast |
| THD, 100 mVpp at f0, 12.5 kHz range, mismatch | at most -45 | dB | -59.36 to -38.64 | -38.64 | tt sample 2 |
| THD, 100 mVpp at f0, 50 kHz range, mismatch | at most -45 | dB | -54.16 to -39.02 | -39.02 | tt sample 2 |
| Output noise f0/2 to 2f0 over gain at f0, 12.5 kHz range | at most 50 | uV | 20.37 | 20.37 | tt |
| Output noise f0/2 to 2f0 over gain at f0, 50 kHz range | at most 50 | uV | 36.8 | 36.8 | tt |
| Supply current, both ranges | at most 200 | uA | 118.3 | 118.3 | tt |
| Phase margin, summing stage in its resistor feedback | at least 45 | deg | 70.22 | 55.27 | slow_rlow |
| Phase margin, integrator in its resistor feedback | at least 45 | deg | 61.55 | 56.49 | slow_hot |
| Phase margin, feedback stage in its resistor feedback | at least 45 | deg | 102.5 | 91.61 | fast |
| Phase margin, Vc replica loop, trim codes 0 and 31 | at least 45 | deg | 86.93 | 84.21 | fast |
| VDD minus Vc, trim codes 0 and 31 | at least 0.2 | V | 0.5926 | 0.2804 | slow_hot |
| Supply ramp to Vc within 1 %, from Vc at 0 and at VDD | at most 500 | us | 136.3 | 175.7 | slow_hot |
| Rejection of the other carrier, mid-scale trim | at least 15 | dB | 17.32 | 17.32 | tt |
| Gain at the selected carrier, mid-scale trim | at least -2, at most 1.5 | dB | -0.151 | -0.151 | tt |
| Rejection of the other carrier, after trim | at least 15 | dB | 17.33 | 17.06 | slow_rlow |
| Gain at the selected carrier, after trim | at least -2, at most 1.5 | dB | -0.149 | -0.436 | slow_rlow |
| Model centre frequency against the transistors | at least -3, at most 3 | % | -0.2936 | -0.5319 | slow_rlow |
| Control logic self-checking bench, failed checks | at most 0 |  | 0 | 0 | tt |
| Control logic outputs unknown after reset | at most 0 |  | 0 | 0 | tt |
| Control logic worst setup slack, slow and fast, 5 % derate | at least 0 | ns | 116.5 | 116.5 | tt |
| Control logic worst hold slack, slow and fast, 5 % derate | at least 0 | ns | 0.45 | 0.45 | tt |
| Control logic routing and DRC violations | at most 0 |  | 0 | 0 | tt |
| Loaded gain of the BP buffer of S at 50 kHz | at least 0.97 |  | 0.9787 | 0.9721 | slow_hot |
| Loaded gain of the LP buffer of A at 50 kHz | at least 0.97 |  | 0.9811 | 0.9742 | slow_hot |
| Phase margin, sink loop of the replica's mirror amplifier, trim codes 0 and 31 | at least 45 | deg | 65.56 | 61.38 | slow |
| Spread of the three centre frequencies, 50 kHz range | at most 1 | % | 0.5804 | 0.9146 | slow_rlow |
| Spread of the three centre frequencies, 12.5 kHz range | at most 1 | % | 0.1507 | 0.2494 | slow_rlow |
| Centre frequency at code 15, 50 kHz range, mismatch sigma over mean | at most 0.02 |  |  | 0.01187 | tt, sigma/mean of 8 samples |
| Centre frequency at code 15, 12.5 kHz range, mismatch sigma over mean | at most 0.02 |  |  | 0.01201 | tt, sigma/mean of 8 samples |
| Centre frequency, 50 kHz range, after trim, mismatch at the trim range's ends | at least 46000, at most 54000 | Hz |  | 51811 | slow sample 2 |
| Centre frequency, 12.5 kHz range, after trim, mismatch at the trim range's ends | at least 11500, at most 13500 | Hz |  | 12994 | slow sample 2 |
| Quality factor, 50 kHz range, three sigmas of mismatch at slow | at least 1.7, at most 2.3 |  |  | 1.829 | slow, 3sigma of 8 samples |
| Quality factor, 12.5 kHz range, three sigmas of mismatch at slow | at least 1.7, at most 2.3 |  |  | 1.909 | slow, 3sigma of 8 samples |
| Band-pass gain at f0, 50 kHz range, three sigmas of mismatch at slow | at least -1.5, at most 1.5 | dB |  | -1.308 | slow, 3sigma of 8 samples |
| Band-pass gain at f0, 12.5 kHz range, three sigmas of mismatch at slow | at least -1.5, at most 1.5 | dB |  | -1.009 | slow, 3sigma of 8 samples |
| THD, 100 mVpp at f0, 50 kHz range, mismatch at the worst corner | at most -45 | dB |  | -42.8 | slow_rlow sample 4 |
| THD, 100 mVpp at f0, 12.5 kHz range, mismatch at the worst corner | at most -45 | dB |  | -43.43 | slow_rlow sample 4 |
| BP from VCM after a range change under 100 mVpp at the new f0 | at most 0.15 | V | 0.0497 | 0.0535 | slow_hot |
| Settling to 1 % after a range change, in periods of the new carrier | at most 5 |  | 2.817 | 3.139 | slow_hot |
| Model's gain at f0 over its gain at 3 f0, 50 kHz range, code 15 | at least 13.33, at most 15.87 | dB | 14.6 | 15.17 | slow_hot |
| Model's gain at f0 over its gain at 3 f0, 12.5 kHz range, code 15 | at least 13.33, at most 15.87 | dB | 14.59 | 14.72 | slow_hot |

The datasheet (doc/datasheet.md, written by `make datasheet`, which checks that this table is that of its run) adds the trim, noise, distortion, range change, model and layout figures.

Output noise meets its limit and the design's 40 uV goal in both ranges (36.8 and 20.4 uV), after the impedance level was lowered by 2.5 and every stage was redesigned for low current noise (Output noise attempts). The supply current is 118.3 uA against the plan's 145 uA. Q stays within 1.90 to 2.14 and the gain within -0.48 to +0.60 dB over the five corners, and the mismatch rows of f0, Q and gain hold with margin.

THD misses -45 dB at fast (-43.4 and -43.1 dB), at tt in the 12.5 kHz range by 0.01 dB, and on the worst mismatch samples (-39.0 and -38.6 dB at tt, -42.8 and -43.4 dB at slow_rlow). At the 32 kohm level the X loops keep far less gain at f0 than the plan's 100 (15 to 50 when it was last measured, distortion attempt 6), and the THD of the samples spreads with a sigma of 4 to 5 dB, so the X stages' offsets set the worst case (distortion attempts 7 to 9). These rows stand in signoff/pending with their figures. Of the stretch rows, f0 within 4 % after trim is met (48173 Hz and 12075 Hz at slow_hot, against 48000 and 12000 Hz) and THD under -55 dB is missed.

The Verilog-A model agrees with the schematic at code 15 within -0.53 % in f0 (row model_f0, at most 3 %), -1.30 to +0.55 % in Q and -0.20 to -0.05 dB in gain over the five corners of the same run, and its third-harmonic rejection, 14.3 to 15.2 dB, lies inside the 13.33 to 15.87 dB that Q = 1.7 to 2.3 allows. Its long records, the third-harmonic rejection of a carrier and a square wave over 220 periods at every corner, are in doc/model.md (make model at eac8327). kimos_ctrl's synthesised netlist, run in Icarus around the model at all 32 codes in both ranges, gives no failed check and no unknown output after power-up.

Five planted faults are run, and the fault runs of the same sign-off run read as follows. r4_two_units (R4 drawn as two units) lowers Q in the 50 kHz range to 1.36 to 1.42 over the corners and is caught. r5_one_unit (R5 drawn as one unit, as R4 is) lowers the model's third-harmonic rejection to 9.5 to 10.8 dB at every corner and is caught. r5_three_units (one R5 unit left out) lowers Q only by the root of 3/4, so it is caught at slow alone (13.31 dB against 13.33 dB). therm_off_by_one (the thermometer decode one code late) gives 66 failed checks on the control-logic bench and is caught. zc_to_c1 (the damping output of stage A wired to Z of S) makes the loop bistable: at tt, fast and slow_hot the operating point latches BP to VSS, so the ac bench finds no pass band and gives no Q, and the fault is listed in signoff/pending as a miss; at slow and slow_rlow it reads Q = -2.03 and -2.01.

The drawn core has its own configuration, signoff/stage_s.toml, which signs off: DRC (KLayout and Magic), LVS, extraction, its planted layout fault and its own row, the X tracking of the core alone at 50 kHz (0.960 at fast on the extracted netlist against 0.95), pass.

## 3 Use

Two commands cover normal work:

```
make typ     # whole filter at tt in both ranges: f0, Q, gain and supply current
make test    # pytest, then signoff run on every configuration, then signoff/pending
```

`make flow` places and routes kimos_ctrl with the stock OpenROAD flow on sky130hd (flow/config.mk), timed at the slow and fast Liberty corners against a 200 ns virtual clock with a 5 % derate, and the flow bench prints its worst setup and hold slack and its routing and DRC violations. `make layout` draws the core (stage S with its R1 string) with Magic from the kit's device generators into build/layout, and `make extract` extracts it and runs its own bench and the whole filter's trim, thd and noise benches on the extracted netlist. Every whole-filter bench simulates the drawn core from its extraction, because signoff/kimos.toml gives stage_s its layout. `make corners` repeats the ac and supply benches over the five corners with the 8-seed mismatch run and adds the 150 mVpp overload run, and `make crossings` runs the replica, thd and loop benches at the corner crossings and the trim bench with 8 mismatch samples at fast_cold_rhigh and slow_hot_rhigh. Both exit non-zero when a simulation fails, a figure is missing or a row is missed, and both are kept out of CI because of their run time.

`make model` runs the model bench at the five corners, which fits the Verilog-A model (model/kimos.va) from block runs of the three stages, the unit resistor, the banks and the replica loop, writes each corner's card into model/cards, and compares the model with the transistors at code 15 in both ranges. It then runs the long records on the model alone, the third-harmonic rejection of a carrier and a square-wave excitation over 220 periods, into doc/model.md and doc/model_records.csv. `make ctrl-bench` runs kimos_ctrl's synthesised netlist in Icarus through ngspice's d_cosim around the compiled model at all 32 codes in both ranges, with its reset test. `make datasheet` writes doc/datasheet.md and its plots from the last sign-off run (RUN=folder for another) and the model's records, after it has simulated the plotted curves again on that run's own netlists (about 8 minutes on 3 cores).

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Yosys, Magic, KLayout, OpenROAD, Icarus Verilog 13 (the version that ngspice's d_cosim library is built against; the older Icarus in /usr/bin must come later on PATH), OpenVAF and the SKY130 PDK under PDK_ROOT, and the Python packages numpy, scipy, matplotlib and pytest, which .ci/run installs. Only a SIGNOFF PASS verdict is signed off. Every row that is not met yet, and every part that is not built yet, is listed in signoff/pending.

## 4 Pins

The top level kimos has the pins below.

| Pin | Direction | Function |
|---|---|---|
| IN | input | signal at VCM, driven through 1 kohm |
| BP | output | band-pass output, loaded by 2 pF |
| LP | output | low-pass output, for test |
| VCM | input | 0.5 V reference, gates and wells only |
| IBIAS | input | 2 uA into the pin |
| RANGE | input | 1 selects the 12.5 kHz range |
| TRIM0..TRIM4 | input | static trim code, TRIM4 is the MSB, 15 is mid-scale |
| VDD, VSS | supply | 1.62 to 1.98 V |

## 5 Files

The files are laid out as follows.

| Path | Contents |
|---|---|
| spice/ | one SPICE subcircuit per block, the drawn core stage_s and the top level kimos.spice |
| rtl/ | kimos_ctrl, combinational SystemVerilog |
| flow/ | Yosys synthesis of kimos_ctrl, its OpenROAD flow settings and constraints, and the layout script of the drawn core with its plot |
| benches/ | ngspice decks of the sign-off benches, the templates that the trimmed benches and the plot runs fill, and the Icarus wrappers of the control-logic bench |
| tools/ | trim search and trimmed benches, FFT and THD, range settling, noise split, KHN equations, netlist writers, results table, the flow and control-logic benches, the datasheet generator and its plot runs |
| tests/ | pytest tests, with the generator of their self-made cases in tests/cases (the cases are written for each run, not committed) and the planted faults in tests/faults |
| signoff/ | the sign-off configurations of the filter and of the drawn core, the copied limits and the pending list |
| crossings/ | the configuration of the hand-run corner crossings and the overload run |
| model/ | the Verilog-A model, its fitting bench with the block decks, the long records, and the cards that the bench writes at each corner (generated) |
| doc/ | datasheet, model record (both generated), design review table, failure log, corner record, recorded attempts and plots |
