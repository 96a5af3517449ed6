# Output noise attempts

The specification limits the output noise from f0/2 to 2f0, over the gain at
f0, to 50 uV at tt in both ranges. Each attempt below was judged with the
noise bench at tt (`signoff sim signoff/kimos.toml noise --corner tt
--samples 0`), which also splits the total by block.

| No. | Change | 50 kHz range | 12.5 kHz range | Largest share |
|---|---|---|---|---|
| 1 | first cut, output pairs at 0.25 uA, icfoa_n of helper design | 129.2 uV | 92.0 uV | stage B 80.8, stage A 79.3, bias 50.8 uV |
| 2 | output pairs, copies and mirrors at 1 uA for distortion | 156.9 uV | 103.8 uV | stage A 112.3, stage B 87.4, bias 48.9 uV |
| 3 | bias block with degenerated, filtered mirrors | 149.5 uV | 96.9 uV | stage A 112.4, stage B 87.3, bias 5.6 uV |
| 4 | X stages without offset, cascoded copies | 143.5 uV | 82.6 uV | stage A 115.0, stage B 73.6, stage S 38.8 uV |

The stages' own devices now dominate. The output pairs, their copies and the
crossing mirrors all carry 1 uA at rest, and each one's current noise reaches
Z, while the plan allocates 0.25 to 0.5 pA/rtHz to each stage.

The full run of `signoff run signoff/kimos.toml` at commit aa6ea57 reads
143.7 uV in the 50 kHz range and 82.7 uV in the 12.5 kHz range, with stage A
at 115.1, stage B at 73.7 and stage S at 39.0 uV in the 50 kHz range. Both
rows stay in signoff/pending with these figures.
