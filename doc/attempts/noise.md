# Output noise attempts

The specification limits the output noise from f0/2 to 2f0, over the gain at
f0, to 50 uV at tt in both ranges, and the design aims at 40 uV. Each attempt
below was judged with the noise bench at tt (`signoff sim
signoff/kimos.toml noise --corner tt --samples 0`), which splits the total by
stage and prints the largest device groups.

| No. | Change | 50 kHz range | 12.5 kHz range | Largest share |
|---|---|---|---|---|
| 1 | first cut, output pairs at 0.25 uA | 129.2 uV | 92.0 uV | stage B 80.8, stage A 79.3, bias 50.8 uV |
| 2 | output pairs, copies and mirrors at 1 uA for distortion | 156.9 uV | 103.8 uV | stage A 112.3, stage B 87.4, bias 48.9 uV |
| 3 | bias block with degenerated, filtered mirrors | 149.5 uV | 96.9 uV | stage A 112.4, stage B 87.3, bias 5.6 uV |
| 4 | X stages without offset, cascoded copies | 143.5 uV | 82.6 uV | stage A 115.0, stage B 73.6, stage S 38.8 uV |
| 5 | impedance level lowered by 2.5 (32 kohm units, 100 and 400 pF banks), first-cut stages | 95.7 uV | 57.9 uV | stage A 69.0, stage B 58.8, stage S 25.7 uV |
| 6 | stage S: NMOS Z path on 75 kohm poly, buffer sink on its own filtered reference; A and B: Z-path groups on 100 kohm poly, bias gates filtered (1 Mohm, 65 pF), 5 uA input tails | see below | see below | S 11.8, A 24.0, B 16.3 uV |
| 7 | stages recut for distortion (S with 37.5 kohm and 2 uA tails, A and B with long pairs and a cascoded load mirror), units at W/L 3.3/10 | 37.4 uV | 20.4 uV | stage A 27.8, stage B 19.2, stage S 14.5 uV |

Attempt 5 is the trial of architecture section 3.1 on the project's own
benches: the impedance change alone took the 50 kHz range from 143.5 to
95.7 uV. In attempt 6 each stage was redesigned in a copy of the filter with
the other stages left at the first cut, so the shares are the figures of
record. Stage S read 11.8 uV against its 15.7 uV allocation (whole filter
93.5 uV with the first-cut A and B), and stages A and B read 24.0 and 16.3 uV
against 25.9 and 18.0 uV (41.2 uV with the first-cut S). The redesign cost
distortion, because the degenerated output pairs left the X loops short of
gain (the distortion attempts), which attempt 7 recovers in part. The largest
groups in attempt 6 were stage A's follower input device (9.1 uV) and the
degenerated crossing mirrors of A (6.4 to 6.7 uV each).

The figures of attempt 7 come from the full sign-off run at commit 512e51b,
with stage S drawn and extracted. Both ranges meet the 50 uV limit and the
40 uV goal, so the noise rows are closed.
