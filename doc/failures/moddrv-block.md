# Modulator driver failures met in the first cut

Each was found in `benches/moddrv.sp`, the driver loading four CB-base
inverters.

## Plain hv cross-coupled level shifter
It took about 1 ns and lost isolated bits, because an hv NMOS gated by 1.08 V
carries 26 uA/um at ss_cold against the 110 uA/um of the PMOS it must
overpower. The level shift is now an lv inverter driving the source of an hv
cascode.

## Gated lv NMOS under the cascode
The cascode source floated, so the rise at the latch took 170 to 250 ps and
charge injection pulled it to -0.24 V. The source is now driven by an lv
inverter.

## Cascode bias not settled when data started
A 40 kOhm and 600 fF bias left vcas at 0.33 V. About 10 kOhm and 1.3 pF now,
and the benches start from the operating point.

## Keepers, lv delay stages and kick capacitors
Each was tried to align the two latch edges and each cost speed or tracked badly
over corners (36 to 77 ps of spread). A weak PMOS in the first hv inverter
delays the matching path instead, and the spread is about 7 ps.

## Chains at fanout 2.5 to 3
Isolated bits vanished within four or five hv stages. Fanout 1.8 at most, P/N 3
and 2 um fingers keep them.
