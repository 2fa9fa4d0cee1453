# Lone ON bit lost in the modulator driver at ss_hot

In the whole transmitter at ss_hot, a lone 250 ps ON bit after six OFF bits
left the modulator as a 150 ps low pulse on `sw_n`, and the cells lost it (1 %
of the ON level). The settled ON and OFF delays were equal within a few ps, so
the loss was not a skew but a bandwidth problem.

## Cause

We measured it on `benches/moddrv.sp`, the driver loading the four power cells
of `legook_core`.

- The hv inverters are slow. An hv chain at fanout 2 (P/N 2.7) takes 126 ps a
  stage at ss_hot, with 176 ps edges, and a 250 ps pulse is gone after three
  or four such stages. The first cut had the latch, five chain stages and the
  cells' own inverter, about 670 ps from `data` to `sw_n` at ss_hot.
- The latch node `x` rose in about 200 ps at ss_hot, because it carried the
  first chain stage and the latch PMOS gate.
- The always-on pass gate tied `data` to the gates of a 320 um inverter, so
  the input itself rose with a 200 ps tail through the 50 ohm source.

## Fix

- Every hv node that must fall is pulled by an hv cascode NMOS whose source is
  switched by an lv inverter, and only one hv inverter (MPO, MNO) drives
  `sw_n`. The output gate `drive` is lifted by MPG, whose gate `lift_b` is
  pulled low by the on-side cascode.
- `lift_b` is pulled low only through MNX, gated by `drive_b`. Once `drive` is
  high the pulse ends and MPR restores `lift_b`, so MPG is off again before
  the OFF edge of a lone bit (210 ps at ss_hot), and MNA pulls `drive` down
  without contention.
- The off-side source driver has one lv stage more than the on side. The ON
  edge has the extra lift step, and this stage balances it: 13 to 21 ps of ON
  lead at `sw_n` over the four corners, which the cells' inverter (P/N 1.5)
  takes back.
- The input is a 2/4 um inverter behind a 0.95 divider, so `data` sees about
  10 fF.

Lone bit at the cells' switch node (`sw`): 242, 226, 247 and 250 ps at tt,
ss_hot, ss_cold and ff_cold, against 217 ps at tt and 126 ps at ss_hot
before.

## Attempts that did not hold

- A 200 um cascode pulling `sw_n` down directly beside the output inverter:
  it fought the output PMOS until `drive` rose, and the ON edge gained
  nothing at tt.
- A NOR in the off branch for an early release and a late pull: the lone OFF
  bit at the NOR output reached only 0.8 V at ss_hot, and the OFF bit was lost.
- A weak PMOS in the off branch to delay its pull: the slow edge lost the lone
  OFF bit at ss_hot.

## In the whole transmitter

`tran`, schematic, with the cells and bias as they stand: the lone ON bit
reaches 99.8, 56.2, 89.7 and 103.6 % of the ON level at tt, ss_hot, ss_cold
and ff_cold, against 96.7 and 1.1 % at tt and ss_hot with the first cut. At
ss_hot the lone pulse at the CB base is 229 ps wide at the half level but
peaks at 1.05 V of the 1.36 V `vcb`, because the base rises in 197 ps (10 to
90 %, `moddrv` bench), and the dump base falls only to 0.5 V. The rest of that loss is in the
cells' base switches and the `vb_pa` recovery, not in the driver.
