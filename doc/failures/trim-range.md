# Lowest code does not bring the output down to 1.5 dBm

The `trim` bench (code 0, carrier on, data high) gives 2.6 dBm at tt and 9.3 dBm
at ff_cold, against the 1.5 dBm the search needs at the strongest corner.

Cause: the DAC's always-on offset is 30 % of full scale, and the output falls
only about 1 dB for each dB of current near the bottom of the range, while the
chain gain spreads by about 9.5 dB over the corners. The driver bias already
follows the code, which the plan did not have.

Not fixed yet. A smaller offset costs step size near 3 dBm, so the range and
the gain spread are to be fixed together with the ON output at ss_hot.

## Attempt 2: the cells' current held by a loop, the driver following the code

With the current loop holding the cells at 30 times `i_trim` and the driver's
reference fed with 0.45 of `i_trim`, the `trim` bench (schematic, one
continuous-wave run a code) gives 4.9 dBm at code 0 and 10.9 dBm at full scale
at ff_cold, and 3.4 and 9.6 dBm at tt. The output falls by about 6 dB over the
codes, because at low codes the drive stays deep and the cells' fundamental
grows towards twice their average current. Not met.

## Attempt 3: a 14 % offset sink

With 5 offset units instead of 13 (and the loop ratio raised to keep full
scale), code 0 gave 2.1 dBm at ff_cold, but the steps near 3 dBm grew to 0.8 dB
at ff_cold and 1.25 dB at tt, and at ss_cold code 0 switched the cells off
(-52 dBm): the loop's target there, 7 mV across the sense resistor, is no larger
than the common-gate pair's systematic offset. We went back to 13 units.

The range and the step pull against each other with a binary DAC whose steps
are equal in current: the range wants a small offset, the step near 3 dBm at
the strongest corner wants a large one. With 13 units the step near 3 dBm is
met (0.49 dB a code at most, at tt) and the range is not; it stays in
`signoff/pending`. A DAC
whose low codes take smaller steps, or a loop offset well under 1 mV, are the
next things to try.

## The bench read the low codes too early

The figures above came from 6.5 ns of carrier a code. The crossed-corner runs
showed that the cells' current loop takes about 20 ns to settle under the
carrier at the lower codes, where its gain is lower, so those codes were read
3.6 to 4.6 dB high. The `trim` bench now runs 24 ns at every code below full
scale. On the drawn core, settled, code 0 gives -1.38, -3.96, -6.01 and
0.53 dBm at tt, ss_hot, ss_cold and ff_cold, and the range is met. The step
near 3 dBm, which the early reading understated, is now the row that fails:
0.52 dB a code at tt (codes 4 to 8) and 0.61 dB at ff_cold (codes 0 to 4).
A DAC whose low codes take smaller steps remains the fix to try.
