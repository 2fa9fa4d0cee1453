# Chain gain far above the level plan

The first RF chain (driver at two Nx 8 devices and 12 mA, interstage matched for
power, output load of about 90 ohm) gave 13 to 15 dBm at -3 dBm drive in a
quick typical-corner run with ideal bias. The collector of the common-base
devices then swung to 4.2 V, so Vce reached 3.75 V against the 3.3 V limit.

Cause: the level plan assumed a compressed cascode gain of 4 to 5 dB, while the
npn13G2 cascode gives about 14 dB into 50 ohm at 60 GHz and the CE driver
another 10 dB or more.

Fix: the driver is one Nx 8 device at the cells' current density, with a series
base resistor that sets the chain gain, and the output network presents about
50 ohm at the collectors (100 pH shunt coil, 1 pF series MIM). The typical
output then sits near 8 to 9 dBm with the common-base Vce near 3 V.
