# The drawn core against its schematic

Once `signoff/legook.toml` named the drawn core, `tran`, `sp` and `trim`
simulated its extraction (capacitance only) in place of the schematic. Four
things moved.

## Gain and ON output

The H-shaped feeds put 44 fF on `dout` and 60 fF on `col`, against the 10 fF
and 32 fF that the leaves had estimated. The output choke (100 pH) then
resonated with `col` near 51 GHz, the small-signal gain at 60 GHz fell by 1.9 dB
at tt, and the ON output at ss_cold fell from 6.55 to 4.99 dBm, under the 5 dBm
row (`tran`, extracted, before the cell rework).

Fix: the output choke is 75 pH. A continuous-wave sweep of the choke on the
extracted core gave 5.20, 6.29 and 7.46 dBm at ss_cold for 100, 80 and 65 pH,
and 9.65, 10.75 and 11.85 dBm at ff_cold, so no value meets both ends of the
level plan's window (6.5 to 10.5 dBm). We kept the weak corner's margin: 6.46
dBm at ss_cold and 10.82 dBm at ff_cold on `tran`, with the CB Vce at 3.10 V
there.

## Simulation time

Magic extracts each MOS finger as its own device: 552 of them in the core
against 40 multi-finger devices in the schematic. `tran` at ss_cold ran for 33
minutes on that netlist, against about 9 on the schematic. `make extracted`
now joins the fingers of each MOS again (`legook/fingers.py`), summing widths
and junction areas net by net, and `signoff/legook.toml` names the joined
netlist. The wiring capacitors are kept as extracted.

## OFF level

The OFF level rose from -33 dBm on the schematic to -27.0 dBm at tt and ss_hot
on the drawn core, on the row's limit. In the OFF state each cell's emitter
node `mid` still carries the carrier, and the extraction put 1.76 fF between
`col` and each `mid`. On `sp` at tt, the OFF-state S21 at 60 GHz was -16.3 dB
with those four capacitors and -21.4 dB without them.

Fix: the col strap now joins the CB collector bar through four short teeth and
rises 1.3 um further from the emitter strap, which brings the coupling to
1.47 fF a cell. Of that, 1.17 fF lies inside the kit's npn13G2 cell (emitter
metal against collector contact) and no routing changes it.

## Pulse shrink at ss_hot

On the schematic the lone ON bit at ss_hot came out 29 ps short. On the drawn
core it is 57 ps short, with an eye of 70 %, because `sw_n` carries 395 fF of
drawn wiring to the forty switch gates and each CB base 69 fF. The ON edge at
ss_hot follows the fall of `sw_n`, since the PMOS pull-up's drive grows as its
gate falls.

Attempts, each `tran` at ss_hot on the extracted core:

| Change | Pulse shrink, ps | Eye, % | Rise, ps | Outcome |
|---|---|---|---|---|
| none | 57 | 70 | 103 | |
| dump pull-up NMOS on `sw_n`, a PMOS pulling the dump base to `vlo` on `sw_n`, no second inverter | 11 | 34 | 72 | the OFF bits among alternating bits reach only 15 to 25 % of the ON level off |
| the PMOS to `vlo` alone | 39 | 66 | 88 | the eye closed further |
| modulator output NMOS 320 um (from 240) | 2 | 74 | 122 | the rise of the long ON run missed its 120 ps row |
| second local inverter at half size (48 and 32 um) | 25 | 83 | 83 | the fall reached 118.7 ps against its 120 ps row, since that inverter lifts the dump base at the OFF edge |
| the same, with the CB pull-down 60 um | 48 | 76 | 79 | |
| second local inverter at three quarters (72 and 48 um) | 40 | 77 | 94 | kept: fall 110 ps |

The second and third rows' rise figures were read with the earlier rise
window, which opened at the data edge and could take an earlier bit's edge;
the window now opens half a bit before the edge arrives. The pulse shrink at
ss_hot stays unmet with the last row's figure, after the five attempts on the
schematic recorded in "Lone ON bit lost in the power cells at ss_hot" and the
six here.
