# Crossed corners

The four locked corners pair slow devices with slow passives at the low supply
and fast devices with fast passives at the high supply. The specification's
ranges (RF supply 2.4 to 2.6 V, logic supply 1.08 to 1.32 V, -40 to 105 C) also
allow the crossings. "Legook architecture", section "Corners and mismatch", asks
for each block's shortest bench to run once at those crossings, outside CI. The
configuration is `benches/crossed.toml`, which adds six corners to
`signoff/legook.toml` and sits outside `signoff/` so that CI does not run it.
`make crossed` runs it.

## Method

We ran commit ec724ee from a clean clone, with the schematic netlists of
`make netlist`, and ran the short benches in one command:

```
signoff sim benches/crossed.toml sp detector detector_offset dac_codes startup \
    comparator_cm loops moddrv --corner <six corners> --samples 0 -j 2
```

`trim` followed in the same way, then the extra runs named below. Every figure below is from the schematic, one run per
bench and corner, without mismatch. The limits are those of the rows in
`signoff/legook.limits.toml` and `signoff/legook.toml`. "Pending" marks a row
that already stands in `signoff/pending` from the locked corners, and "new" a
row that holds at the locked corners and misses only here.

| Corner | MOS | HBT | rppd, cap_cmim | `vcc`, V | `vddl`, V | Temperature, C |
|---|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | wcs | 2.6 | 1.32 | -40 |
| ff_hot_low | ff | bcs | bcs | 2.4 | 1.08 | 105 |
| tt_passives_slow | tt | typ | wcs | 2.5 | 1.2 | 27 |
| tt_passives_fast | tt | typ | bcs | 2.5 | 1.2 | 27 |
| ss_hot_passives_fast | ss | wcs | bcs | 2.4 | 1.08 | 105 |
| ff_cold_passives_slow | ff | bcs | wcs | 2.6 | 1.32 | -40 |

The coils are lumped models outside the kit and do not move with the corner.

## Results

| Row (bench) | Limit | ss_cold_high | ff_hot_low | tt_passives_slow | tt_passives_fast | ss_hot_passives_fast | ff_cold_passives_slow | Status |
|---|---|---|---|---|---|---|---|---|
| Input S11, dB (`sp`) | -7 max | -16.9 | -11.5 | -17.6 | -12.0 | -15.6 | -12.8 | met |
| mu ON (`sp`) | 1 min | 1.024 | 1.016 | 1.024 | 1.016 | 1.016 | 1.024 | met |
| mu OFF (`sp`) | 1 min | 1.024 | 1.016 | 1.024 | 1.016 | 1.016 | 1.024 | met |
| Detector slope, mV/dB (`detector`) | 20 min | 32.6 | 27.2 | 33.8 | 26.1 | 23.6 | 36.9 | met |
| Detector offset, mV (`detector_offset`) | -6 to 6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | met, no mismatch |
| DAC smallest step, LSB (`dac_codes`) | 0 min | 0.983 | 0.994 | 0.983 | 0.987 | 0.987 | 0.983 | met |
| Start-up, ns (`startup`) | 500 max | 196 | 173 | 191 | 182 | 203 | 161 | met |
| lv stress, V (`startup`) | 1.32 max | 1.320 | 1.080 | 1.200 | 1.200 | 1.143 | 1.320 | met |
| hv stress, V (`startup`) | 3.3 max | 2.600 | 2.399 | 2.500 | 2.499 | 2.399 | 2.599 | met |
| Loop phase margin, deg (`loops`) | 45 min | 62.6 | 67.4 | 61.2 | 65.3 | 78.5 | 55.0 | met |
| Comparator decision, ns (`comparator_cm`) | 1 max | 2.21 | 2.55 | 2.42 | 2.19 | 3.56 | 1.59 | unmet, pending |
| Comparator wrong probes (`comparator_cm`) | 0 | 1 | 0 | 0 | 0 | 1 | 0 | unmet, pending |
| Comparator offset, thn 0.1 V, mV (`comparator_cm`) | -10 to 10 | -2.2 | 2.3 | 0.7 | 0.9 | 3.4 | 0.8 | met |
| Comparator offset, thp 1.0 V, mV (`comparator_cm`) | -10 to 10 | 6.1 | -5.8 | -0.3 | -0.2 | -0.1 | -1.3 | met |
| Comparator lv stress, V (`comparator_cm`) | 1.32 max | 1.405 | 1.087 | 1.249 | 1.249 | 1.124 | 1.384 | unmet, pending |
| Modulator skew at `sw_n`, ps (`moddrv`) | -30 to 30 | -13.6 | -8.8 | -15.4 | -12.4 | -6.6 | -16.6 | met |
| Modulator skew at a cell, ps (`moddrv`) | -30 to 30 | 3.0 | 11.4 | 3.1 | 6.3 | 17.1 | -2.9 | met |
| Lone ON bit at `sw_n`, ps (`moddrv`) | 220 to 280 | 263.1 | 252.0 | 263.0 | 259.9 | 251.2 | 265.8 | met |
| Lone ON bit at a cell, ps (`moddrv`) | 220 to 280 | 245.7 | 229.9 | 243.6 | 240.3 | 221.2 | 252.1 | met |
| Modulator lv stress, V (`moddrv`) | 1.32 max | 1.422 | 1.139 | 1.276 | 1.276 | 1.168 | 1.395 | unmet, pending |
| Modulator hv stress, V (`moddrv`) | 3.3 max | 3.050 | 2.736 | 2.899 | 2.901 | 2.759 | 3.018 | met |
| Full scale, dBm (`trim`) | 6.5 to 10.5 | 7.00 | 12.06 | 9.56 | 9.64 | 7.19 | 10.95 | unmet, pending |
| Output at code 0, dBm (`trim`, read at 6.5 ns) | 1.5 max | 0.57 | 6.12 | 3.89 | 2.89 | -1.59 | 6.58 | unmet, pending |
| Step near 3 dBm, dB (`trim`) | 0.5 max | 0.47 | 0.48 | 0.46 | 0.52 | 0.49 | 0.33 | unmet, new |
| `vcb` follower current, mA (`trim`) | 0 min | 1.02 | 1.07 | 0.98 | 1.21 | 1.30 | 0.95 | met |
| Driver base current, uA (`trim`) | 0 min | 38.2 | 44.4 | 62.2 | 84.1 | 68.6 | 74.5 | met |

At ff_hot_low and ff_cold_passives_slow the output never lies between 2 and 4
dBm, so the trim step there is that of the segment nearest to 3 dBm, as the
measurement defines it. The detector offset is the nominal figure. Its row holds
30 mismatch seeds at tt and was not run here. The detector slopes were read
before the first level had settled, as the bench then did, so they are about
15 to 25 % high; the bench now reads both levels settled.

We also ran the `comparator` bench at three corners, chosen from the detector
figures below.

| Row (bench) | Limit | tt_passives_fast | ss_hot_passives_fast | ff_cold_passives_slow | Status |
|---|---|---|---|---|---|
| Comparator trip error, dB (`comparator`) | -0.63 to 0.63 | 0.59 | 0.97 | -0.97 | unmet, pending |

Both misses sit at the end of the bench's search range (0.97 dB either way), so
the error is at least that large.

## What the waveforms show

- S-parameters. The least mu (1.016 ON at ff_hot_low) is at 1 GHz, where mu is
  about 1/|S22|. Above 20 GHz the least mu is 1.042 to 1.073, at 110 GHz, and at
  the S21 peak (56 to 58 GHz) mu is 1.20 to 1.29 ON. S21 at 60 GHz runs from
  14.7 dB (ss_hot_passives_fast) to 27.0 dB (ff_cold_passives_slow), within 0.7
  dB of its peak at every corner, and it is lower below 30 GHz than at 60 GHz.
- Input match. The S11 minimum follows the cap_cmim corner. It sits at 61 to 63
  GHz with slow passives and at 64 to 65 GHz with fast passives, so the worst
  in-band point is 58 GHz at the fast-passive corners (-11.5 dB at ff_hot_low).
- Start-up, worst case ss_hot_passives_fast. `vcc` ramps from 10 to 110 ns and
  `vcb` reaches 1.36 V by about 150 ns. The CE current stays at zero until
  `vb_pa` rises near 205 ns, then rises without overshoot to 24.0 mA and enters
  the 2 % band at 313 ns. `vcb` settles at 1.334 to 1.376 V at the six corners.
- Start-up, ringing. At ff_cold_passives_slow the CE current overshoots to 20.4
  mA at 213 ns, 17 % over its settled 17.4 mA, and dips 11 % under it before it
  settles at 271 ns. This is the corner with the least current-loop margin (55
  degrees). ss_cold_high (6 % over, 7 % under) and tt_passives_slow (1 % over,
  12 % under) ring too. The start-up row counts only the settling time, which
  every corner meets.
- During the ramp the `vcb` followers (`xqfcb1`, `xqfcb2`) see 1.70 V Vce at 77
  ns at ss_cold_high, while `vcc` ramps ahead of `vcb`. The 1.6 V row on other
  HBTs judges the `tran` bench only, so no row covers this.

## Whole transmitter at the two worst crossings

We ran `tran` last, at ff_hot_low (the strongest corner in `trim` and `sp`) and
at ss_hot_passives_fast (the least gain at 60 GHz, the slowest modulator and
comparator). Each took about 8 minutes.

| Row (bench) | Limit | ff_hot_low | ss_hot_passives_fast | Status |
|---|---|---|---|---|
| ON output, dBm (`tran`) | 5 min | 11.99 | 7.18 | met |
| ON/OFF ratio, dB (`tran`) | 25 min | 43.8 | 39.3 | met |
| Envelope rise, ps (`tran`) | 120 max | 65 | 660 | unmet, pending, see below |
| Envelope fall, ps (`tran`) | 120 max | 43 | 38 | met |
| Bit errors (`tran`) | 0 | 0 | 4 | unmet, pending |
| Eye opening, % (`tran`) | 70 min | 79.2 | 22.0 | unmet, pending |
| Pulse shrink, ps (`tran`) | -30 to 30 | 51 | 191 | unmet, pending |
| Lone ON bit, % of ON (`tran`) | 90 min | 94.5 | 57.0 | unmet, pending |
| Overshoot, dB (`tran`) | 0.5 max | 0.76 | 0.97 | unmet, pending |
| CB base kick, mV (`tran`) | 50 max | 101 | 112 | unmet, pending |
| OFF level, dBm (`tran`) | -27 max | -31.9 | -32.1 | met |
| `vcb` droop, mV (`tran`) | 50 max | 39.6 | 37.8 | met |
| lv device stress, V (`tran`) | 1.32 max | 1.140 | 1.168 | met |
| hv device stress, V (`tran`) | 3.3 max | 3.021 | 2.760 | met |
| CB Vce, V (`tran`) | 3.3 max | 2.895 | 2.538 | met |
| CB Vcb, V (`tran`) | 3.5 max | 2.430 | 2.437 | met |
| CE Vce, V (`tran`) | 1.2 max | 0.878 | 0.832 | met |
| Driver Vce, V (`tran`) | 2.2 max | 1.637 | 1.591 | met |
| Other HBT Vce, V (`tran`) | 1.6 max | 1.371 | 1.394 | met |

The DC power and PAE rows hold at tt alone. For reference, the DC power is 130.4
mW at ff_hot_low and 101.7 mW at ss_hot_passives_fast.

The envelope at ss_hot_passives_fast shows the loss described in "Lone ON bit
lost in the modulator driver at ss_hot" in `doc/failures/`. `sw_n` carries the
lone ON bit and the alternating bits at full swing, but the CB base of a cell
reaches only about 1.13 V of the 1.36 V `vcb` in a lone bit, so the envelope
peaks at 0.41 V against 0.72 V for a long ON run. At ff_hot_low every bit is
sent, and each ON edge overshoots the settled 1.26 V envelope by about 0.1 V.

The 660 ps rise is not an edge of the envelope. The measurement looks for the
edge into the longest ON run from the data edge onwards, without the chain's
latency (765 ps here). The lone ON bit, one OFF bit earlier, therefore falls
inside that window. Its rising edge gives the 10 % point, and the long run's
edge gives the 90 % point. At ff_hot_low the lone bit passes 90 % by itself, so
the 65 ps figure is the lone bit's own rise. A private copy of the measurement
that opens the window half a bit before the latency-shifted data edge gives 158
ps at ss_hot_passives_fast (still over 120 ps) and 99 ps at ff_hot_low. We
expect the same at ss_cold, where the lone bit reaches 79 % and the row reads
637 ps, but we did not rerun it.

## What failed and why

One row that holds at the four locked corners misses at a crossed corner, the
trim step near 3 dBm at tt_passives_fast. Every other miss is a row already
pending, but the crossings set new worst figures for several of them.

- **Trim step at tt_passives_fast, new.** 0.52 dB against 0.5 dB, between codes
  0 and 4. With the loop settled (see below) the same two codes give 0.70 dB a
  code and codes 4 to 8 give 0.52 dB, so the miss is real and larger. The DAC
  steps are equal in current, and fast passives put 3 dBm at the lowest codes.
  We have no small fix. A DAC whose low codes take smaller steps, as "Lowest
  code does not bring the output down to 1.5 dBm" in `doc/failures/` proposes,
  is the known direction.
- **Full scale at ff_hot_low, pending.** 12.06 dBm against 10.5 dBm, 1.1 dB
  above ff_cold (10.92 dBm), so ff_hot_low is the strongest corner, not ff_cold.
  The PTAT reference over rppd gives 1054 uA of `i_trim` at full scale there
  against 532 uA at ss_cold_high. Both its temperature slope and the fast rppd
  raise the cells' current where the fast HBTs need it least. We have no small
  fix. ff_cold_passives_slow gives 10.95 dBm.
- **Output at code 0, pending.** 6.12 dBm at ff_hot_low and 6.58 dBm at
  ff_cold_passives_slow as the bench reads it. Settled, ff_hot_low gives 2.47
  dBm, which still misses by 0.97 dB.
- **Comparator trip error, pending.** The detector's output at 3 dBm,
  interpolated between its 2.5 and 3.5 dBm points, is 147.6 mV at
  ss_hot_passives_fast and 213.2 mV at ff_cold_passives_slow, against the fixed
  183.6 mV threshold. That alone is 1.5 dB and -0.8 dB of error. The detector's
  bias current comes from the PTAT reference over rppd, and its coupling is a
  cap_cmim, so its level follows the passives corner. The architecture's
  detector budget is ±0.3 dB. We have no small fix.
- **Modulator lv stress, pending.** 1.422 V at ss_cold_high, above the 1.395 V
  of ff_cold. A private rerun with each terminal pair printed names `on_src`
  (1.422 V), `off_src` (1.411 V) and `inv1` (1.410 V), kicked above the 1.32 V
  `vddl` at the data edges, as "lv overstress in the modulator driver at
  ff_cold" in `doc/failures/` describes. The fix there, a logic rail near 1.22 V
  at the high supply, covers this corner too.
- **Comparator lv stress, pending.** 1.405 V at ss_cold_high, above the 1.378 V
  of ff_cold. A private rerun names the preamplifier pair (`XMA1`, `XMA1B`,
  `XMA2`, `XMA2B`). With `thn` at 0.1 V the pair is off, and its 12 kOhm rppd
  loads hold `pre_p` and `pre_n` at the local rail (1.24 V). When the latch
  resets, `tail` rises by 0.6 V and couples through the gate of the latch input
  pair into `pre_p`, which peaks at 1.404 V, 160 mV over the rail. The hold
  latch (1.377 V) and the clock inverters (1.33 to 1.35 V) also pass 1.32 V
  there. A private copy with 31 fF of cap_cmim from `pre_p` and `pre_n` to
  ground brought the peak to 1.355 V and moved the offsets at the two threshold
  ends to -5.2 and 8.7 mV, so a capacitor alone is not enough. The local rail
  must sit lower at 1.32 V `vddl`, as for the modulator.
- **Data pattern at ss_hot_passives_fast, pending.** 4 bit errors (3 at ss_hot),
  a 22 % eye, a lone ON bit at 57 % and 191 ps of pulse shrink, all from the
  slow CB base in a lone bit. The rise is 158 ps once measured on the right
  edge. Pulse shrink (51 ps at ff_hot_low), overshoot and CB base kick miss at
  both corners, as at the locked ones. We have no new fix.
- **Comparator decision and wrong probes, pending.** 1.59 to 3.56 ns against 1
  ns, and one wrong probe at ss_cold_high and at ss_hot_passives_fast. The
  causes are those of "Comparator offset and decision time" in `doc/failures/`.

Close to their limits, though met:
- The lone ON bit at a cell is 221.2 ps at ss_hot_passives_fast, 1.2 ps inside
  the 220 ps limit and 5 ps under ss_hot.
- The detector slope misses the architecture's 30 mV/dB budget at ff_hot_low,
  tt_passives_fast and ss_hot_passives_fast (23.6 to 27.2 mV/dB), and meets the
  20 mV/dB row.
- The comparator offset at the middle threshold common mode, which has no row,
  is 11.1 mV at ss_hot_passives_fast against the 10 mV offset budget.

## The trim bench reads the low codes before they settle

The `trim` bench gives each code 6.5 ns of carrier. Under drive the current loop
must pull the cells from the no-carrier operating point down to 30 times
`i_trim`, and at code 0 its unity-gain frequency is only 17 to 37 MHz (`loops`,
state on_zero). Every code below 31 is still falling at 6.5 ns, by 0.1 to 1.1
dB/ns at the crossed corners. We reran single codes for 30 ns from private
copies of the generated deck, and one at tt with the corner lines of tt put in.

| Corner | Code | At 6.5 ns, dBm | At 30 ns, dBm | Within 0.1 dB after |
|---|---|---|---|---|
| ff_hot_low | 0 | 6.12 | 2.47 | 17 ns |
| tt | 0 | 3.38 | -1.17 | 23 ns |
| tt_passives_fast | 0 | 2.89 | -0.69 | 21 ns |
| tt_passives_fast | 4 | 4.97 | 2.13 | 17 ns |
| tt_passives_fast | 8 | 6.46 | 4.22 | 16 ns |

The settled CE current at code 0 is 3 to 7 % under 30 times `i_trim`, so the
loop does its job, only slowly. The bench overstates the output at code 0 by 3.6
to 4.6 dB, and it understates the step near 3 dBm. Once settled, the trim range
row holds at tt (-1.17 dBm against 1.5 dBm). The smallest fix is in the bench,
not in a cell. Every code below 31 needs about 25 ns of carrier, which makes the
bench about three times longer (about 40 minutes a corner instead of 12). We did
not change it.

## What did not run

- `tran` ran at ff_hot_low and ss_hot_passives_fast only. The other four crossed
  corners were left out to keep the run within about 2 hours.
- `comparator` ran at three corners only. It is not the comparator's shortest
  bench, and we added it when the detector levels pointed at the trip error.
- The mismatch benches (`comparator_mismatch`, `dac_mismatch`, `cell_balance`,
  and `detector_offset` with its 30 seeds) did not run. Their rows hold at tt
  alone.
- Nothing ran on an extracted layout or on the model, which this commit does not
  have.

## After the core was drawn

The run above predates the rework of the power cells (the bases now swing
down to `vlo`), the drawn core, the retuned output choke and input shunt, and
the trim bench that lets the lower codes settle. We reran the two short
benches that hold the core, `sp` and `startup`, at the six crossed corners on
the extracted core of commit b7f3c64.

| Row (bench) | Limit | ss_cold_high | ff_hot_low | tt_passives_slow | tt_passives_fast | ss_hot_passives_fast | ff_cold_passives_slow |
|---|---|---|---|---|---|---|---|
| S11, dB (`sp`) | -7 max | -17.2 | -12.9 | -16.7 | -13.2 | -17.0 | -17.5 |
| mu ON (`sp`) | 1 min | 1.021 | 1.014 | 1.021 | 1.014 | 1.014 | 1.021 |
| mu OFF (`sp`) | 1 min | 1.021 | 1.014 | 1.021 | 1.014 | 1.014 | 1.021 |
| Start-up, ns (`startup`) | 500 max | 196 | 173 | 191 | 182 | 203 | 161 |
| lv stress, V (`startup`) | 1.32 max | 1.320 | 1.080 | 1.200 | 1.200 | 1.143 | 1.320 |
| hv stress, V (`startup`) | 3.3 max | 2.600 | 2.398 | 2.499 | 2.499 | 2.399 | 2.599 |

All met. `tran`, `trim` and `moddrv` were not rerun at the crossed corners on
the drawn core, so the trim step at tt_passives_fast stays listed, read with
the earlier, unsettled trim bench.

## The trim step with the exponential DAC

Once the DAC's steps were made nearly equal in dB, we reran `trim` at
tt_passives_fast on the extracted core, with the cells at 30 times `i_trim`,
full scale read after 6.5 ns and the lower codes after 24 ns:

| Code | 31 | 16 | 8 | 4 | 0 |
|---|---|---|---|---|---|
| Output, dBm | 9.13 | 4.97 | 2.21 | 0.72 | -0.83 |

The step near 3 dBm is 0.37 dB, met, so the crossed trim step is no longer
listed. The other crossed corners were not rerun with the new DAC, the faster
current loop or the 24 ns full-scale reading.

