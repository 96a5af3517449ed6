# kimos

kimos is a tunable MOS-C band-pass filter IP on SKY130 for the analog front end of a wearable bio-impedance chip. It selects a 12.5 kHz or 50 kHz excitation carrier with a Q of 2 and 0 dB of gain at f0, from a 1.62 to 1.98 V supply over -40 to 85 C. The filter is a Kerwin-Huelsman-Newcomb biquad of three inverting current feedback op-amps (ICFOA). Every resistor is a string of MOS resistor units across an ICFOA's X terminal and the node that drives its own Y terminal, so the two ends swing in opposite directions about VCM and the square-law term of the triode current cancels ("MOS-C Realization of KHN Biquad Using Inverting Current Feedback Operational Amplifiers", section 3). A replica loop sets the common gate voltage Vc of all units against a trimmed res_high_po reference.

## 1 Block diagram

```
            R1 (4 units)              R5 (4 units)             R4 (1 unit, 5 pF lead)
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

The figures below come from one run of `signoff run signoff/kimos.toml` at commit 512e51b on 2026-12-25, with the drawn core simulated from its extraction and every other block from its schematic. The run took 39 minutes on 8 cores, shared with other simulations, and ended SIGNOFF FAIL only because the planted fault's measurement broke (mended after the run, with the search sweep widened) and the pending list still named the noise rows. The tt column is the typical corner, and the worst of the run is taken over the five corners or, for the mismatch rows, over the 8 mismatch samples. The table was typed out from that run's figures by tools/results_table.py.

| Row | Limit | Unit | tt | Worst of the run | Where |
|---|---|---|---|---|---|
| Centre frequency, 12.5 kHz range, after trim | at least 11500, at most 13500 | Hz | 12550 | 12023 | slow_hot |
| Centre frequency, 50 kHz range, after trim | at least 46000, at most 54000 | Hz | 49847 | 47754 | slow_hot |
| Centre frequency, 12.5 kHz range, after trim, within 4 % | at least 12000, at most 13000 | Hz | 12550 | 12023 | slow_hot |
| Centre frequency, 50 kHz range, after trim, within 4 % | at least 48000, at most 52000 | Hz | 49847 | 47754 | slow_hot |
| Centre frequency, 12.5 kHz range, mid-scale trim code | no limit | Hz | 12550 | 10442 to 17561 | all |
| Centre frequency, 50 kHz range, mid-scale trim code | no limit | Hz | 49847 | 41404 to 69827 | all |
| Quality factor, 12.5 kHz range | at least 1.7, at most 2.3 |  | 1.946 | 1.919 | slow |
| Quality factor, 50 kHz range | at least 1.7, at most 2.3 |  | 1.85 | 1.781 | slow |
| Band-pass gain at f0, 12.5 kHz range | at least -1.5, at most 1.5 | dB | -0.3218 | -0.4416 | slow_rlow |
| Band-pass gain at f0, 50 kHz range | at least -1.5, at most 1.5 | dB | -0.7984 | -1.122 | slow |
| Quality factor, 12.5 kHz range, mismatch | at least 1.7, at most 2.3 |  | 1.909 to 1.979 | 1.909 | tt sample 3 |
| Quality factor, 50 kHz range, mismatch | at least 1.7, at most 2.3 |  | 1.798 to 1.879 | 1.798 | tt sample 3 |
| Band-pass gain at f0, 12.5 kHz range, mismatch | at least -1.5, at most 1.5 | dB | -0.5429 to 0.02463 | -0.5429 | tt sample 5 |
| Band-pass gain at f0, 50 kHz range, mismatch | at least -1.5, at most 1.5 | dB | -1.053 to -0.4895 | -1.053 | tt sample 5 |
| THD, 100 mVpp at f0, 12.5 kHz range | at most -45 | dB | -44.09 | -40.43 | fast |
| THD, 100 mVpp at f0, 50 kHz range | at most -45 | dB | -46.44 | -41.47 | fast |
| THD, 100 mVpp at f0, 12.5 kHz range, stretch | at most -55 | dB | -44.09 | -40.43 | fast |
| THD, 100 mVpp at f0, 50 kHz range, stretch | at most -55 | dB | -46.44 | -41.47 | fast |
| THD, 100 mVpp at f0, 12.5 kHz range, mismatch | at most -45 | dB | -46.62 to -40.87 | -40.87 | tt sample 4 |
| THD, 100 mVpp at f0, 50 kHz range, mismatch | at most -45 | dB | -48.81 to -42.41 | -42.41 | tt sample 4 |
| Output noise f0/2 to 2f0 over gain at f0, 12.5 kHz range | at most 50 | uV | 20.37 | 20.37 | tt |
| Output noise f0/2 to 2f0 over gain at f0, 50 kHz range | at most 50 | uV | 37.36 | 37.36 | tt |
| Supply current, both ranges | at most 200 | uA | 114.5 | 114.5 | tt |
| Phase margin, summing stage in its resistor feedback | at least 45 | deg | 67.8 | 51.53 | slow_rlow |
| Phase margin, integrator in its resistor feedback | at least 45 | deg | 60.94 | 55.68 | slow_hot |
| Phase margin, feedback stage in its resistor feedback | at least 45 | deg | 102.4 | 92.75 | fast |
| Phase margin, Vc replica loop, trim codes 0 and 31 | at least 45 | deg | 87.93 | 86.6 | slow_hot |
| VDD minus Vc, trim codes 0 and 31 | at least 0.2 | V | 0.5927 | 0.2808 | slow_hot |
| Supply ramp to Vc within 1 %, from Vc at 0 and at VDD | at most 500 | us | 143.2 | 193 | slow_hot |
| Rejection of the other carrier, mid-scale trim | at least 15 | dB | 17 | 17 | tt |
| Gain at the selected carrier, mid-scale trim | at least -2, at most 1.5 | dB | -0.786 | -0.786 | tt |
| Rejection of the other carrier, after trim | at least 15 | dB | 17 | 16.52 | slow_hot |
| Gain at the selected carrier, after trim | at least -2, at most 1.5 | dB | -0.783 | -1.001 | slow_rlow |
| Model centre frequency against the transistors | at least -3, at most 3 | % | not built | | |
| Control logic self-checking bench, failed checks | at most 0 |  | not built | | |
| Control logic outputs unknown after reset | at most 0 |  | not built | | |
| Control logic worst setup slack, slow and fast, 5 % derate | at least 0 | ns | not built | | |
| Control logic worst hold slack, slow and fast, 5 % derate | at least 0 | ns | not built | | |
| Control logic routing and DRC violations | at most 0 |  | not built | | |
| Loaded gain of the BP buffer of S at 50 kHz | at least 0.97 |  | 0.977 | 0.9698 | slow_hot |
| Loaded gain of the LP buffer of A at 50 kHz | at least 0.97 |  | 0.9811 | 0.9742 | slow_hot |
| Spread of the three centre frequencies, 50 kHz range | at most 1 | % | 0.7629 | 1.062 | slow_rlow |
| Spread of the three centre frequencies, 12.5 kHz range | at most 1 | % | 0.1849 | 0.2733 | slow_rlow |
| Centre frequency at code 15, 50 kHz range, mismatch sigma over mean | at most 0.02 |  |  | 0.02022 | tt, sigma/mean of 8 samples |
| Centre frequency at code 15, 12.5 kHz range, mismatch sigma over mean | at most 0.02 |  |  | 0.02006 | tt, sigma/mean of 8 samples |
| Centre frequency, 50 kHz range, after trim, mismatch at the trim range's ends | at least 46000, at most 54000 | Hz |  | 51664 | slow sample 4 |
| Centre frequency, 12.5 kHz range, after trim, mismatch at the trim range's ends | at least 11500, at most 13500 | Hz |  | 13024 | slow sample 4 |
| Quality factor, 50 kHz range, three sigmas of mismatch at slow | at least 1.7, at most 2.3 |  |  | 1.711 | slow, 3sigma of 8 samples |
| Quality factor, 12.5 kHz range, three sigmas of mismatch at slow | at least 1.7, at most 2.3 |  |  | 1.849 | slow, 3sigma of 8 samples |
| Band-pass gain at f0, 50 kHz range, three sigmas of mismatch at slow | at least -1.5, at most 1.5 | dB |  | -1.875 | slow, 3sigma of 8 samples |
| Band-pass gain at f0, 12.5 kHz range, three sigmas of mismatch at slow | at least -1.5, at most 1.5 | dB |  | -1.154 | slow, 3sigma of 8 samples |
| THD, 100 mVpp at f0, 50 kHz range, mismatch at the worst corner | at most -45 | dB |  | -41.98 | slow_rlow sample 4 |
| THD, 100 mVpp at f0, 12.5 kHz range, mismatch at the worst corner | at most -45 | dB |  | -41.62 | slow_rlow sample 4 |
| BP from VCM after a range change under 100 mVpp at the new f0 | at most 0.15 | V | 0.0489 | 0.0497 | slow_hot |
| Settling to 1 % after a range change, in periods of the new carrier | at most 5 |  | 2.465 | 3.001 | slow_hot |

Output noise now meets its limit and the design's 40 uV goal in both ranges (37.4 and 20.4 uV), after the impedance level was lowered by 2.5 and every stage was redesigned for low current noise (Output noise attempts). The supply current is 114.5 uA against the plan's 145 uA.

THD misses -45 dB at fast (-41.5 and -40.4 dB), at tt in the 12.5 kHz range (-44.1 dB) and on the worst mismatch samples. At the 32 kohm level the X loops keep a gain of only 15 to 50 at f0, so X of B misses the mirror of LP by several percent with a large second harmonic (distortion attempts 6 to 8). The BP buffer of S reads 0.9698 at slow_hot against its own row of 0.97, the spread of the three centre frequencies reaches 1.06 % at the untrimmed 73 kHz of slow_rlow, the untrimmed f0 spreads by 2.02 % (one sigma) against 2 %, and the 50 kHz gain reaches -1.88 dB at three sigmas at slow. Each of these is listed in signoff/pending with its figure. The stretch rows (f0 within 4 % after trim, THD under -55 dB) are missed: after trim f0 reads 47754 Hz at slow_hot.

The drawn core has its own configuration, signoff/stage_s.toml. DRC (KLayout and Magic), LVS, extraction and its planted layout fault pass; its own row, the X tracking of the core alone at 50 kHz, reads 0.941 at fast on the extracted netlist against 0.95 and stands in the pending list.

## 3 Use

Two commands cover normal work:

```
make typ     # whole filter at tt in both ranges: f0, Q, gain and supply current
make test    # pytest, then signoff run on every configuration, then signoff/pending
```

`make layout` draws the core (stage S with its R1 string) with Magic from the kit's device generators into build/layout, and `make extract` extracts it and runs its own bench and the whole filter's trim, thd and noise benches on the extracted netlist. Every whole-filter bench simulates the drawn core from its extraction, because signoff/kimos.toml gives stage_s its layout. `make corners` repeats the ac and supply benches over the five corners with the 8-seed mismatch run and adds the 150 mVpp overload run, and `make crossings` runs the replica, thd and loop benches at the corner crossings and the trim bench with 8 mismatch samples at fast_cold_rhigh and slow_hot_rhigh. Both fail when a simulation fails or a figure is missing, and both are kept out of CI because of their run time.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Yosys, Magic, KLayout and the SKY130 PDK under PDK_ROOT. Only a SIGNOFF PASS verdict is signed off. Every row that is not met yet, and every part that is not built yet, is listed in signoff/pending.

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
| flow/ | Yosys synthesis of kimos_ctrl, and the layout script of the drawn core with its plot |
| benches/ | ngspice decks of the sign-off benches, and the templates that the trimmed benches fill |
| tools/ | trim search and trimmed benches, FFT and THD, range settling, noise split, KHN equations, netlist writers, results table |
| tests/ | pytest tests, with the generator of their self-made cases in tests/cases (the cases are written for each run, not committed) and the planted faults in tests/faults |
| signoff/ | the sign-off configurations of the filter and of the drawn core, the copied limits and the pending list |
| crossings/ | the configuration of the hand-run corner crossings and the overload run |
| doc/ | design review table, failure log, corner record, recorded attempts and plots |
