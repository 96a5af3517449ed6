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

The figures below come from one run of `signoff run signoff/kimos.toml` at commit aa6ea57 on 2026-12-25, which took 17 minutes on 8 cores and ended SIGNOFF OPEN. The tt column is the typical corner, and the worst of the run is taken over the five corners or, for the mismatch rows, over the 8 mismatch samples at tt. The table was typed out from that run's figures by tools/results_table.py.

| Row | Limit | Unit | tt | Worst of the run | Where |
|---|---|---|---|---|---|
| Centre frequency, 12.5 kHz range, after trim | at least 11500, at most 13500 | Hz | 12703 | 13164 | slow_rlow |
| Centre frequency, 50 kHz range, after trim | at least 46000, at most 54000 | Hz | 49425 | 47666 | slow_hot |
| Centre frequency, 12.5 kHz range, after trim, within 4 % | at least 12000, at most 13000 | Hz | 12703 | 13164 | slow_rlow |
| Centre frequency, 50 kHz range, after trim, within 4 % | at least 48000, at most 52000 | Hz | 49425 | 47666 | slow_hot |
| Centre frequency, 12.5 kHz range, mid-scale trim code | no limit | Hz | 11961 | 10114 to 16935 | all |
| Centre frequency, 50 kHz range, mid-scale trim code | no limit | Hz | 46527 | 39442 to 65761 | all |
| Quality factor, 12.5 kHz range | at least 1.7, at most 2.3 |  | 1.996 | 2.021 | slow_hot |
| Quality factor, 50 kHz range | at least 1.7, at most 2.3 |  | 2.025 | 2.114 | slow_hot |
| Band-pass gain at f0, 12.5 kHz range | at least -1.5, at most 1.5 | dB | -0.06484 | -0.1089 | fast |
| Band-pass gain at f0, 50 kHz range | at least -1.5, at most 1.5 | dB | 0.06986 | 0.4795 | slow_hot |
| Quality factor, 12.5 kHz range, mismatch | at least 1.7, at most 2.3 |  | 1.876 to 2.033 | 1.876 | tt sample 2 |
| Quality factor, 50 kHz range, mismatch | at least 1.7, at most 2.3 |  | 1.867 to 2.058 | 1.867 | tt sample 2 |
| Band-pass gain at f0, 12.5 kHz range, mismatch | at least -1.5, at most 1.5 | dB | -0.638 to 0.6223 | -0.638 | tt sample 2 |
| Band-pass gain at f0, 50 kHz range, mismatch | at least -1.5, at most 1.5 | dB | -0.6831 to 0.7258 | 0.7258 | tt sample 6 |
| THD, 100 mVpp at f0, 12.5 kHz range | at most -45 | dB | -58.53 | -49.23 | slow |
| THD, 100 mVpp at f0, 50 kHz range | at most -45 | dB | -53.24 | -48.94 | slow |
| THD, 100 mVpp at f0, 12.5 kHz range, stretch | at most -55 | dB | -58.53 | -49.23 | slow |
| THD, 100 mVpp at f0, 50 kHz range, stretch | at most -55 | dB | -53.24 | -48.94 | slow |
| THD, 100 mVpp at f0, 12.5 kHz range, mismatch | at most -45 | dB | -57.39 to -47.24 | -47.24 | tt sample 7 |
| THD, 100 mVpp at f0, 50 kHz range, mismatch | at most -45 | dB | -61.09 to -46.13 | -46.13 | tt sample 7 |
| Output noise f0/2 to 2f0 over gain at f0, 12.5 kHz range | at most 50 | uV | 82.69 | 82.69 | tt |
| Output noise f0/2 to 2f0 over gain at f0, 50 kHz range | at most 50 | uV | 143.7 | 143.7 | tt |
| Supply current, both ranges | at most 200 | uA | 71.09 | 71.09 | tt |
| Phase margin, summing stage in its resistor feedback | at least 45 | deg | 74.23 | 61.31 | slow_rlow |
| Phase margin, integrator in its resistor feedback | at least 45 | deg | 61.85 | 54.04 | slow_rlow |
| Phase margin, feedback stage in its resistor feedback | at least 45 | deg | 92.66 | 78.66 | fast |
| Phase margin, Vc replica loop, trim codes 0 and 31 | at least 45 | deg | 88.85 | 77.44 | slow |
| VDD minus Vc, trim codes 0 and 31 | at least 0.2 | V | 0.58 | 0.2234 | slow_hot |
| Supply ramp to Vc within 1 %, from Vc at 0 and at VDD | at most 500 | us | 32.08 | 40.42 | slow_hot |
| Rejection of the other carrier, mid-scale trim | at least 15 | dB | 16.77 | 16.77 | tt |
| Gain at the selected carrier, mid-scale trim | at least -2, at most 1.5 | dB | -0.134 | -0.134 | tt |
| Rejection of the other carrier, after trim | at least 15 | dB | 17.33 | 16.75 | slow_rlow |
| Gain at the selected carrier, after trim | at least -2, at most 1.5 | dB | 0.111 | 0.132 | slow |
| Model centre frequency against the transistors | at least -3, at most 3 | % | not built | | |
| Control logic self-checking bench, failed checks | at most 0 |  | not built | | |
| Control logic outputs unknown after reset | at most 0 |  | not built | | |
| Control logic worst setup slack, slow and fast, 5 % derate | at least 0 | ns | not built | | |
| Control logic worst hold slack, slow and fast, 5 % derate | at least 0 | ns | not built | | |
| Control logic routing and DRC violations | at most 0 |  | not built | | |

The output noise misses its limit. The stages' own output pairs, copies and crossing mirrors run at 1 uA for distortion, and their current noise now dominates (stage A alone gives 115 uV in the 50 kHz range). Every row not met and every part not built yet is listed in signoff/pending, and the attempts on the missed rows are recorded in doc/attempts.

The project adds two rows of its own for the design review's buffer case: each buffer in the resonator must keep a loaded gain of at least 0.97 at every corner. In the clean-clone CI run at commit 1526d49 (2026-12-25, same circuit as aa6ea57) the loop bench reads 0.976 (BP buffer of S) and 0.985 (LP buffer of A) at tt, and at worst 0.971 and 0.983 at slow_hot.

The stretch rows, which the specification prints and gates nothing on, are missed in the run of the table. After trim the centre frequency reads 13164 Hz in the 12.5 kHz range at slow_rlow and 47666 Hz in the 50 kHz range at slow_hot, against 4 %. In the trim search's log of that CI run, the code is chosen once at 27 C and 1.8 V (code 28 for ss with the passives low, where the two ranges read 12675 Hz and 49157 Hz), so the range ratio term of 2.8 % and the drift of the trimmed filter from 27 C to -40 C (+3.9 %) and to 85 C (-3.0 %) add up past the stretch window, but stay inside the 8 % rows. THD reaches -49.2 and -48.9 dB at slow against the -55 dB stretch; the attempts are in doc/attempts.

The corners ff at -40 C with passives low and high, which the specification's ranges allow but the sign-off list does not hold, were run by hand (`make crossings`). THD reads -50.3 and -56.9 dB at fast_cold and -53.2 and -59.0 dB at fast_cold_rhigh (50 kHz and 12.5 kHz ranges), and the replica loop keeps 86.8 and 54.3 degrees of phase margin.

## 3 Use

Two commands cover normal work:

```
make typ     # whole filter at tt in both ranges: f0, Q, gain and supply current
make test    # pytest, then signoff run on every configuration, then signoff/pending
```

`make corners` repeats `make typ` over the five corners with the 8-seed mismatch run, and `make crossings` runs the replica, thd and loop benches at the hand-run corner crossings. Both are kept out of CI because of their run time. `make test` takes about 20 minutes on 8 cores.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Yosys and the SKY130 PDK under PDK_ROOT. Only a SIGNOFF PASS verdict is signed off. Every row that is not met yet, and every part that is not built yet, is listed in signoff/pending.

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
| spice/ | one SPICE subcircuit per block, and the top level kimos.spice |
| rtl/ | kimos_ctrl, combinational SystemVerilog |
| flow/ | Yosys synthesis of kimos_ctrl to sky130_fd_sc_hd |
| benches/ | ngspice decks of the sign-off benches |
| tools/ | trim search and trimmed benches, FFT and THD, noise split, KHN equations, netlist writer, results table |
| tests/ | pytest tests, with the generator of their self-made cases in tests/cases (the cases are written for each run, not committed) and the planted fault in tests/faults |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| crossings/ | the configuration of the hand-run corner crossings |
| doc/ | design review table, failure log, recorded attempts |
