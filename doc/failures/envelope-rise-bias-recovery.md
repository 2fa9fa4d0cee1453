# Envelope rise held back by the bias recovery

With the 2 ns ON preamble, the whole-transmitter run at tt gave a 217 ps
envelope rise into the run of four ones, against the 120 ps row.

Cause: in the OFF state the CE devices saturate, their base current changes by
about 60 uA each, and the CE base nodes and vb_pa move by 30 mV and 19 mV. After
the ON edge the envelope followed their recovery through the 500 ohm ballasts
(0.3 ns) and the vb_pa followers, whose 0.3 mA bleed left them at about 80 ohm.

Fix: 250 ohm ballasts (the replica's scaled to 2 kOhm) and twice the follower
bleed. The rise at tt is now 83 ps, the DC power fell slightly to 116.5 mW
because the cells' current rises less under drive.
