# Lone ON bit lost in the power cells at ss_hot

With the reworked modulator driver, a lone 250 ps ON bit after six OFF bits
still reached only 56 % of the ON level at ss_hot (`tran`, schematic), with 4
bit errors, a 198 ps pulse shrink, a 12 % eye and a 675 ps rise. The pulse
reached the cells' switch node at full width.

## Cause

Read from the `tran` waveforms at ss_hot.

- Both bases swung from ground to `vcb` (1.36 V). The CB device takes the
  current only once its base passes the dump base, so the first 0.9 V of each
  ON edge was dead time, while the OFF edge acted at once. That asymmetry is
  the pulse shrink.
- The dump pull-down (8 um) was too weak to take the dump base down within a
  bit, so both bases ended near 1.1 V and the current split.
- The last 0.1 V to `vcb` crept over 300 ps, because the NMOS pull-up runs out
  of gate drive near `vcb` and the 60 um PMOS is weak at ss_hot. The ON output
  follows the CB base closely, since it sets the CE's headroom.

## Fix

- Both pull-downs end at a new node `vlo` in each cell, one diode drop above
  ground (rppd from `vcc`, 0.16 mA into a diode-connected npn13G2 with 1.3 pF).
  Each base now swings about 0.6 V and the CB turns on without a dead time.
- The CB pull-down hangs on `sw_n` itself, beside the PMOS pull-up, so the
  OFF edge no longer waits for two local inverters.
- The dump pull-down is 40 um, like the CB's, and the PMOS pull-up is 120 um.

`tran`, schematic, at tt, ss_hot, ss_cold and ff_cold: 0 bit errors
everywhere, rise 51, 47, 53 and 28 ps, eye 91.6, 77.6, 86 and 92.8 %, pulse
shrink 1.5, 28.7, 0.1 and 7.3 ps, lone bit 121, 112, 122 and 114 % of the ON
level.

## Attempts that did not hold

Each `tran` at ss_hot, schematic.

- `vlo` alone, the pull-downs still on the second inverter and the dump
  pull-down still 8 um: lone bit 40 %, the dump base fell only to 1.15 V.
- With the 40 um dump pull-down: 0 errors, lone bit 67 %, eye 64 %, but the
  rise stayed at 626 ps (the creep to `vcb`).
- The CB pull-down on `sw_n` with the 60 um PMOS: rise 599 ps, the same creep.
- A 120 um NMOS pull-up, or a 25 fF MIM from the local inverter output to the
  CB base to cancel the PMOS's gate charge: neither lowered the kick, and the
  pulse shrink grew to 35 to 40 ps.

## What it cost

The PMOS pull-up is twice as wide, and between the moment it lets go and the
moment the pull-down on `vlo` turns on, its gate edge lifts the floating base.
The kick above `vcb` grew from about 100 mV to 139 to 233 mV, and the envelope
overshoot from about 1 dB to 1.4 to 2.0 dB. Both rows were already unmet after
four attempts (see "Slow ON edge of the common-base bases").
