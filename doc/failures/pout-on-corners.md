# ON output below 5 dBm at ss_hot

The ON output at full-scale code spreads from 3.8 dBm at ss_hot to 13.3 dBm at
ff_cold (9.1 at tt, 5.6 at ss_cold), whole transmitter, schematic, `tran`
bench. At ff_cold the excess swing also takes the common-base Vce to 3.50 V and
the detector's bias PMOS to 3.53 V.

Cause: the small-signal gain of the npn13G2 chain changes by about 8 dB between
the wcs and bcs HBT corners at the same temperature, and the PTAT bias raises
the current only 13 % at ss_hot.

## Attempt 1
The driver's series base resistor was lowered from 50 to 25 ohm, for more gain
at the weak corner. With ideal bias, ss_hot went from 2.4 to 4.7 dBm, but
ff_cold reached 13.8 dBm. With the real blocks ss_hot is at 3.8 dBm. Not met.

Next steps to try: a gain that the circuit sets (resistive feedback in the
driver), and a reference whose spread over corners follows the gain.

## Attempt 2: compressed cells at a held current

The level plan was rebuilt (see the level plan note in `doc/`): an L-match
interstage that peaks near 60 GHz, current steering in the cells and a loop
that holds their average current. The `tran` bench (schematic) gives 9.5, 7.2,
6.5 and 10.6 dBm at tt, ss_hot, ss_cold and ff_cold, all above the 5 dBm row;
ss_cold stays at the edge of the 6.5 dBm budget and ff_cold just over the
10.5 dBm ceiling.

## The full-scale window, read settled

The level plan wants the full-scale output (`trim`, carrier on, data high)
between 6.5 dBm at the weakest corner and 10.5 dBm at the strongest. The CI run
of 1e2be7e read 6.50 dBm at ss_cold and 10.97 dBm at ff_cold after 6.5 ns of
carrier. A sweep of the output choke from 65 to 100 pH moved both corners
together and never brought the spread under 4.4 dB (see "The drawn core
against its schematic").

Read after 24 ns, once the HBTs have heated under the carrier, full scale is
lower at the cold corners than the 6.5 ns reading suggested. With the DAC's new
law, whose reference cancels most of the rppd sheet spread (ss_cold 549 uA of
`i_trim` at full scale against 588 uA at ff_cold, where it was 528 against
656 uA), the extracted core gives:

| Full scale, dBm (`trim`, 24 ns) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| cells at 30 times `i_trim` | 8.88 | 6.90 | 5.74 | 9.50 |
| cells at 33 times `i_trim` | | | 6.20 | 10.02 |

The spread between ss_cold and ff_cold fell from 4.5 to 3.8 dB, inside the
window's 4 dB, but the level sits low. Raising the cells' current by 10 %
lifts ff_cold by 0.52 dB and ss_cold by only 0.46 dB, because at 2.4 V and
-40 C the cells run near their headroom. Reaching 6.5 dBm at ss_cold this way
takes about 20 % more current and puts ff_cold at about 10.4 dBm, with no
margin at either end. We keep 33 times `i_trim`, which leaves ss_cold 0.3 dB
short, and the row stays in `signoff/pending`.
