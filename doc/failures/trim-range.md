# Lowest code does not bring the output down to 1.5 dBm

The `trim` bench (code 0, carrier on, data high) gives 2.6 dBm at tt and 9.3 dBm
at ff_cold, against the 1.5 dBm the search needs at the strongest corner.

Cause: the DAC's always-on offset is 30 % of full scale, and the output falls
only about 1 dB for each dB of current near the bottom of the range, while the
chain gain spreads by about 9.5 dB over the corners. The driver bias already
follows the code, which the plan did not have.

Not fixed yet. A smaller offset costs step size near 3 dBm, so the range and
the gain spread are to be fixed together with the ON output at ss_hot.
