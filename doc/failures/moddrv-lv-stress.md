# lv overstress in the modulator driver at ff_cold

The lv part of the driver runs on `vddl`, which is 1.32 V at ff_cold, exactly
the lv limit. Every lv node that swings rail to rail is kicked past a rail
through the gate-drain capacitance of its own driver when the driver's input
switches, by 20 to 90 mV for 10 to 20 ps. Any such bump fails the row.

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lv max, V (`moddrv`) | 1.276 | 1.168 | 1.209 | 1.395 |

The worst nodes are the cascode sources, `on_src` 75 mV above `vddl` when
`on_drv` rises and `off_src` 61 mV, then every inverter output of the input
chain with 45 to 60 mV. The first cut of the driver reached 1.356 V on its
input inverter.

## Attempts

The fix is a logic rail below 1.32 V at ff_cold. We measured 2.4 to 4 pC drawn
from the lv supply at each data edge, mostly by the cascode source drivers and
their crowbar current, and each attempt failed on that charge.

- A local rail from `vddl` through a 25 to 50 ohm rppd, two stacked lv diodes
  as a clamp and 19 to 29 pF of cap_cmim, as in the comparator. The lv figure
  met (1.29 to 1.30 V at ff_cold), but the clamp drew 0.6 to 1.8 mA at tt,
  which the DC power row counts, because the diode voltage rises at cold. The
  rail sagged by 80 to 120 mV under the pattern, and the lone ON bit at
  `sw_n` widened to 307 to 340 ps.
- An hv NMOS follower from `vddl`, its gate set by an error amplifier against
  0.47 of `vcc` (50 uA in all). The idle rail was right (1.175 V at tt,
  1.224 V at ff_cold, `vddl` at the ss corners), but the follower carries no
  standing current, so the decoupling alone supplied each edge and the rail
  fell by 100 to 250 mV during the pattern. Skew reached -96 ps at tt.
- Cascode sources switched by lv NMOS alone, to remove the source drivers'
  charge. A floating source rose to `vcas` less a threshold, 1.34 to 1.42 V
  at the ss corners, and with a 16 um PMOS holding it the switch kicked it
  138 mV above `vddl` at ff_cold.

## What would meet it

A logic rail near 1.22 V at ff_cold that stays within about 20 mV while it
supplies 3 pC an edge, either a regulator with a few mA of standing current or
about 100 pF of decoupling, and no static current at tt beyond a few hundred
uA. The row stays pending with the figure above.
