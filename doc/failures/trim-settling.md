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

## Attempt: trapezoidal integration

Trapezoidal integration with a 1 ps ceiling takes about half the points of gear
at 0.4 ps, but each point needs more Newton iterations, so a 48 ns record at tt
ran only a quarter faster (1143 against 1470 s for code 0, on a loaded
machine). It also reads low at ss_hot. Full scale at ss_hot, 6 ns from the
operating point, whole transmitter:

| Method, step ceiling | Points | Output at 6 ns, dBm |
|---|---|---|
| gear, 0.2 ps | 30008 | 7.217 |
| gear, 0.4 ps | 15010 | 7.033 |
| trapezoidal, 0.4 ps | 15009 | 7.217 |
| trapezoidal, 0.5 ps | 12009 | 7.188 |
| trapezoidal, 0.6 ps | 10009 | 7.150 |
| trapezoidal, 0.7 ps | 8584 | 7.106 |
| trapezoidal, 1 ps | 6559 | 6.963 |

Gear at 0.2 ps and trapezoidal at 0.4 ps agree within 0.001 dB, so we take
them as the converged answer. Gear at 0.4 ps, the step of every carrier bench
so far, reads 0.18 dB low there, and at tt about 0.07 dB low (4 ns into the
full-scale record, trapezoidal at 0.4 ps). Not kept as a way to save time.
The trim bench now integrates by the trapezoidal rule at 0.4 ps for its
accuracy, at about the cost of gear at the same ceiling.

## Kept: carrier runs without the DAC and the comparator

At 60 GHz the cost of a time point is set by the device count, not by the
lines. The DAC (69 HBTs and 89 MOS) and the comparator (61 MOS) are static in
a continuous-wave run, yet they took two thirds of its time. With the DAC's two
output currents taken from an operating point of the whole transmitter and
fed by ideal sources, and the comparator left out, code 0 at tt over 6 ns took
57 s against 161 s, and its output differed by 0.015 dB at most from 1 to
6 ns (`vb_pa` within 0.04 mV).

The `trim` bench now reads the DAC's law first. A DC sweep of the whole
transmitter through all 32 codes took about 20 s and agreed with separate
operating points at tt, but in the first CI run it slid at ss_hot into the
DAC's second solution, with no current, right after code 0. Operating points
after each code change did the same, and with a reset before each they cost
about 8 s a code. The law is now one transient of the whole transmitter
without the carrier, the code stepping up every 200 ns on ramps of 2 ns (about
2.5 minutes a corner), which follows the DAC as the chip would. Holds of
100 ns moved i_trim by 0.1 % at code 16 and a step by 0.009 dB. Then full scale runs
24 ns, as before, since at ff_cold it still fell by 0.07 dB from 16 to 24 ns.
So does code 0, and then the code whose output, interpolated in i_trim in dB
between those two, lies nearest 3 dBm. The step near 3 dBm is the DAC's largest step there
in dB times the steeper of the measured slopes of output against i_trim, which
bounds it from above as long as the slope falls with the code, as compression
makes it.
