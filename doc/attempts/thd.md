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

## At the 32 kohm impedance level

Lowering the impedance level by 2.5 raised every signal current by the same
factor (1.6 uA peak in R4 and in the net X currents of S and B) while the
class-AB rest currents stayed near 1 uA for noise. The attempts below were
judged with the thd bench on all five corners (`signoff sim
signoff/kimos.toml thd --samples 0`, the drawn core extracted where it
existed), and the figures are the 50 kHz and 12.5 kHz ranges.

| No. | Change | tt | slow | slow_rlow | slow_hot | fast |
|---|---|---|---|---|---|---|
| 6 | impedance level lowered, first-cut stages, units W/L 6/20 | -42.1, -47.1 | | -37.2, -42.1 | | |
| 7 | units W/L 3.3/10, stage S recut (37.5 kohm degeneration, 2 uA tails, bootstrapped buffer), first-cut A and B | -44.6, -46.5 | -41.8, -43.7 | -43.0, -45.0 | -44.3, -45.7 | -44.6, -45.9 |
| 8 | stages A and B recut for noise with long input pairs, a cascoded load mirror and a PMOS-side Miller pair | -46.4, -44.1 | -50.2, -49.7 | -48.7, -48.2 | -46.8, -45.1 | -41.5, -40.4 |
| 9 | stage S input pairs at l=4 as drawn (more X-loop gain), 42 uA BP follower; icfoa_n gives Z part of its Miller current back | -46.3, -45.0 | -50.2, -51.5 | -48.8, -49.2 | -46.8, -46.0 | -43.4, -43.1 |

Attempt 6 comes from the whole run made right after the impedance change
(tt from the thd bench alone). A transient of the X terminals showed the
cause: X of S missed 2 VCM - V(IN) by about 10 % at f0 and X of B missed
2 VCM - V(LP) by 11 %, with their second harmonics at -42 and -38 dB of their
Y signals, because the X loops keep a gain of only 15 to 50 at f0 against the
100 that the plan asks for. Shorter units took several pF of channel
capacitance off the X nodes (attempt 7, +3 dB at tt). The noise-lean icfoa_n
first read -27 dB, because its degenerated output pair starved the X loop on
the NMOS half cycle (failure log, item 26), and attempt 8 recovers it. The
rows stay in signoff/pending with the figures of the full run in the README.
The fast corner is now the worst, and the next step is more X-loop gain at
f0 in stage B, whose tracking error still carries the largest second
harmonic.

Attempt 9 is the thd bench of the sign-off run at 1496f02 (stage S
extracted), after the changes of failure log items 31, 32 and 35. With only
stage S changed, the thd bench in a work copy read -44.3 and -43.4 dB at
fast and -47.4 and -45.2 dB at tt. Centring the 50 kHz gain in icfoa_n
raised the BP swing by about 0.6 dB and gave back about 1 dB at tt and fast.
Over the 8 mismatch samples at tt the THD spreads with a sigma of 4 to
5 dB. The worst sample read -42.6 and -41.0 dB on commit b26e03e and -39.0
and -38.6 dB in the sign-off run, so the offsets of the X stages set the
worst case as much as the nominal loop gain. After three recorded attempts
at this level (7 to 9) the rows stay in signoff/pending with the figures of
that run.

