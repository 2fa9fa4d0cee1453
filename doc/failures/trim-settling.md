# Trim bench: the lower codes settle slowly under the carrier

The `trim` bench starts each code from its own operating point without the
carrier, then turns the carrier on. At the lower codes the carrier roughly
doubles the cells' current at first, and the current loop must pull `vb_pa`
down by some 90 mV. With the loop as it stood (hold capacitor 0.94 pF), code 0
at tt read 6.9 dBm at 1 ns and -1.34 dBm at 24 ns, still falling by 0.04 dB a
nanosecond, so the trim bench's code-0 and step figures of the last run are
read a few tenths of a dB before they settle.

## Cause

Two slow processes overlap. Under drive the cells' DC current follows `vb_pa`
far less steeply than without the carrier, so the loop's gain, and with it its
bandwidth, drops several times at the low codes. The kit's npn13G2 also heats
itself with a thermal time constant of about 5.2 ns (its rth times cth,
whatever the Nx), and the current's excursion at the carrier's start heats the
devices, whose output then drifts back as they cool. The bench needs about
20 ns a code, which makes it the longest run of CI (40 to 50 minutes a corner).

## Attempt: a faster current loop

The hold capacitor alone cut to 0.23 pF gave 151 MHz at ff_cold but only
44.5 degrees, under the 45-degree row, so the loop needed another change first.
The loop gain showed a doublet near 60 MHz: the sense edge pulls the common
gates of MCA and MCB along through MCB's gate capacitance. A 2.4 pF MIM from
those gates to `vcc` removes it, and the hold capacitor drops to 0.49 pF
(`loops`, schematic leaves around the extracted core, the lesser of the two
codes in each cell):

| Current loop | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| before, deg (MHz) | 62.7 (43) | 72.3 (26) | 68.5 (37) | 56.9 (67) |
| after, deg (MHz) | 76.2 (74) | 79.9 (41) | 79.2 (61) | 67.6 (127) |

Code 0 at tt reads -1.44 dBm at 15.5 ns and falls 0.11 dB a nanosecond there,
against -0.42 dBm and 0.25 dB a nanosecond before. `tran` at ss_hot is
unchanged within 0.05 dB and 1 ps (ON output 6.98 dBm, rise 93.2 ps, pulse
shrink 39.2 ps), and startup settles within 223 ns at every corner. Kept. The
settling is faster and better read at 24 ns, but it is not shorter: the thermal
tail remains.

## Attempt: stepping the code in one run

One transient of 40 ns with the carrier on and the code stepped down every
8 ns (31, 16, 8, 4, 0) would avoid four carrier starts. At tt the output only
reached 8.8 dBm at the end of code 16 and 3.8 dBm at the end of code 0, against
6.4 and -1.3 dBm settled, because the DAC and the bias take tens of
nanoseconds to follow a code step. Not kept.

## Attempt: a ramped carrier

The carrier's amplitude ramped over 4 ns, so that the loop could follow it.
The current still overshoots, and code 0 reads -1.08 dBm at 15.5 ns, slower
than with the step. Not kept.

## Attempt: a coarser time step

With the drawn lines in, every trim record runs at the 0.4 ps step ceiling
(60148 points in 24 ns), so a 0.8 ps ceiling might have halved the bench. The
deck of the CI run of commit 9b1bb42 at tt, code 31 alone, run outside CI with
0.8 ps took 42126 points, only 30 % fewer, and no less CPU (about 16 minutes
under load, against about 12; why was not looked into), and it read 8.96 dBm
against 9.15. Not kept.

The trim bench keeps 24 ns a code, so CI stays above its aims: 334 CPU minutes
for commit 9b1bb42, 185 of them in `trim`.
