# Level plan and the bias of the power cells

The first circuit's output followed the small-signal gain of the chain. Its
interstage choke resonated with the cells' input near 12 GHz, so 60 GHz sat on
the flank of the response, and the cells ran nearly linear. Between ss_hot and
ff_cold the gain at 60 GHz moved by 11 dB, and the output at full scale by
9.5 dB. We rebuilt the chain so that the cells run compressed at every corner
and their output is set by their average current and the load line. The code
then has to set that average current while the cells are compressed, which is
a question of how the CE devices are biased.

## What the bias has to do

- Hold the average collector current of the four CE devices to the code, under
  a drive that varies by about 11 dB over the corners.
- Recover within the 80 ps rise budget after the longest OFF run of PRBS-7
  (six bits, 1.5 ns).
- Keep a low-impedance base feed wherever a device sits near BVceo (the
  driver).

Figures below are from the first circuit's operating points (schematic, Nx 8
CE devices at about 6 mA) unless a run is named.

| Corner | beta of a CE device | Vbe at 6 mA |
|---|---|---|
| tt | 680 | 0.866 V |
| ss_hot | 233 | 0.826 V |
| ss_cold | 783 | 0.913 V |
| ff_cold | 2477 | 0.901 V |

## Candidates

**Base voltage held (replica and followers), the first circuit.** Under drive
the rectified base-emitter swing raises the average current by I0(x), the
modified Bessel function of the normalised base swing x. At ff_cold the cells
saw about twice the swing of ss_hot, so the current and the output followed the
drive, not the code: 13.3 dBm at full scale and 9.3 dBm at code 0 at ff_cold,
3.8 dBm at full scale at ss_hot.

**Base current held (current source into the base).** The average collector
current is beta times the base current, and beta spreads by more than ten
times between ss_hot and ff_cold, which is 20 dB of current. A replica can
track beta, but the high-impedance base also sets the recovery: in the OFF
state the CE device saturates with its collector open, its Vbe falls by about
Vt ln(betaF / betaR), some 120 mV, and a base fed with 20 uA recharges its
1 pF in about 6 ns. Both fail.

**Emitter current held (current sink under a bypassed emitter).** The average
emitter current is exactly the sink's, whatever the drive and beta. The sink
needs about 0.25 V of compliance, so `vcb` would have to rise from 1.36 V to
about 1.6 V to keep the CE Vce. At ss_cold an npn follower on a 2.4 V supply
with a Vbe of 0.95 V cannot reach that, so `vcb` would need a PMOS regulator
of its own. A bypassed emitter resistor instead of the sink leaves the current
rising under drive: with 0.3 V across it and a base swing of 200 mV (x = 8)
the current still rises by 45 %.

**Total current held by a loop, with the CE current steered.** A dump CB
device beside each CB device takes the CE current in the OFF state, so the CE
device never saturates and its operating point does not depend on the data.
The recovery question disappears. A slow loop can then hold the total cascode
current at a multiple of `i_trim`, sensed where it is largest and least
disturbed: a 2.8 ohm resistor between `vcc` and the cells' supply `vcc_pa`,
compared with `i_trim` in a matched resistor 33 times larger. The sense costs
about 70 mV of the collector swing. Under drive the loop and the HBTs' own
heating (a thermal time constant of about 5 ns) take some 20 ns to settle,
which a calibration with a settling wait of several 10 ns clocks absorbs.

We chose the last. At ss_hot and ff_cold it holds the current whatever beta
and the drive; the emitter sink would do the same but needs a new `vcb`
regulator, and the other two fail at one of the two corners.

## The chain as built

| Stage | Choice | Reason |
|---|---|---|
| Input | 38 fF shunt MIM, 140 pH series coil | matches the driver's 16 ohm input |
| Driver | Nx 8, 17 ohm series base resistor, 10 ohm emitter resistor under 4.8 pF | the emitter resistor keeps the electrothermal loop gain of a 15 K self-heated device well below one |
| Driver bias | replica fed with 0.45 of `i_trim`, followers on a low-impedance feed | the drive follows the code, so the cells' compression does not deepen at low codes |
| Interstage | 15 pH shunt coil to `vcc_drv`, 0.18 pF series MIM at each cell | an L-match to the driver that peaks at 55 to 59 GHz and loses 20 dB or more below 20 GHz |
| Cells | CE Nx 4 near peak fT, CB and dump CB Nx 8 | the smaller CE gives the gain at ss_hot; Nx 4 CB devices heat by 24 K and stall the operating point |
| Cell current | 33 times `i_trim`, 24 mA at full scale at tt | about 9 dBm at tt with the cells compressed |

The small-signal response of the `sp` bench peaks at 59, 55, 57 and 59 GHz at
tt, ss_hot, ss_cold and ff_cold, and the gain at 60 GHz is within 0.9 dB of the
peak at every corner.
