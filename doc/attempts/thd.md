# Distortion attempts

The specification limits THD at 100 mVpp and f0 to -45 dB in both ranges at
every corner, after trim. Each attempt below was judged with the thd bench,
which runs at the code that the trim search finds for the corner.

| No. | Change | tt, 50 kHz | tt, 12.5 kHz | Other corners |
|---|---|---|---|---|
| 1 | first icfoa_n with its output pair at 0.05 uA | -17 to -31 dB | | |
| 2 | icfoa_n on the X stage of icfoa_p, harmonic window mended | -37.1 dB | -37.2 dB | |
| 3 | output pairs, copies and mirrors at 1 uA | -44.5 dB | -45.0 dB | fast -38.9 and -37.6 dB |
| 4 | X stages without offset, cascoded copies, shorter Miller resistor | -52.2 dB | -58.4 dB | slow -49.3 and -49.4 dB, worst mismatch sample -46.2 and -47.3 dB |
| 5 | S with a larger Miller capacitor for its margin at slow_rlow | -53.2 dB | -58.5 dB | |

Attempt 1 was judged from a scratch run, and attempt 2 from a scratch run
with the window of the thd bench. The tt figures of attempts 3 to 5 are the
thd bench at tt (`signoff sim signoff/kimos.toml thd --corner tt --samples
0`), and the other corners of attempts 3 and 4 come from the whole runs
(`signoff run signoff/kimos.toml`) made right after each change.
