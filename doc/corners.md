# Corner and mismatch record

## 1 Five corners of the sign-off run

The figures of the five sign-off corners and of the mismatch samples come
from the sign-off run of `bash .ci/run` on a clean clone of commit 1496f02
(2026-12-25), whose table is section 2 of the README. Its circuit is that of
commit 9db77d1, on which the runs of section 3 were made, and its figures
are the same. Q ranges from 1.90
(slow) to 2.14 (slow_hot) and the gain from -0.48 to +0.60 dB in the 50 kHz
range. THD is worst at fast (-43.4 and -43.1 dB), the buffer gains and Vc
headroom (0.28 V) at slow_hot, and the X-loop margin of S at slow_rlow
(55.3 degrees).

## 2 Trim

The geometric ladder puts tt at code 15, where the untrimmed f0 reads 50279
and 12604 Hz (+0.6 and +0.8 %). The trim search of that run chose codes 7
(slow), 15 (tt), 25 (fast) and 28 (slow_rlow and slow_hot), so every
corner's 27 C code lies at least three codes from either end. After trim the
mismatch samples at slow and slow_rlow, each trimmed with its own code,
stayed within the 8 % rows in both ranges (51811 and 12994 Hz at worst).

## 3 Recorded runs

The runs below were made on commit 9db77d1 (2026-12-25) with the drawn core
extracted. Both commands exit non-zero on this commit, because rows are
missed as listed.

The table below gives `make corners`, the ac and supply benches at each
sign-off corner with the 8 mismatch samples (50 kHz range, the 12.5 kHz
range spreads less).

| Corner | f0 at code 15, Hz | Q, samples | Gain, samples, dB | Gain at three sigmas, dB | Supply, uA |
|---|---|---|---|---|---|
| tt | 50279 | 1.94 to 2.02 | -0.62 to +0.08 | -0.86 to +0.58 | 118.3 |
| slow | 41770 | 1.88 to 1.96 | -1.05 to -0.15 | -1.31 to +0.44 | 107.9 |
| slow_rlow | 70462 | 1.89 to 2.09 | -0.99 to +0.37 | -1.68 to +1.26 | 107.6 |
| slow_hot | 65916 | 2.10 to 2.19 | -0.48 to +0.80 | -0.75 to +1.79 | 115.7 |
| fast | 61769 | 1.94 to 2.13 | -0.56 to +0.53 | -1.21 to +1.54 | 125.6 |

Every sample holds the Q and gain limits at every corner. The own rows of
three-sigma Q and gain are set at slow, where the first cut spread most. On
this circuit the 50 kHz gain spreads more at slow_rlow, slow_hot and fast
(sigma 0.42 to 0.49 dB against 0.29 dB at slow), and at three sigmas it
leaves the 1.5 dB limit there. Q at three sigmas stays within 1.72 to 2.26. This stands in signoff/pending under
gain_3sigma_corners.

The overload run (the overload bench of the crossings configuration at tt)
reads THD of -33.9 and -34.3 dB at 150 mVpp (50 kHz and 12.5 kHz ranges),
and -46.4 and -45.0 dB at 100 mVpp after a spell at 150 mVpp, the same as
the 100 mVpp figures of the sign-off run, so the filter recovers fully.

The table below gives `make crossings`, the replica, thd and loop benches at
the corner crossings beyond the sign-off list.

| Crossing | THD, dB | Replica margin, deg | Sink loop margin, deg | Vc headroom, V | Smallest stage margin, deg | Buffer gains |
|---|---|---|---|---|---|---|
| fast_cold | -47.2, -47.9 | 86.9 | 59.6 | 0.80 | 59.2 | 0.979, 0.981 |
| fast_cold_rhigh | -44.8, -44.8 | 87.4 | 59.6 | 0.85 | 63.7 | 0.984, 0.984 |
| fast_hot_lowvdd | -41.8, -41.5 | 84.5 | 67.7 | 0.36 | 57.4 | 0.974, 0.977 |
| slow_hot_rhigh | -43.3, -42.2 | 87.1 | 69.8 | 0.39 | 62.7 | 0.978, 0.979 |

THD misses -45 dB at fast_cold_rhigh, fast_hot_lowvdd and slow_hot_rhigh, as
it does at fast (thd rows in signoff/pending). Every margin and buffer row
holds. The trim bench with 8 mismatch samples, each trimmed with its own
code, gives 50859 to 52120 Hz and 12750 to 13081 Hz at fast_cold_rhigh (the
lowest end of the trim range), and 47567 to 48657 Hz and 11918 to 12192 Hz
at slow_hot_rhigh (the far end of the drift after trim), within the 8 % rows
in both ranges.

## 4 Distortion budget

Section 3.5 of the architecture refers each element's terms to BP through
its own path and adds them in amplitude. With the budgets of -55 dB for each
string and -60 dB for each X follower and buffer, BP's response at 2f0 and
3f0 (about -10 and -15 dB against f0 at Q = 2) takes the strings' third
harmonics to about -70 dB and the followers' second harmonics to about
-70 dB, while the BP buffer's terms reach the output as they are. Three
strings, four followers and the BP buffer then add to about -50 dB. The
measured THD of the run (-46.3 dB at tt, -43.4 dB at fast) exceeds that
budget, because the X loops' tracking error at f0 (several percent in stage
B) is far larger than the budget assumed (distortion attempts 7 to 9).
