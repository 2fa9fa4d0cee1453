# Operating points at ss_hot in the DAC's state with no current

The DAC's exponential converter is self-biased, so it has a second DC
solution with no current, and a start-up path takes it out of that state at
power-up (`startup` settles within 213 ns at every corner). Since the
comparator was rebuilt on `vcc`, Newton at ss_hot lands in that state in three
places where it did not before:

- A DC sweep of the code through the whole transmitter (the first form of the
  `trim` bench's law) followed the DAC from code 0 into the state with no
  current at the next point, and the bench stopped on its start check:
  `vb_pa` of the carrier run at full scale was 265 mV off the law's.
- Operating points after a code change by `alter`, without a reset, did the
  same from code 1 on.
- The `sp` bench set code 0 by `alter` and read S11 at code 0 as -7.29 dB,
  against -14.6 dB before. That run met the row, by 0.29 dB, in the wrong
  state.

A fresh operating point of the whole transmitter at ss_hot needs gmin
stepping or ngspice's transient fallback, which ramps the supplies as the
chip does, and it lands on the DAC's working state. With the comparator in,
the `loops` bench's operating point at ss_hot also fell back and its run took
21 minutes.

We did not find which part of the comparator moves Newton's path. Fixes:

- `trim` reads the law from one transient without the carrier, with the code
  stepping up every 200 ns, which follows the DAC as the chip would.
- `sp` reaches each state by `alterparam` and a reset, so each starts from a
  fresh operating point.
- `loops` leaves out the idle comparator, and reads the same margins at
  ss_hot (77.83, 110.96 and 80.87 degrees) in 9 minutes.
- Every carrier run that leaves the DAC out checks that it starts within 5 mV
  of the whole circuit's operating point at the bias nodes, and `trim` checks
  that the law's currents rise with the code.

With the fresh operating point, full-scale S11 at ss_hot reads -17.4 dB
against -18.0 dB before, where that operating point was found by Newton
without the fallback. We did not trace the 0.6 dB.
