GURO design review
==================

1. Scope
--------

The architecture was reviewed before design by reviewers who saw only the
specification and the plan. They worked concrete cases by hand and reported
faults that they could show. A second review of the plan added three cases
(R1 to R3). Each row below gives the failing case, its severity, the fix
taken or the reason for none, and the bench or run that covers it. Severity
is *blocking* where a row of the specification cannot be met without the
fix, and *risk* where it could be missed.

2. Findings
-----------

The findings and their disposition are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Stage 1 directly on the tank clamps the swing near VC1 (0.54 V peak
       differential at 0.52 V), so stage 2 cannot lift VRECT above about
       1.0 V and the Phase-2 output reverses.
     - blocking
     - Stage 1 drains sit on a capacitive tap (series MIM against the node's
       own MIM), tap ratio near 2, so the tank swings about 1 V.
     - ``phase2`` (``ic2_net_ua``, Y2 peak); ``tuning`` (``tap_ratio``)
   * - F2
     - One stage-1 sizing cannot both oscillate at ss_cold and stay under
       6 uA at ff_hot, because the pair current moves by 300 to 1000 times
       when it is set by VC1 minus two thresholds.
     - blocking
     - The pair's NMOS gate bias comes from a replica fed by ``ib1`` from the
       reference, so the pair current is a mirror ratio. Detectors coupled
       from the pins drain that bias once the swing passes about 0.7 V.
     - ``oscillation`` (``pair_idle_ua``); ``phase2`` shares; loop stability
       bench not built (pending)
   * - F3
     - The Phase-2 draw budget left out stage 2's throughput, which enters
       from Y1 and so from C1.
     - blocking
     - Rebudgeted: stage 2 5.3, pair net 0.4, control 0.2, margin 0.1 uA.
     - ``phase2`` prints the draw and its shares
   * - F4
     - Cold start at code 0 hangs: the trim pins read 0 until a supply
       exists, and code 0 leaves the tank detuned at 2.40 GHz.
     - blocking
     - ``guro_aux``, a small unloaded rectifier, gives VAUX from the first
       carrier cycles, and the board straps the trim pins to it.
     - ``aux`` (``vaux_strapped_v``, ``vaux_code0_v``); ``make coldstart``
       (not built, pending)
   * - F5
     - The divider's RC lag (30 MOhm against its own substrate capacitance)
       delays the Phase-2 entry past 1.5 us.
     - blocking
     - Divider compensated with MIM across each segment; the comparator's
       share is budgeted at a 3 mV/us ramp.
     - ``whole`` (``t_phase2_us``); ``trim`` (``vsense_lag_us``)
   * - F6
     - An RC on vsense cannot hide it long enough before the reference is
       up, so S1 closes 0.2 V below VH and C1 dumps into C2.
     - risk
     - vref follows VC1 from 0 V until the reference takes over; vsense RC
       at most 0.1 us; the comparator output defaults to Phase 1.
     - ``startup`` (``vc1_first_close_v`` at 1 uA and 0.1 uA)
   * - F7
     - An ``.ic`` of 10 mV across the tank drives 9.8 mA through the loop,
       which rings the tank at 1.2 V, so the oscillation row could pass a
       dead pair.
     - blocking
     - Operating point solved with no ``.ic`` on the tank; a 1 ns pulse of
       0.65 mV on the antenna source puts 10 mV on the tank.
     - ``oscillation``; planted fault ``tests/faults/diode_pair.patch``
   * - F8
     - The bank's steps grow to 25.2 MHz at the capacitor-high corner with
       2.8 um plates, leaving a 12.6 MHz gap.
     - blocking
     - Unit plates of 4 um or more, LSB near 8.4 fF differential.
     - ``tuning`` at every corner (each step)
   * - F9
     - A net-charging Phase 2 prints a negative draw, which a lone maximum
       fails.
     - risk
     - The draw is printed positive out of C1 and listed in the bench's
       ``as_printed``.
     - ``phase2``; ``rf::worst`` tests with a negative value
   * - F10
     - A fixed VRECT rise per Phase 2 of 11 mV assumed 80 mV of hysteresis.
     - risk
     - The typical corner is judged over a whole cycle instead.
     - ``cycle`` (``vc2_gain_mv``)
   * - F11
     - A 48-run model table and its planted fault would take 77 CPU minutes.
     - risk
     - At most 12 RF runs a corner for the model's tables.
     - CI wall time printed by ``.ci/run``; model not built (pending)
   * - R1
     - A capacitive tap leaves the stage-1 pair as two cross-coupled
       inverters with no DC path between their outputs, so it latches in
       1.3 to 1.9 ns and never oscillates.
     - blocking
     - The pair's gates are taken from the tank pins rather than from the
       tapped nodes. The antenna ties the pins at DC, so the pair has no
       differential gain below the band and cannot latch; each PMOS gate
       is biased from its own drain.
     - ``oscillation`` at every corner, and the project row
       ``oscillation_mismatch`` (5 mismatch samples at tt)
   * - R2
     - At ff_hot and 2.40 GHz, with the trimmed code strapped to VAUX and
       every node at 0 V, the untuned tank swings only about 79 mV, so VAUX
       might never turn the bank on.
     - blocking
     - ``guro_aux`` is sized to start from the code-0 swing.
     - ``aux`` at every corner (``vaux_strapped_v``)
   * - R3
     - The model tabulates only C1's Phase-1 current, so VRECT's Phase-1
       losses (S3, clamp, level shifters) and the switching charge, which
       can exceed a cycle's surplus at ff_hot, would be missed.
     - risk
     - The model must tabulate VRECT's Phase-1 current and add the
       switching charge per cycle, start ``model_holds`` at 1.2 V and run
       several cycles at the worst frequency. The switch block's own row
       holds the Phase-1 loss from VRECT.
     - ``switches`` (``vrect_loss_phase1_na``, ``gate_charge_pc``); model
       not built (pending, with this rule)
