# Corner and mismatch record

## 1 Five corners of the sign-off run

The figures of the five sign-off corners and of the mismatch samples come
from the full run of `signoff run signoff/kimos.toml` at commit 512e51b
(2026-12-25), whose table is section 2 of the README. The worst corners were
slow for Q (1.78 in the 50 kHz range) and gain (-1.12 dB), fast for THD
(-41.5 and -40.4 dB), slow_hot for the buffer gains and Vc headroom (0.28 V),
and slow_rlow for the X-loop margin of S (51.5 degrees).

## 2 Trim

The geometric ladder puts tt at code 15, where the untrimmed f0 reads 49847
and 12550 Hz (-0.3 and +0.4 %). The trim search of that run chose codes 7
(slow), 15 (tt), 25 (fast) and 28 (slow_rlow and slow_hot), so every
corner's 27 C code lies at least three codes from either end. After trim the
mismatch samples at slow and slow_rlow, each trimmed with its own code,
stayed within the 8 % rows in both ranges.

## 3 Runs not made

`make corners` (with the 150 mVpp overload run) and `make crossings` (with
the trim bench on 8 mismatch samples at fast_cold_rhigh and slow_hot_rhigh)
were started on the final circuit and stopped unfinished, so that the
sign-off run had the machine. No figure of theirs is claimed here, and both
stand in signoff/pending.

## 4 Distortion budget

Section 3.5 of the architecture refers each element's terms to BP through
its own path and adds them in amplitude. With the budgets of -55 dB for each
string and -60 dB for each X follower and buffer, BP's response at 2f0 and
3f0 (about -10 and -15 dB against f0 at Q = 2) takes the strings' third
harmonics to about -70 dB and the followers' second harmonics to about
-70 dB, while the BP buffer's terms reach the output as they are. Three
strings, four followers and the BP buffer then add to about -50 dB. The
measured THD of the run (-46.4 dB at tt, -41.5 dB at fast) exceeds that
budget, because the X loops' tracking error at f0 (several percent in stage
B) is far larger than the budget assumed (distortion attempts 6 to 8).
