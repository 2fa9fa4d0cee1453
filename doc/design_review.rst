Design review
=============

The plan was reviewed twice before circuit work, by readers who had only the
specification and the plan. Each finding below comes with the case that fails,
its severity, the fix now in the design (or why there is none), and the run in
this project that covers it. The second round (S1 to S4) was found by reading
alone; each case was then checked with the shortest simulation that shows it.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A driver at 6 mA and 1.3 V Vce, fed through an rppd collector resistor,
       delivers about 1.2 dBm into the four cells at ss_hot after a 1.4 dB
       interstage, so the ON output falls to about 4 dBm.
     - Serious (pout_on)
     - The driver collector rail ``vcc_drv`` comes from an npn follower. The
       simulated cascode gain turned out far higher than the plan assumed, so
       the driver is one Nx 8 device at the cells' current density with a
       50 ohm series base resistor, and the chain sits near 1 dB compression
       at full scale (see S3).
     - ``tran`` prints ``pout_on_dbm`` at every corner, on the extracted
       core.
   * - R2
     - A 2 Vbe shunt stack on ``vcb`` cannot source the 4 to 5 pC that each ON
       edge takes from it, so ``vcb`` sags and the CE devices saturate.
     - Serious (pout_on, function, rise)
     - ``vcb`` comes from an npn follower on ``vcc`` with a decoupled base
       reference, a bleed, and 1.9 pF of local decoupling in every cell.
     - ``tran`` prints ``vcb_droop_mv`` (own row, 50 mV at most).
   * - R3
     - A StrongARM with two input pairs trips where the detector difference
       equals the threshold difference scaled by the ratio of overdrives, and
       the detector common mode drifts by 0.14 V over temperature, so the trip
       lands 2.3 dB low at ss_cold.
     - Serious (cal rows)
     - Switched-capacitor subtraction ahead of one input pair.
     - ``comparator`` prints ``offset_mv`` and ``trip_error_db`` at every
       corner.
   * - R4
     - The calibration budget left out the detector replica offset, the model
       error at the chosen code and the reference spread, so the worst case
       reaches 1.9 to 2.2 dB.
     - Serious (cal rows)
     - Threshold half a step above 3 dBm, four diode instances a side, and the
       terms budgeted one by one in the architecture.
     - Later part: the ``model`` bench and the mismatch rows.
   * - R5
     - lv DAC sinks hung directly below an hv PMOS diode on ``vcc`` sit at 1.4
       to 1.8 V.
     - Serious (cannot be built)
     - hv NMOS cascodes above the lv sinks, gated near 1 V.
     - ``tran`` and ``startup`` print ``lv_max_v`` (own row, 1.32 V at most).
   * - R6
     - vlnggen reorders the SAR's scalar ports, so d_cosim can wire ``cmp`` to
       ``clk``, and the default 1 ns bridge delays skew the decision.
     - Moderate (model rows)
     - A wrapper with one input and one output vector, short bridge delays.
     - Later part: the SAR and its co-simulation deck.
   * - R7
     - The power budget counted ``vcc`` only and left out the rise of the cell
       current under drive.
     - Serious (pdc)
     - Power table per branch and supply.
     - ``tran`` prints ``pdc_mw`` split into ``pdc_vcc_mw`` and
       ``pdc_vddl_mw``, and ``pcb_mw`` for the ``vcb`` rail.
   * - R8
     - Calibration with the data held high trims the CE devices about 9 K hot.
     - Moderate (cal rows)
     - ``tran`` starts from the ON operating point.
     - Later part: ``make thermal``.
   * - R9
     - The CPU budget left out most model runs and the layout configuration.
     - Serious (CI limit)
     - One ngspice process a corner in the model bench.
     - Later part: CI times recorded in the README.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The StrongARM output returns to its idle level when the latch resets,
       but the search reads ``cmp`` at the next rising clock edge, 5 ns later,
       so every decision reads the idle level and the search ends at code 0 or
       31. No bench joined the two real circuits.
     - Serious (cal rows)
     - A set-reset latch after the StrongARM takes each decision shortly
       after the rising clock edge and holds it through the precharge until
       the next decision.
     - ``comparator`` samples the transistor output just before each rising
       clock edge, as the search will.
   * - S2
     - An npn follower cannot make 1.7 V on ``vcb`` at ss_cold (2.4 V less a
       0.93 V Vbe), and an hv inverter chain on what remains is too slow for
       250 ps bits.
     - Serious (function, rise)
     - ``vcb`` is regulated at 1.36 V at every corner. The modulator chain runs
       on ``vcc``, where the hv devices are fast, and each cell boosts its ON
       edge with an hv NMOS from ``vcb`` gated from ``vcc``. We kept CMOS
       switching rather than HBT drivers because the CB base must be pulled
       well below the dump base in the OFF state; it now stops at ``vlo``, a
       diode drop above ground.
     - ``tran`` at every corner: ``bit_errors``, ``rise_ps``, ``vcb_droop_mv``.
   * - S3
     - With a fixed driver bias and the cells in compression, the lowest code
       cannot bring the output down to 1.5 dBm at the strongest corner, so the
       search stops at code 0 above target.
     - Serious (cal rows)
     - The driver bias now follows the code. The case still holds: the
       lowest code gives 2.6 dBm at tt and 9.3 dBm at ff_cold, because
       the chain gain spreads by about 10 dB from ss_hot to ff_cold. Open.
     - ``trim`` prints ``pout_code0_dbm`` (own row ``trim_range``, 1.5 dBm at
       most), listed in ``signoff/pending``.
   * - S4
     - Switching the sampling capacitors from ``thp``/``thn`` to ``rep``/``det``
       moves the input pair's common mode by the difference of their means, so
       a threshold such as 0.22 V and 0 V overstresses or misbiases the pair.
     - Moderate (cal rows, lv stress)
     - Both gates of the input pair are reset to a filtered copy of ``thn``
       while the top plates sample ``thp`` and ``thn``, then the top plates
       swap to ``rep`` and ``det``. The gate difference follows
       ``(rep - det) - (thp - thn)`` and the common mode follows the detector.
       ``thp`` and ``thn`` are specified from 0.1 to 1.0 V.
     - ``comparator`` prints ``offset_mv`` and ``lv_max_v`` at every corner
       at a 0.65 V threshold common mode. The runs at both ends of the range
       are not built yet and stand in ``signoff/pending``.

Review of the revised level plan
--------------------------------

After the first whole circuit the level plan was revised and read again by one
reviewer with the specification and the plan alone. The findings of the first
circuit's own runs are listed with it (F1 to F10).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The output followed the small-signal gain, which peaked near 12 GHz and
       moved by 11 dB at 60 GHz over the corners; the cells ran nearly linear.
     - Serious (pout_on, trim range)
     - L-match interstage peaking at 55 to 59 GHz; CE current steered to a
       dump device so the CE never saturates; the cells' total current held
       by a loop at 33 times ``i_trim`` (see the level plan note).
     - ``sp`` prints ``s21_on_db`` and the rows ``s11``, ``mu_on``,
       ``mu_off``; ``trim`` prints the output at four codes, rows
       ``trim_range``, ``trim_step`` and ``pout_window``.
   * - F2, T1
     - The pull-up's gate edge kicks the CB base above ``vcb`` whatever the
       timing, so the envelope overshoots and the CB Vce peaks at that edge.
     - Serious (cb_vce, overshoot)
     - NMOS pull-ups from ``vcb`` carry both bases; a narrower PMOS finishes
       the swing and turns off while an NMOS still holds the base.
     - ``tran`` prints ``cb_kick_mv`` (carrier-averaged) and
       ``overshoot_db``, rows ``cb_kick`` and ``overshoot``.
   * - F3
     - A lone ON bit after a long OFF run shrank by 100 ps and was lost at
       ss_hot; the bench's pattern had no such case.
     - Serious (function)
     - ``tran`` now holds the hardest cases of PRBS-7. Each base swings
       between ``vcb`` and ``vlo`` (a diode drop above ground), so the CB
       turns on without a dead time, and the CB pull-down hangs on ``sw_n``
       beside the PMOS pull-up. The lone bit is kept at every corner; its
       width at ss_hot is still 39 ps short on the drawn core (pending).
     - ``tran`` rows ``eye_open``, ``pulse_shrink``, ``lone_on``,
       ``function``.
   * - F4
     - The stability of the ``vcb`` regulator, the ``vcc_drv`` shunt and the
       bias loop was never shown.
     - Serious (loop_stability)
     - A ``loops`` bench breaks each loop at a high-impedance node.
     - ``loops`` (row ``loop_stability``).
   * - F5
     - The comparator had 11.5 mV of offset at ss_hot and decided 4.2 ns into
       a 5 ns phase.
     - Serious (cal rows)
     - Three redesigns recorded in the failure notes; not met yet.
     - ``comparator``, ``comparator_cm``, ``comparator_mismatch`` and their
       rows, listed in ``signoff/pending``.
   * - F6
     - The block benches ran outside CI and went stale.
     - Moderate
     - ``dac_codes`` became a CI bench with a row; the bias and modulator
       block benches went, their figures come from ``loops`` and ``tran``.
     - ``dac_codes`` (row ``dac_monotonic``).
   * - F7
     - Benches saved every node; 30 mismatch samples could not afford it.
     - Moderate (CI time)
     - Mismatch benches save only what they read.
     - ``detector_offset``, ``dac_mismatch``, ``comparator_mismatch``,
       ``cell_balance``.
   * - F8
     - The drawn core carries more wiring than the leaves estimated: 44 fF on
       ``dout``, 60 fF on ``col``, 395 fF on ``sw_n``, and 1.5 to 1.8 fF from
       ``col`` to each cell's emitter node. On the extracted core the ON
       output at ss_cold fell under 5 dBm, the OFF level reached the -27 dBm
       limit and the pulse shrink at ss_hot grew from 29 to 57 ps.
     - Serious (pout_on, off_level, pulse_shrink)
     - Output choke 75 pH (from 100), input shunt 6 um, the col strap lifted
       off the emitter strap, the cells' second inverter at three quarters.
       The pulse shrink at ss_hot stays unmet (39 ps).
     - ``tran`` and ``sp`` on the extracted core at every corner;
       ``signoff/legook_core.toml`` holds DRC, LVS and the wiring of
       ``dout`` and ``col``.
   * - F9
     - The extraction held the trees' capacitance, not their inductance; with
       the lines in, ss_cold gave 1.95 dBm.
     - Serious (pout_on)
     - Lines as devices over Metal5; retuned matches.
     - ``tran`` (``pout_lines``), LVS of ``legook_core``.
   * - F10
     - The detector slope was read before its first level settled, 15 to 25 %
       high.
     - Moderate (cal rows)
     - Both levels read settled.
     - ``detector``.
   * - T2
     - Avalanche in the CB devices can reverse their base current at ss_hot,
       and a follower only sources.
     - Moderate
     - A standing 1 mA bleed on ``vcb``.
     - ``trim`` prints ``vcb_follower_ma`` (row ``vcb_sourcing``).
   * - T3
     - The leakage is a level, not a ratio, so the ON/OFF ratio at the
       calibrated level can fall under 25 dB.
     - Serious (on_off in use)
     - OFF leakage budgeted as a level, -27 dBm at most.
     - ``tran`` prints ``off_dbm`` (row ``off_level``), on the extracted
       core, where the coupling from ``col`` to each cell's emitter node sets
       the leakage (see the failure note on the drawn core).
   * - T4
     - A current-fed driver base multiplies its current by 1/(1 - beta(M - 1))
       and runs away under drive at ss_hot.
     - Serious (pout_on, driver safety)
     - The driver keeps a low-impedance feed from followers on a replica; its
       10 ohm emitter resistor also tames its electrothermal loop.
     - ``trim`` prints ``driver_ib_ua`` (row ``driver_base_current``).
   * - T5
     - A 32-code carrier sweep at every corner costs about 50 CPU minutes.
     - Moderate (CI time)
     - ``trim`` reads the DAC's law in one transient through all 32 codes
       without the carrier and runs three codes on the carrier (full scale, code 0 and the code nearest
       3 dBm), each from its own operating point for 24 ns, because the
       carrier's start moves the cells' current loop and heats the HBTs
       (thermal time constant about 5 ns). The step near 3 dBm is the DAC's
       largest step there times the steeper measured slope of output
       against i_trim. The DAC's monotonicity comes from its DC bench under
       mismatch. ``make trim-sweep`` runs all 32 codes outside CI; not run
       yet.
     - ``dac_mismatch`` (row ``dac_monotonic_mismatch``), ``trim``.

Review of the drawn core's revision
-----------------------------------

After the drawn core landed, its runs showed three faults (F11 to F13), and
the revised plan was read once more by a reviewer with the specification and
the plan alone. U1, U2 and U4 of that reading are below. U3, U5 and U6 concern
the drawn lines, and the README's section on the lines says what was done for
each; the check of one line against a field solution (U5) was not done, since
no field solver is installed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F11
     - With the first comparator the calibration budget did not close at
       ss_hot: the trip was 0.97 dB off and the three-sigma offset 19.9 mV,
       0.81 dB at the detector's slope there. Its latch left the nodes
       between its pairs floating, its preamplifier gain was about 2, and
       its sampling caps settled through the 1 kOhm threshold source.
     - Serious (cal rows)
     - The comparator was rebuilt as the architecture's continuous-time
       preamplifier ahead of a StrongARM (see U1 and U2), with every
       internal node of the latch precharged and the decision held by a
       keeper. The trip that remains at ss_hot, 0.78 dB, is the detector's
       own move at 3 dBm against a threshold set at tt; the comparator adds
       under 0.06 dB.
     - ``comparator``, ``comparator_cm``, ``comparator_mismatch``; the
       calibration budget table in ``doc/``. The trip row stands in
       ``signoff/pending``.
   * - F12
     - CI took 69 minutes on 8 cores and 161 on 2, over its aims of 30 and
       100, so a two-core machine could not land a change. The ``trim``
       bench, four codes of 24 ns of carrier on the whole transmitter at
       every corner, was most of it.
     - Serious (CI limit)
     - Carrier runs leave out the DAC and the comparator, which hold still
       under the carrier and took two thirds of each time point. The DAC's
       currents and every node voltage come from an operating point of the
       whole circuit, and the left-out blocks' stress and DC power are put
       back from it. ``trim`` runs three codes and reads the DAC's law from
       one transient without the carrier, and ``dac_mismatch`` sweeps its
       codes by DC.
     - CI times on 8 and 2 cores in the README, with each bench's CPU
       minutes.
   * - F13
     - Gear integration at a 0.4 ps ceiling reads the 60 GHz output low:
       0.18 dB at ss_hot and about 0.07 dB at tt at full scale.
     - Moderate (pout rows, trim rows)
     - ``trim`` integrates by the trapezoidal rule at 0.4 ps, which agrees
       with gear at 0.2 ps within 0.001 dB. ``tran`` keeps gear at 0.4 ps
       until its edges are checked against a finer step at every corner, so
       its ON output reads low by as much.
     - The failure note on the trim bench's settling.
   * - F14
     - The Metal5 return under the output tree lay 0.5 um from the cells' C3
       plates, both over 10 um wide, where the kit's rule Mn.f asks 0.6 um;
       the sign-off's DRC did not report it (the kit's deck misses a gap
       between two wide lines, for its rules M1.e, M1.f, Mn.e, Mn.f, TM2.bR).
     - Moderate (layout rules)
     - The plane's edge follows C3's position, 0.6 um below its plate.
     - ``make widespace`` in ``make test`` (``legook/widespace.py``) and the
       planted fault ``core_plane_mim_space``; the failure note on the wide
       metal space.
   * - U1
     - Complementary lv input pairs on ``vddl`` leave a gap around the
       detector's level at ss_cold, and where both conduct the trip moves
       with the common mode.
     - Serious (cal rows)
     - Both input pairs are hv PMOS of one size on ``vcc``, so the
       comparator takes ``vcc`` as well as the ports the architecture
       lists.
     - ``comparator_cm`` prints the offset with ``thn`` at 0.1 V and ``thp``
       at 1.0 V at every corner.
   * - U2
     - Each pair sits about 0.2 V off balance at the trip, so a few percent
       of tail mismatch moves the trip by 12 to 17 mV, and a low-gain
       preamplifier passes the latch's offset on.
     - Serious (cal rows)
     - 3.75 kOhm of degeneration a side keeps both pairs linear at the
       trip, and a second stage brings the preamplifier's gain to 10.1
       (ss_hot) to 17.3 (ff_cold).
     - ``comparator_mismatch`` over 30 seeds with every device drawn on its
       own, and ``comparator`` for the trip at every corner.
   * - U4
     - The carrier transients the plan needs would cost about 290 CPU
       minutes, 146 minutes on two cores.
     - Serious (CI limit)
     - As F12: each run holds only the blocks that move under the carrier,
       starts from its own operating point, and the DAC's law and mismatch
       come from a transient without the carrier and a DC sweep.
     - CI times in the README.
