# Comparator trip 1.05 dB high at ss_hot

The `comparator` bench, the real detector and DAC with one fixed threshold,
trips at 4.05 dBm at ss_hot against 3 dBm (0.15 dB high at tt, 0.35 and 0.45 dB
low at the cold corners), one seed, schematic.

Cause, from the bench's own figures: the input-referred offset is 11.5 mV at
ss_hot (3.95 mV at tt) and the latch decides 4.2 ns after the rising edge, close
to the end of the 5 ns phase, so the slow preamplifier and latch leave part of
the input unresolved.

Not fixed yet; the offset and decision time at ss_hot are the first things to
look at with the mismatch rows.
