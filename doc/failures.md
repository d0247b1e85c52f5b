# Design failures

Each entry is a failure met while designing kemdelta, with its cause and the fix.

## Trim search ended on code 0 at the slow corner
The trim search measures the replica at 27 C, so that one static code serves the whole
temperature range. With C = Cnom·(0.76 + 0.04·trim), the slow corner's replica read RC 1.286 times
nominal at 27 C, which needs 0.778 of nominal C and rounds to the end code 0. The old search at
the corner's own temperature had hidden this, because at -40 C the same corner reads only 1.251.
The range is now C = Cnom·(16 + trim)/22 with code 6 nominal. The corners land on codes 1
(ss_cold), 6 (tt) and 13 (ff_hot), with a residual of at most 2.3 % at 27 C.

## Bench vectors missing in the trim search
A .save card in the modulator benches kept only the vectors that the post script reads, so the
trim search's operating point had no replica current and the search failed. The benches now save
their vectors with a save command after the search.
