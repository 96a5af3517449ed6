# kimos

kimos is a tunable MOS-C band-pass filter IP on SKY130 for the analog front end of a wearable bio-impedance chip. It selects a 12.5 kHz or 50 kHz excitation carrier with a Q of 2 and 0 dB of gain at f0, from a 1.62 to 1.98 V supply over -40 to 85 C. The filter is a Kerwin-Huelsman-Newcomb biquad of three inverting current feedback op-amps (ICFOA). Every resistor is a string of MOS resistor units across an ICFOA's X terminal and the node that drives its own Y terminal, so the two ends swing in opposite directions about VCM and the square-law term of the triode current cancels ("MOS-C Realization of KHN Biquad Using Inverting Current Feedback Operational Amplifiers", section 3). A replica loop sets the common gate voltage Vc of all units against a trimmed res_high_po reference.

## 1 Block diagram

```
            R1 (4 units)              R5 (4 units)             R4 (1 unit)
        +---/\/\/\---+            +---/\/\/\---+           +---/\/\/\---+
        |            |            |            |           |            |
 IN ----+--Y  [S] X--+    BP -----+--Y  [A] X--+   LP -----+--Y  [B] X--+
           icfoa_p                   icfoa_n                  icfoa_n
            Z --C1-- W=BP             Z --C2-- W=LP            Z ---> X of S
                                      ZC -----> X of S

 Vc: vc_loop (4-unit replica, vc_ref trim ladder, vc_ota) drives every unit
 C1, C2: capbank, 40 pF (RANGE low) or 160 pF (RANGE high)
 kimos_ctrl: TRIM4..0 to the 31-line thermometer code, RANGE drive
```

## 2 Results

RUN_SENTENCE

RESULTS_TABLE

The output noise misses its limit. The stages' own output pairs, copies and crossing mirrors run at 1 uA for distortion, and their current noise now dominates (stage A alone gives NOISE_A uV in the 50 kHz range). Every row not met and every part not built yet is listed in signoff/pending, and the attempts on the missed rows are recorded in doc/attempts.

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
| TRIM0..TRIM4 | input | static trim code, TRIM4 is the MSB, 13 is mid-scale |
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
| tests/ | pytest tests, with self-made cases in tests/cases and the planted fault in tests/faults |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| crossings/ | the configuration of the hand-run corner crossings |
| doc/ | design review table, failure log, recorded attempts |
