# Stability factor below 1 at 50 GHz

With the interstage tuned for power, mu fell to 0.16 at 50 GHz and the input
showed a real part of 0.9 ohm.

Cause: the CE driver's Cbc feedback into an inductive collector load below the
interstage resonance makes its input resistance negative.

Fix: a series base resistor in the driver and an rppd across the interstage
choke. Both lower the loop gain through Cbc, and the second also widens the
input match. mu then stays above 1 from 3 to 110 GHz in the small-signal runs
that chose the values.
