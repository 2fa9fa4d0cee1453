# The lines of the drawn core

Magic extracts capacitance only, so until now the extracted core held the
wiring's capacitance and none of the inductance of the TopMetal2 lines that
join the driver to the cells and the cells to `col`. At 60 GHz those lines
are as large as the matching elements: the output trunk alone ran 115 um up
the centre gap, about 50 pH against the 75 pH output choke. The output and
interstage matches had been tuned on that extraction, so every bench that
holds the core read the ON output as met.

## Showing it

The lines are now devices of the core (see Layout in the README). With the
matches as they were, on the extracted core with its lines:

| Run | Figure |
|---|---|
| `tran` at ss_cold | ON output 1.95 dBm, against 6.50 without the lines |
| `sp` at tt, ON, full scale | S21 at 60 GHz 16.2 dB (21.5 without), peak moved from 55 to 45 GHz |

The row `pout_lines` holds `tran`'s ON output at ss_cold against 5 dBm and
missed it on that core.

## Where the gain went

An AC run at tt with the carrier through 50 ohm showed the base of each CE
device 1.1 dB lower at 60 GHz, and `col` 5.3 dB lower. Most of the loss was at
the output: the four cells' currents share the trunk, so each cell sees about
four times its inductance behind its own branch, some 200 pH, and the
collectors' capacitance and that inductance resonated near 45 GHz whatever the
choke.

## Attempts

Each a scan of the small-signal response (`sp`'s deck, ON, full scale) at tt,
then continuous-wave transients of 4 ns from the operating point for the
promising cases (the `tran` deck's carrier and load, data high).

| Change | S21 at 60 GHz, tt | ON output at 4 ns | Outcome |
|---|---|---|---|
| choke 20 to 75 pH, output MIM 14 to 26 um | 15.4 to 16.2 dB | | the col node's conductance through a shunt choke and a series MIM cannot exceed 20 mS, which the load that the cells need behind the trunk asks for |
| input MIM of each cell 8 to 11 um, shunt MIM 6 to 12.5 um, interstage coil 12 to 20 pH | at most 17.4 dB | | the interstage alone recovers about 1 dB |
| shunt coil at `rf_out`, 40 to 150 pH, with the output MIM 7 to 12 um | up to 20.3 dB | | the coil and the MIM bring the load down to what the cells need |
| shunt coil 50 pH, output MIM 9 um, cells' input MIM 8 um | 20.9 dB | 9.28 dBm at tt, 6.90 at ss_cold | kept; 9.60 and 6.71 dBm without the lines and with the old matches |

## Result

In the whole CI run of commit 9b1bb42, `tran` on the extracted core with its
lines gives 9.24 dBm at tt, 7.03 at ss_hot, 6.78 at ss_cold and 9.51 at
ff_cold. In `sp` of the same run the small-signal gain at 60 GHz (ON, full
scale) lies within 1.4 dB of its peak at every corner, the most at ss_hot,
and the peak lies at 56 to 60 GHz.

The lines also cost simulation time: their inductance with the trees' node
capacitance resolves resonances near 0.5 to 1 THz, and the whole transmitter
takes about a third more time steps (5258 against 3395 in the first
nanosecond at ff_cold). `tran` may now run 60 minutes.

## Two measurements that the split view upset

The whole CI run of commit 583502b failed two rows that had held.

- `bias_vce` read 2.48 to 2.86 V. In the split view each CB collector lies on
  its own net (`col1` to `col4`) while the joined schematic has one `col`, so
  signoff left the four CB devices numbered instead of named, and the stress
  figures took them for bias devices. `legook/segments.py` now gives each
  numbered HBT its schematic name from its nets; the CB devices' Vce is 2.71 V
  at tt and 2.86 V at ff_cold.
- `driver_base_current` read -15.7 uA at ff_cold. `trim` took the mean of the
  driver's base current over the solver's samples, which crowd where the
  carrier is steep, and the lines moved them. Over time the same record gives
  +9.0 uA (and the same continuous-wave run of the core before the lines
  +9.1 uA, where the sample mean had read 128.4 uA). `trim` and `tran` now
  average currents and power over time.
