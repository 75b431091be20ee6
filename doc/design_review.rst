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
     - ``phase2`` (``ic2_net_ua``, stage-1 node peaks against Y1)
   * - F2
     - One stage-1 sizing cannot both oscillate at ss_cold and stay under
       6 uA at ff_hot, because the pair current moves by 300 to 1000 times
       when it is set by VC1 minus two thresholds.
     - blocking
     - The pair's current flows through a tail that mirrors ``ib1`` from the
       reference, and detectors on the pins cut the pair's gate bias as the
       swing grows (see F12 and F14).
     - ``oscillation`` (``pair_idle_ua``); ``phase2`` shares; ``stability``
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
     - ``aux`` (``vaux_strapped_v``); ``aux_charging``; ``make coldstart``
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

3. Review of the first cut
--------------------------

The first cut was read block by block, its CI run was repeated in a clean
clone, and one copy was run with the stage-1 pair's bias removed. The plan
was revised for the faults below, and a review of the revision added F25 to
F27. The findings and their disposition are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F12
     - No device bounds the stage-1 pair's current under the carrier: the
       gates swing far above threshold at every peak, and Phase 2 drew
       46.6 uA at tt, 13.8 at ss_cold and 112.9 at ff_hot.
     - blocking
     - The stage-1 NMOS sit on a tail that mirrors ``ib1`` 1600 to 1, and
       detectors on the pins pull the pair's gate bias down as the swing
       grows. The Phase-1 bypass across the tail was removed, because it
       stayed closed while ``ib1`` started in the whole circuit (GURO
       design failures, 2.9). The pair's share is 0.21 to 0.60 uA at tt
       and 0.65 uA at most at ff_hot. Open: 12.38 uA at ss_cold at the
       worst frequency (GURO design failures, 2.11).
     - ``phase2`` at every corner (``pair_share_ua``, project row
       ``phase2_pair_share``)
   * - F13
     - Stage 2's throughput moves with corner and frequency far more than
       the 0.8 uA that the draw and output rows leave between them, while
       the tank's amplitude is free.
     - blocking
     - A separate tail-less clamp rectifier into Y1 on its own tap (near
       1.7) holds the tank at 0.907 to 0.929 V at tt at every band frequency
       and returns 2.0 to 3.3 uA into C1; stage 2 of 1.4/2.8 um passes 5.7
       to 7.3 uA there (CI run of this revision, schematic; GURO design
       failures, 1.12). Open: at ff_hot the
       clamp's LVT PMOS conduct below its knee and it draws from Y1.
     - ``phase2`` (tank peak swing, stage-1 return, stage-2 share at each
       frequency and corner)
   * - F14
     - The pair's bias is a voltage copied from a replica fed by an
       undefined ``ib1``, so the pair idles at 3.7 uA at ss_cold and 180 uA
       at ff_hot and the tank does not grow at either.
     - blocking
     - The pair's current is a fixed mirror ratio of ``ib1``, and ``ib1``
       comes from a core set by one element. The pair idles at 55 uA at
       tt; at ss_cold it no longer follows ``ib1`` at 0.52 V of headroom
       (open).
     - ``oscillation`` (``pair_idle_ua``) and ``control`` (``ib1``) at
       every corner
   * - F15
     - ``oscillation`` ran at code 8 only, while the band edges at the
       outer corners use codes near 0 and 15.
     - risk
     - ``oscillation`` runs at the best codes of both band edges from its
       own AC run and prints the least envelope.
     - ``oscillation``, two runs a corner
   * - F16
     - The reference core had no defining element: it drifted with VC1, did
       not start at ss_cold, and its start-up returned near 0.72 V.
     - blocking
     - Native self-cascode core, start-up latched off once the core runs,
       ``ready`` that holds the decision at Phase 1 until about 10 us
       later. Open: the core needs 0.47 V at tt and 0.52 V at ss_cold.
     - ``startup`` (``vc1_ref_ok_v``, ``vc1_first_close_v``); ``control``
       (core current at 0.45 to 0.80 V, project row ``core_spread``)
   * - F17
     - VL did not work, so the whole circuit never returned to Phase 1.
     - blocking
     - The hysteresis comes only from the divider segment that the phase
       shorts; the comparator has none of its own. ``trim`` gives 52.0 to
       90.2 mV over 20 samples at each corner (CI run of this revision).
       ``guro_ctrl`` drains Y1 at each Phase-1 entry. Open: at tt the
       circuit leaves Phase 2 at VL but Phase 1 does not recharge C1
       (GURO design failures, 2.7 and 2.11).
     - ``trim`` (``hyst_mv`` with mismatch); ``cycle`` at tt
   * - F18
     - The divider's compensation MIMs passed the carrier's ripple on VC1
       to the comparator, so the decision came 28 ns after a preset 2 mV
       below VH.
     - blocking
     - The control sees VC1 through 100 kOhm and 1 pF (0.1 us), and the
       rebuilt comparator decides about 1 us after its threshold, so the
       entry from the preset is real. ``whole`` reads the no-carrier VH
       along the entry run's own VC1, and the carrier moves the decision
       by under 0.05 mV at tt (GURO design failures, 2.8 and 3.14).
     - ``whole`` (``vh_carrier_shift_mv``, project row
       ``vh_carrier_shift``)
   * - F19
     - The bank's range missed the tank's spread: 22.4 MHz gap at ss_cold
       and 56.2 MHz at ff_hot.
     - blocking
     - Not fixed: the share of the tank that does not follow the MIM is
       28%, against about 40% needed.
     - ``tuning`` at every corner (code 0 and code 15 resonance, largest
       in-band step)
   * - F20
     - At ff_hot and 2.40 GHz from 0 V, code 0 leaves the tank swinging
       65 to 80 mV and VAUX never rises.
     - blocking
     - Not fixed: ``guro_aux``'s least charging current is +0.002 nA at
       tt, +0.045 nA at ss_cold and -0.511 nA at ff_hot (CI run of this
       revision); a single-stage redesign was judged out of reach at
       ff_hot with this topology.
     - ``aux`` (charging current at VAUX of 0.2, 0.4 and 0.6 V); model's
       cold start (pending)
   * - F21
     - Matched devices copied with ``m=`` share one mismatch draw.
     - risk
     - Every matched device in the reference, comparator and stage 1 is a
       repeated instance; ``guro_tune`` keeps ``m=`` on its bank
       switches, whose mismatch does not matter.
     - ``trim`` and ``oscillation_mismatch`` with mismatch
   * - F22
     - The RF figures were not shown to converge: a ``guro_aux`` run moved
       five times between relative tolerances of 1e-3 and 1e-5.
     - risk
     - Not done: the ``aux`` runs use a relative tolerance of 1e-4, where
       the cold-start figure is an upper bound; the other RF benches run at
       the default.
     - ``make convergence`` (pending)
   * - F23
     - ``cycle`` stopped with an error where Phase 2 outlasted its window,
       and CI ran 34 to 36 minutes.
     - risk
     - ``cycle`` prints the timeline and takes the gain over a whole cycle,
       or over its window where Phase 2 holds throughout, and says which;
       a window that ends in Phase 1 after an exit is an error. Its window
       is 6 us, and the run stops 50 ns after the second entry. ``whole`` stops its entry run 0.2 us after S1 closes, and
       ``trim`` steps its slow ramps more coarsely (GURO design failures,
       2.5). Open: the CI time on 2 cores (README).
     - ``cycle`` at tt; CI wall time printed by ``.ci/run``
   * - F24
     - The amplitude loop and the VRECT clamp are feedback loops without a
       stability bench.
     - risk
     - ``stability`` steps the amplitude loop with the carrier off and on
       and the VRECT clamp on 1 nF. Open: the amplitude loop does not
       settle without the carrier and the clamp rings (damping ratio near
       0.17 at tt).
     - ``stability`` (project rows of overshoot and settling)
   * - F25
     - A regulated tail blocks stage 1's return into C1 near the clamp, so
       stage 2 takes the carrier's surplus (20 to 29 uA drawn).
     - blocking
     - The return into C1 no longer flows through the tail: a separate
       tail-less clamp rectifier on its own tap rectifies from VSS into Y1
       (2.0 to 3.3 uA at tt, printed by ``phase2`` as the clamp's share).
       The tail's gate stays biased under the carrier.
     - ``phase2`` (tail node minimum, stage-1 return, clamp share);
       ``stability`` with the carrier on
   * - F26
     - The oscillation budget used small-signal conductance, while a
       weak-inversion pair compresses to about half of it at 0.3 V.
     - blocking
     - Pair sized from the AC admittance at the Phase-2 operating point:
       -179 uS at code 0 and -159 uS at code 15 at tt; gates coupled
       through 0.3 pF keep 71% of the pin swing.
     - ``oscillation`` (envelope at 100, 150 and 200 ns; ss_cold run with
       ``ib1`` 30% low)
   * - F27
     - The kit's MIM spreads 13 to 16%, so a tank that follows it cannot
       meet the tuning row at both outer corners.
     - blocking
     - ``tuning`` reruns code 0 with every MIM 10% larger and prints the
       share that does not follow: 41.2 to 41.4% over the corners with the
       clamp rectifier, and ``tuning_gap`` is met at every corner (10.34,
       11.97 and 7.69 MHz, CI run of this revision).
     - ``tuning`` (share of the tank that does not follow the MIM)
   * - F28
     - With the pair's bias removed, the tank held only 0.76 to 0.93 V in
       Phase 2 and stage 2 ran backwards at two of three frequencies.
     - blocking
     - A separate clamp rectifier on a tap near 1.7 (see F13): the tank
       holds 0.907 to 0.929 V at tt at 2.40, 2.44, 2.48 GHz and the worst
       frequency, and the draw and output rows are met there (CI run of
       this revision, schematic). Open: the
       swing lies below the 0.95 V of the budget, and the rows are missed
       at ss_cold and ff_hot.
     - ``phase2`` (tank peak swing, stage-1 node peaks against Y1)

4. Review of the repaired circuit at the corners
-------------------------------------------------

The repaired circuit's corner runs, and a rerun of the ``cycle`` deck with
its bias nodes saved, traced the outer-corner misses and the stalled cycle
to the topology (F29 to F35). A review of the revised plan added F36 to
F40, and runs of its main idea added F41 and F42. Most of the fixes are
built on branches and recorded in GURO design failures but have not
landed, as the table says. The findings and their disposition are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F29
     - The stage-1 tail has about 25 mV across it, so thresholds set the
       pair's current: 20 uA at ss_cold, 34 to 88 uA over mismatch at tt.
     - blocking
     - Open. A stage 1 without a tail, its idle current N times ib1 from a
       replica and a common-mode servo on the PMOS n-well, met
       ``oscillation`` at every corner and all five mismatch samples, but
       drew 75 uA under the carrier and did not land (GURO design
       failures, 1.13).
     - ``oscillation`` (pair idle current); ``oscillation_mismatch``;
       pending
   * - F30
     - The tank's resonance moves with its swing and its bias state by
       more than its bandwidth, so it has two states and the phases want
       different codes.
     - blocking
     - Open. The whole cycle at tt completes with code 8 at 2425.75 MHz,
       where Phase 2 misses its output row; with code 7 Phase 2 misses it
       too and the cycle stalls after its exit. Code 7 met Phase 2 at
       2427.13 MHz before a change that adds nothing at the tank's pins
       moved the plan (GURO design failures, 2.11 and 2.12).
     - ``cycle`` (second entry); ``phase2`` at the worst frequency
   * - F31
     - The bias network and the amplitude loop are far slower than a
       phase; ib1 was off in Phase 1 and took about 43 us to restart.
     - blocking
     - Open. The reference of 3.19 keeps ib1 on in both phases, and the
       designed amplitude loop of 1.13 is slew-limited at nanoamp
       currents; neither landed.
     - ``whole`` and ``cycle`` print ib1, the gate bias, the drain level
       and the clamp node 100 ns after each phase change; ``stability``
   * - F32
     - Below its knee the cross-coupled clamp conducts from rail to rail,
       and its knee lies about 30 mV above stage 2's need.
     - blocking
     - Open. A clamp with its gates coupled from the far pin never
       conducts from rail to rail (0.5 uA from Y1 below its knee at ff_hot
       against 7.4 to 8.8), but its knee lies below stage 2's swing and it
       did not land (GURO design failures, 1.14).
     - ``phase2`` (clamp share); pending
   * - F33
     - The reference core with a PMOS diode in its loop does not run by
       0.50 V at ss_cold.
     - blocking
     - Open. A core whose loop closes through an NMOS gain node met
       ``reference_startup`` and ``core_spread`` at every corner, but its
       start-up did not release in 3 of 20 mismatch samples at ss_cold,
       and it did not land (GURO design failures, 3.19).
     - ``startup`` (``reference_startup``); ``control``
       (``core_spread``); pending
   * - F34
     - CI used about 219 CPU minutes before the layout and the model.
     - risk
     - The 3 us cold starts of ``aux`` left CI for ``make coldstart``;
       ``trim`` steps its search at 400 ns; every command bench records its
       CPU time (GURO design failures, 2.5). Open: the sum is still above
       150 CPU minutes (README).
     - ``.ci/run`` prints each bench's CPU minutes, their sum and the
       wall time
   * - F35
     - After the first Phase 2 the stage-1 and clamp bias nodes sit 0.13
       to 0.35 V from their Phase-1 levels, and ib1 never flows in Phase 2.
     - blocking
     - Open, with F30 and F31.
     - ``cycle`` and ``whole`` print the swing, ib1, the gate bias, the
       drain level, the clamp node and Y1 against the first Phase 1
   * - F36
     - A start-up bias keyed to the swing alone holds Phase 1 in a low
       state, since the biased NMOS detunes and loads the tank.
     - blocking
     - Open. In 1.13 the bias is forced to VSS throughout Phase 1; not
       landed.
     - ``phase1`` (pending: swing presets)
   * - F37
     - The Phase-2 swing cannot reach the clamp's knee at ff_hot, 2.40 GHz,
       code 15, and fast bias resistors make it worse.
     - risk
     - Open. Bias resistors behind couplers in 1.13 and 1.14 are 1 MOhm or
       more; neither landed.
     - ``tuning`` (pending: conductance by block)
   * - F38
     - Without a drain-referred bias the stage-1 drain level is set only by
       mismatch.
     - blocking
     - Open. The servo of 1.13 senses the drains through 2 x 6 MOhm and
       held at least 7 UT over five mismatch samples; not landed.
     - ``oscillation`` (stack headroom; pending)
   * - F39
     - CI cannot hold the benches that the plan lists.
     - blocking
     - Partly fixed with F34; the swing presets and mismatch extras are
       not built yet.
     - ``.ci/run`` CPU table
   * - F40
     - Y1 steps 0.3 to 0.45 V at every phase change, so a Y1-referred bias
       cannot stay put.
     - risk
     - guro_ctrl gives a refresh pulse of about 36 ns after each S1 edge
       (``bst``) to guro_rect. The bootstrapped biases that use it are in
       1.13 and 1.14, not landed.
     - ``switches`` (``vrect_loss_phase1_na`` with the pulse's leakage)
   * - F41
     - With the stage-1 gates at VSS both phases work at tt once the code
       is chosen at the operating swing, but the phases want codes one step
       apart.
     - blocking
     - Partly built: ``phase1`` runs the two codes nearest the AC estimate
       at the worst frequency and keeps the one with the larger charging.
       At tt it chooses code 7 (13.56 uA against 5.74 uA with code 8, the
       AC pick); ``phase2``, ``whole`` and ``cycle`` still run the AC
       code, since the cycle completes with code 8 and stalls with code 7
       (GURO design failures, 2.12).
     - ``phase1`` prints both candidates' charging, the AC code and the
       chosen code
   * - F42
     - The clamp's return is what keeps the draw within 6 uA, and at
       ff_hot the tank's own loss holds the swing below stage 2's need.
     - blocking
     - Open, with F32 and F37.
     - ``phase2`` at ff_hot (pending)

5. Fault reports on the built circuit
-------------------------------------

Faults reported against the built circuit, one row each; GURO design
failures keeps their runs and attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR19
     - At ff_hot, 2.40 GHz, Phase-1 charging turns negative once the tank
       settles into its low state.
     - blocking
     - Open after three attempts (GURO design failures, 1.15).
     - ``phase1`` (``phase1_settled``)
   * - FR20
     - At ss_cold a trimmed part returns to Phase 2 below VL, or has no
       VL; at ff_hot the phase drifts up and chatters at VL.
     - blocking
     - Open after five attempts (GURO design failures, 3.20).
     - ``trim`` (``phase1_below_vl``, ``returns_below_vl``)
   * - FR21
     - With the top level's loads, ff_hot mismatch parts read hysteresis
       below 50 mV.
     - blocking
     - Open; a longer rh helped only with 3.20's comparator.
     - ``trim`` (``hysteresis``)
