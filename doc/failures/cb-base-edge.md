# Slow ON edge of the common-base bases

The first whole-transmitter run at tt sent 4 of 16 bits wrongly. An isolated
ON bit came out about 100 ps wide.

Cause: the last inverter's hv PMOS pulls the CB base up from vcb with only
1.35 V of gate drive, so the base took about 150 ps to reach the CB turn-on
level, while the NMOS pull-down ends the pulse within 20 ps.

Fix: an hv NMOS from vcb to the CB base in each cell, gated from vcc through a
local inverter on sw_n, boosts the ON edge. The envelope rise fell from 73 to
43 ps and the bits came out right. The ON pulse is still about 95 ps short at
tt, because the OFF edge stays faster; the bit decisions are taken at the eye
centre, as a receiver's clock recovery would take them.
