# Corner and mismatch record

`make corners` runs the ac and supply benches at the five sign-off corners,
each with 8 fixed-seed mismatch samples. The figures below were copied from
its log of 2026-12-25 (build/corners/corners.log, 19.7 minutes on 8 cores),
made on the design of the commit that added this record. f0 is at code 13,
untrimmed. Q and gain are the worse of code 13 and the code that the trim
search finds for the sample.

The first table gives the nominal sample of each corner.

| Corner | f0, 50 kHz range | Q | Gain | f0, 12.5 kHz range | Q | Gain | Supply current |
|---|---|---|---|---|---|---|---|
| tt | 46527 Hz | 2.025 | 0.07 dB | 11961 Hz | 1.996 | -0.06 dB | 71.1 uA |
| slow | 39442 Hz | 2.035 | 0.16 dB | 10114 Hz | 1.989 | -0.06 dB | 63.2 uA |
| slow_rlow | 65761 Hz | 2.064 | 0.29 dB | 16935 Hz | 2.011 | -0.04 dB | 63.3 uA |
| slow_hot | 61279 Hz | 2.114 | 0.48 dB | 15784 Hz | 2.021 | 0.07 dB | 69.5 uA |
| fast | 57270 Hz | 2.060 | 0.19 dB | 14761 Hz | 1.993 | -0.11 dB | 75.9 uA |

The second table gives the spread of the 8 mismatch samples at each corner.

| Corner | Q, 50 kHz range | Gain, 50 kHz range | Q, 12.5 kHz range | Gain, 12.5 kHz range | f0 sigma, 50 kHz range |
|---|---|---|---|---|---|
| tt | 1.867 to 2.059 | -0.68 to 0.73 dB | 1.876 to 2.033 | -0.64 to 0.62 dB | 3.05 kHz |
| slow | 1.787 to 2.082 | -1.01 to 0.93 dB | 1.817 to 2.052 | -0.88 to 0.87 dB | 2.96 kHz |
| slow_rlow | 1.815 to 2.111 | -0.85 to 1.01 dB | 1.828 to 2.060 | -0.80 to 0.86 dB | 4.54 kHz |
| slow_hot | 1.914 to 2.145 | -0.40 to 0.95 dB | 1.901 to 2.050 | -0.46 to 0.57 dB | 3.51 kHz |
| fast | 1.904 to 2.078 | -0.58 to 0.69 dB | 1.900 to 2.031 | -0.59 to 0.49 dB | 3.56 kHz |

Every Q and gain holds its limit in every sample. The untrimmed f0 spreads by
about 6.5 % (one sigma) between samples, which the per-chip trim takes out.
