GURO design failures
====================

Each design failure met during the design is listed with its cause, its
fix and the run that showed it. Runs are ``signoff sim signoff/guro.toml
BENCH --corner CORNER`` on the schematic unless another command is named.
A row that is still missed keeps its numbered attempts here.

1. Rectifier, guro_rect
-----------------------

1.1 Pair current off by four from a short replica
   The first replica of the stage-1 NMOS used L = 0.5 um against the pair's
   0.15 um. The short devices carry halo implants, so the replica's ratio
   came out near 1:4.5 instead of 1:45 and the pair idled at 3.7 uA. The
   tank decayed (``oscillation``, tt). Fix: the replica is a series stack of
   devices of the pair's own length.

1.2 Pair gates on the tank common mode settled in hundreds of ns
   The NMOS gates first sat directly on RFP/RFN, with the tank's common
   mode biased through 200 kOhm. The amplitude control then moved the
   pair's bias through the whole tank capacitance, about 60 ns a time
   constant, and the Phase-2 current was still falling after 1.5 us
   (``phase2``, tt). Fix: each NMOS gate is coupled from the far pin by
   its own MIM and biased through 200 kOhm from ``vgn``, and the bank
   holds the tank at VSS through 180 kOhm.

1.3 Phase-2 draw far above 6 uA (row ``phase2_draw``, still missed)
   Under the carrier the pair's gates swing by about 0.5 V a side around
   their bias, so its average current grows far past its idle current, and
   stage 2 passes all the charge that the carrier allows from C1 to VRECT.

   - Attempt 1: source followers hold the tank peak and a bias-level
     replica; a 4 um device between them drains ``vgn``. Its drive reached
     only 0.29 V at 0.9 V differential swing, so nothing was drained and
     the pair ran at 70 uA without carrier (``oscillation``, tt).
   - Attempt 2: a capacitively coupled doubler with diode-connected LVT
     devices. At nanoamps the diodes charge their 34 fF in microseconds,
     so the doubler output stayed at 0 V (``oscillation``, tt).
   - Attempt 3: detectors whose gates are coupled from the pins and rest at
     VSS, 20 um wide, draining ``vgn`` directly. About 60 nA of average
     detector current against a 200 nA replica current moved ``vgn`` by
     40 mV (hand run of ``phase2`` at 2.45 GHz).
   - Attempt 4: the detector current mirrored ten times onto ``vgn``.
     ``phase2`` at tt printed a draw of 50.9, 54.4 and 59.3 uA at 2.40 GHz,
     2.48 GHz and the worst frequency, with 9.6, 5.5 and -3.9 uA into C2.

1.4 Oscillation lost at ss_cold and ff_hot (rows ``oscillation`` and
   ``oscillation_mismatch``, still missed)
   The pair's bias is ``ib1`` multiplied onto the replica, and ``ib1``
   follows the reference core, which is not defined over the corners
   (section 3.4). The pair idles at 3.7 uA at ss_cold and 180 uA at ff_hot,
   and neither grows to 0.3 V (CI run). At tt, 3 of 5 mismatch samples
   idle too low to grow within 200 ns. At 18 nA of ``ib1`` a mirror gain of
   10 left the tank decaying and a gain of 20 reached only 0.14 V at
   200 ns (``oscillation``, tt); a gain of 32 reaches 0.52 V.

1.5 Phase-2 tail and amplitude regulation (design review F12, F14, F25)
   The stage-1 NMOS now sit on a tail of 120 um, a 1600:1 mirror of the
   tail master, which is fed by a copy of ``ib1``. A first tail master of
   one device and an ``ib1`` input of the same kind would have made the tail
   about 400 um wide, so the master is a series stack of eight 0.42/0.5
   devices and the ``ib1`` current is turned round onto VMAX once. The
   tail's gate stays biased under the carrier, so any current that stage 1
   returns from VSS passes it backwards with a few mV of drop (tail node
   minimum -1.5 mV, hand runs of ``phase2`` at tt).

   - Attempt 1: the Phase-1 flag that closes the tail bypass was pulled up
     by 20 um of long PMOS against a third of ``ib1``. It stayed high in
     Phase 2, the bypass shorted the tail, and the tank decayed from 10 mV
     (hand run of ``oscillation`` at tt, code 15, 50 nA). A 1:1 copy of
     ``ib1`` against 0.42/30 um of PMOS gated by Y1 still lost at ff_hot,
     where the pull-up carries 43 nA against 35 nA of ``ib1`` and the flag sat
     at 0.74 V (operating point, ff_hot). Fix: 0.42/80 um of pull-up, 16 nA
     at ff_hot, which leaves the flag below 17 mV at every corner with 35 nA.
   - Attempt 2: a detector 1 um wide on ``vgn`` left ``vgn`` at 45 to 49 mV
     under the carrier and the pair drew 2.1 to 3.0 uA (hand runs of
     ``phase2``, tt, 2.40 and 2.44 GHz).
   - Attempt 3: detectors that also cut the tail master. The pair's share
     fell to 0.1 uA, but the swing fell to 0.88 V and stage 2 gave only
     3.3 uA (2.5 uA into VRECT), because the pair's small class-C current
     is part of what holds the tank up.
   - Attempt 4: detectors 10 um wide. The pair's share fell from 0.21 to
     0.17 uA, but the detectors load the tank, the swing fell from 0.92 to
     0.87 V and stage 2 gave 2.8 to 3.0 uA (hand runs, tt, 2.40 GHz).
     Kept: detectors 6 um wide on ``vgn`` only.

1.6 Tank collapse with the PMOS gates on their drains
   With each stage-1 PMOS gate biased from its own drain through 520 kOhm,
   the tank rose to 0.91 V within 200 ns under the carrier and then fell to
   0.45 V within another 200 ns, where stage 2 ran backwards (-2.0 uA) and
   VRECT lost 2.0 uA (hand runs of ``phase2``, tt, 2.44 GHz, twice). Fix: the
   gate sits at half the drain voltage through 1.8 MOhm over 1.8 MOhm, which
   holds the high state (0.92 V) and adds about 15% to the pair's gain. The
   divider costs about 0.2 uA from Y1. A divider of 2.7 or 3.6 MOhm a leg
   had not settled after 0.6 us (swing still rising by 6 to 10 mV every
   25 ns), so ``phase2`` could not have judged it within its run time.

1.7 No return into C1 under the carrier (rows ``phase2_draw`` and
   ``phase2_output``; design review F13, F25, F28)
   At a tap ratio of 2.2 the stage-1 nodes span about 0.14 V to Y1 + 38 mV
   at 0.92 V peak differential (hand runs of ``phase2``, tt). They never fall
   below VSS, so the NMOS never conduct backwards and stage 1 returns no
   current: it holds the swing by loss in its PMOS, and the hold is soft. A
   rectifying clamp needs the nodes to span VSS to Y1, which at this tap
   lies near 2.2 x (0.52 + 2 x 0.02), about 1.2 V. A lower tap moves that
   level down but costs the pair's gain: the small-signal conductance of
   the circuit at the Phase-2 operating point fell from -179 uS at a tap of
   2.21 to -118 uS at 1.86 (AC, tt, code 0, 57 uA of tail). Stage 2's
   throughput therefore follows the carrier's power and is set by its own
   size, with about 0.5 uA drawn from Y1 by the pair and the gate bias and
   0.3 uA from VRECT by the bias mirrors and the switch block.

   - Attempt 1: stage 2 of 2/0.15 and 4/0.35 um (the first cut's), tail
     regulation on ``vgn``: draw 9.7 uA, 8.0 uA into VRECT (hand run, tt,
     2.44 GHz, code 7).
   - Attempt 2: stage 2 of 1.6/3.2 um: draw 5.78 uA, 4.32 uA into VRECT.
   - Attempt 3: stage 2 of 1.4/2.8 um with the ``vgn`` feed halved: draw
     6.07 and 6.27 uA, 4.64 and 4.84 uA into VRECT at 2.44 and 2.40 GHz.
   - Attempt 4: with the narrow detectors of 1.9, stage 2 of 0.8/1.6,
     1.3/2.6 and 2/4 um gave 4.2, 6.9 and 9.0 uA of throughput, draws of
     4.7, 7.3 and 9.5 uA and 3.3, 6.0 and 8.1 uA into VRECT (hand runs, tt,
     2.40 GHz, ``ib1`` of 50 nA from the bench). With 0.5 uA drawn beside
     stage 2 and 0.9 uA lost on the VRECT side (load included), the two
     rows leave stage 2 a window from about 5.4 to 5.5 uA. Kept: 1/2 um.

1.8 Pair current for the oscillation row at a tap of 2.2
   The AC admittance of the circuit at the Phase-2 operating point (tt,
   code 15, 50 nA of ``ib1``) fell from -57 uS at 22 uA of tail to -115 uS
   at 49 uA, against about -200 uS of small-signal conductance that the
   large-signal budget asks for. Above that, headroom at VC1 of 0.52 V
   limits: with 30 um of PMOS a side and three times the ``ib1``, s1p fell
   to 0.085 V and the conductance fell back to -71 uS. Wider devices (40 um
   of NMOS and 60 um of PMOS a side), 0.3 pF of gate coupling in place of
   0.16 pF (the NMOS gates then keep 71% of the pin swing, not 55%) and the
   PMOS gate divider raised it to -179 uS at code 0 and -159 uS at code 15.
   With the final sizes the pair idles at 57 uA and ``oscillation`` reads
   0.69 V at 2.40 GHz (code 10) and 0.71 V at 2.48 GHz (code 5) at tt,
   through a copy of the bench that feeds 50 nA of ``ib1`` from a source.
   Through the present reference the pair idles at only 16 uA and the tank
   decays to 5e-6 V (``oscillation``, tt), so the row waits for the
   reference's 50 nA. The added capacitance moved code 0 from 2.595 to
   2.44 GHz, and the centring MIM shrank from 7.1 to 5.9 um a plate to
   bring it back (AC, tt).

1.9 Squegging of the amplitude loop without carrier
   With detectors 4 um wide, ``oscillation`` at tt (``ib1`` of 50 nA from the
   bench, 2.48 GHz, code 5) read 0.73 V at 100 ns, 0.70 V at 150 ns and
   0.26 V at 200 ns: the detectors pull ``vgn`` down at microamps once the
   swing passes the knee, but ``vgn`` recovers only at the 50 nA of its
   feed into about 1 pF of gate nodes, so the pair stays cut long after the
   swing has fallen. A 130 kOhm gate resistor in place of 260 kOhm, with
   detectors 2 um wide, still fell to 0.35 V at 200 ns. Fix: detectors
   0.84 um wide, which hold 0.74 V from 80 ns and 0.71 V at 200 ns (hand
   runs, same conditions). The loop's settling over microseconds is left
   to the stability bench.

1.10 No oscillation at ss_cold and ff_hot (rows ``oscillation`` and
   ``oscillation_ib1_low``, missed)
   At ss_cold the pair idles at 20.7 uA with 50 nA of ``ib1`` and at
   20.2 uA with 35 nA, against 57 uA at tt, and the tank decays from the
   kick to below 1e-10 V at 200 ns at both band-edge codes (``oscillation``
   through a copy of the bench with ``ib1`` fed from the bench). The current
   no longer follows ``ib1``: at 0 C the slow PMOS need about 0.5 V of
   source-gate drive for 10 uA a side, which VC1 of 0.52 V does not leave
   above the NMOS and the tail (an estimate from the kit's device curves,
   not a run of the pair). Not fixed. At ff_hot the pair idles at 54 uA and
   the tank also decays, to 2e-9 V at 200 ns at codes 15 and 11, where the
   bank's loss is largest.

1.11 Phase-2 draw and output across the band (rows ``phase2_draw``,
   ``phase2_output`` and ``pair_share``, missed)
   With the final sizes and 50 nA of ``ib1`` from the bench, ``phase2`` at tt
   gives the following figures (a copy of the bench that feeds ``ib1`` from
   a source, run through ``signoff sim``).

   ========== ==== ======= ======== ======= ======= ========
   frequency  code swing   stage 2  pair    draw    output
   ========== ==== ======= ======== ======= ======= ========
   2.400 GHz  10   0.873 V 1.88 uA  3.22 uA 5.46 uA 0.98 uA
   2.440 GHz  7    0.952 V 6.23 uA  0.30 uA 6.84 uA 5.32 uA
   2.480 GHz  5    0.958 V 6.59 uA  0.33 uA 7.25 uA 5.68 uA
   2.4392 GHz 8    0.797 V -0.42 uA 13.3 uA 13.8 uA -1.33 uA
   ========== ==== ======= ======== ======= ======= ========

   The swing follows the carrier's detuning from the best code's resonance
   (the worst frequency lies midway between two codes), and stage 2's
   throughput follows the swing, as in 1.7. Below about 0.9 V the narrow
   detectors of 1.9 no longer cut the pair, which then draws up to 13 uA. Detectors 2 um wide
   cut it to 0.37 uA at the worst frequency (draw 1.1 uA, but 0.84 V of
   swing and -0.17 uA into VRECT), and squeg without carrier (0.35 V at
   200 ns and falling, hand runs). Not fixed: meeting both rows across the
   band needs the stiff clamp of 1.7, so that the swing no longer follows
   the carrier.

1.12 A separate clamp into Y1 for Phase 2 (rows ``phase2_draw``,
   ``phase2_output`` and ``pair_share``; design review F25, F28)
   Fix: a tail-less complementary cross-coupled clamp rectifier from VSS
   into Y1 on its own tap (NMOS 10 um and PMOS 15 um a node at L = 0.35,
   8 um series MIM, no shunt MIM), stage 2 of 1.4/2.8 um behind 0.4 pF of
   coupling, and the centring MIM of ``guro_tune`` from 5.9 to 5.5 um. The
   clamp holds the tank at 0.92 to 0.93 V at every band frequency and
   returns about 3 uA net into C1 (inferred from the control share of
   -2.6 to -3.0 uA, against about 0.35 uA of control before); stage 2
   then passes 6.8 to 7.3 uA, and ``phase2`` at tt meets all three rows:

   ========== ==== ======= ======== ======= ======= ========
   frequency  code swing   stage 2  pair    draw    output
   ========== ==== ======= ======== ======= ======= ========
   2.400 GHz  9    0.927 V 7.14 uA  0.41 uA 4.69 uA 6.22 uA
   2.440 GHz  7    0.929 V 7.27 uA  0.48 uA 4.79 uA 6.34 uA
   2.480 GHz  5    0.928 V 7.15 uA  0.59 uA 4.87 uA 6.23 uA
   2.4295 GHz 7    0.922 V 6.81 uA  0.25 uA 4.49 uA 5.92 uA
   ========== ==== ======= ======== ======= ======= ========

   ``oscillation`` reads 0.699 V and ``tuning_gap`` 10.21, 11.97 and
   7.69 MHz at tt, ss_cold and ff_hot, with 41.2 to 41.3% of the tank not
   following the MIM. Runs are ``signoff sim`` at tt unless marked as
   hand runs (the bench's decks rerun with ``ngspice``; the early ones
   through the CI decks, whose codes assume the old tank).

   - Attempt 1: clamp with a 9.5 um tap and stage 2 of 1/2 um, plus a
     small inverter (0.42/1 um) from ``vgn`` that lifts the bottom of the
     stage-1 PMOS gate dividers from VSS to Y1 under the carrier, to cut
     stage 1's loss (hand runs). At 2.44 GHz: 0.918 V, stage 2 4.40 uA,
     pair 1.13 uA, clamp return 10.0 uA, draw -3.49 uA, output 3.50 uA.
     At the worst frequency the swing reached 0.94 V at 160 ns, then fell
     to 0.36 V by 400 ns while the stage-1 nodes rose towards Y1.
   - Attempt 2: the inverter alone, without the clamp: the tank fell to
     0.38 V at the worst frequency (stage 2 -0.73 uA, output -1.69 uA).
     With a stronger inverter (PMOS 2/0.35 um) beside the clamp it fell to
     0.39 and 0.40 V even at 2.44 GHz (near its code's resonance). Turning
     the stage-1 PMOS off under the carrier drops the tank into a low state;
     a likely cause is the change of the large PMOS's gate capacitance,
     seen through its 0.3 pF coupling, which moves the tank's resonance
     away from the code that the bench chose from its AC run (not shown by
     a run). Not used: stage 1 stays as it was.
   - Attempt 3: clamp alone, 9.5 um tap, stage 2 of 1/2 um (hand runs):
     0.91 to 0.92 V, stage 2 4.1 to 4.8 uA, draw -4.0 to -4.6 uA, output
     3.2 to 3.9 uA. The clamp holds the swing and the draw, but the swing
     is too low for stage 2.
   - Attempt 4: stage 2 of 1.6/3.2 um (0.3 pF coupling, 9.5 um tap,
     centring 5.3 um): 0.86 to 0.89 V at 2.40, 2.44 and 2.48 GHz, stage 2
     2.4 to 4.4 uA, output 1.6 to 3.5 uA; at the worst frequency (2431.31
     MHz, code 7) the tank fell to 0.48 V and stage 2 ran backwards
     (-1.87 uA, output -2.40 uA). The swing rose to 0.95 V by 100 ns and
     then sank as the stage-1 nodes drifted up, as in attempt 1.
   - Attempt 5: stage 2 of 1.4/2.8 um, centring 5.5 um: 0.88 to 0.91 V,
     output 2.25 to 4.45 uA, pair share up to 1.25 uA at 2.48 GHz, where
     the low swing releases the amplitude loop. The worst frequency (8 MHz
     below its code) now held the highest swing: with the clamp, the tank
     under the carrier appears to resonate below its AC resonance.
   - Attempt 6: stage 2's coupling from 0.3 to 0.4 pF: 0.45 uA more at
     0.89 V (hand run, 2.40 GHz). With a 9 um tap: 0.90 to 0.91 V, output
     3.99 to 5.26 uA, pair share 0.98 uA at 2.48 GHz, draw at most 0.94 uA.
   - Attempt 7: a smaller clamp (NMOS 5 um, PMOS 10 um a node, 7.2 um tap):
     at 2.48 GHz output 3.79 uA and pair share 1.29 uA; the clamp's size
     was kept.
   - Attempt 8: taps of 8.5 and 8 um: all three rows met. At 8.5 um draw
     at most 2.73 uA, output at least 5.20 uA, pair share 0.74 uA; at
     8 um draw at most 4.87 uA, output at least 5.92 uA, pair share
     0.59 uA. Kept: 8 um, for the pair share's margin.

   The swing is now held near 0.92 V, below the 0.95 to 1.1 V of the
   budget, and stage 1's PMOS still take most of the carrier's surplus
   (its nodes reach Y1 + 40 mV); the clamp's knee, not its stiffness, sets
   the swing. The draw leaves 1.1 uA of margin at tt.

   Still missed at the other corners (one ``phase2`` run each):

   - ss_cold: 2.48 GHz meets all three rows (draw 1.62 uA, output
     6.15 uA, pair 0.76 uA, 0.946 V). At 2.44 GHz (code 2) the tank holds
     0.950 V but the pair draws 13.3 uA (draw 12.6 uA, output 5.13 uA); at
     the worst frequency (2444.56 MHz, code 2) 0.635 V, pair 29.6 uA, draw
     29.6 uA, output -1.04 uA, as before the clamp (1.10); at 2.40 GHz
     (code 3) the tank fell to 0.403 V, output -1.07 uA. The amplitude
     loop does not cut the pair at 0 C (1.10), which the clamp does not
     touch.
   - ff_hot: draw 8.5 to 10.7 uA, output -1.75 to 1.22 uA, pair at most
     0.61 uA, swing 0.84 to 0.89 V. The clamp's NMOS pass 8.3 uA forward
     and nothing back (hand run of the 2.48 GHz deck, code 9): its nodes
     span 0.05 to 0.55 V, below its knee, where the cross-coupled pair
     works as an oscillator core and draws from Y1. The LVT PMOS is the
     cause: at 0.26 V of source-gate drive, 5 um at L = 0.35 passes
     0.47 uA at tt and 5.8 uA at ff_hot (NMOS 4 and 33 nA); the standard
     pfet_01v8 at L = 0.15 passes 2 and 58 nA, but only 0.19 and 2.0 uA at
     0.6 V (a DC sweep of one device). Next: the clamp's PMOS with a
     higher threshold, and a tap that moves its knee with it.

   The CI run of this revision confirms the tt figures with the worst
   frequency at 2427.13 MHz and code 7 (2.10): draw 4.92 uA, output
   4.81 uA, pair share 0.60 uA. It also shows a loss: ``oscillation`` with
   five mismatch samples at tt (project row ``oscillation_mismatch``)
   reads 8.3e-6, 3.5e-4 and 8.1e-4 V in three samples and 0.70 and
   0.72 V in two, where every sample passed before the clamp. The
   operating points of samples 1 (failing) and 4 (passing) show the
   clamp's nodes balanced within 3 mV, so the clamp does not latch; the
   stage-1 nodes sit at 0.28 V in sample 1 against 0.11 V in sample 4, and
   the pair idles at 34, 61 and 35 uA in the failing samples against 51 and
   88 uA in the passing ones (operating points of the CI decks rerun by
   hand, tt). A likely cause, not shown by a run, is that the clamp and the
   larger stage 2 load the tank more, which leaves the pair less margin for
   its mismatch. Not fixed.

1.13 Stage 1 without a tail (design review F29, F31, F38, F40; rows
   ``oscillation``, ``oscillation_mismatch``, ``pair_share``; not landed)
   A stage 1 whose idle current is N times ib1 was built on a branch and
   run through ``signoff sim`` (schematic). It did not land, because under
   the carrier it draws far more than the landed one.

   - Circuit: NMOS pair of 2 x 10/0.5 a side with its sources on VSS and
     its gates on vgn through 1 MOhm; vgn from a replica of one side (24 x
     1/0.5 in series) fed with 0.8 ib1 from VMAX in Phase 2 and forced to
     VSS by p1 in Phase 1; PMOS pair of 6 x 10/0.35 a side whose n-well is
     driven by a servo (an NMOS pair against the ib1 input, about ib1/2)
     from the drains' common mode, sensed through 2 x 6 MOhm; PMOS gate
     bias from eight 0.42/0.35 diodes below Y1, bootstrapped to Y1 by
     0.55 pF and refreshed through the 1 MOhm gate resistors' bypass while
     ``bst`` is high; amplitude loop of two 2/0.5 detectors on 6 um MIM
     against a replica detector twenty times wider, sharing a 1.6 ib1 tail,
     its output bounded at plus or minus 0.8 ib1; stage-1 tap ratio about
     1.6 (2.3 before).
   - Met with the landed reference's ib1 (46 nA at tt): ``oscillation``
     0.680, 0.322 and 0.730 V at tt, ss_cold and ff_hot; all five mismatch
     samples at tt (least 0.552 V); idle ratio to N ib1 (N = 1040, set
     from the tt and ss_cold runs; the device ratio is 768, and at 0.2 to
     0.3 V of drain the pair runs about 1.35 times denser than its replica)
     0.984, 1.03 and 0.872, and 0.873 to 1.042 over mismatch; least stack
     drain-source voltage 7.55, 5.96 and 8.36 UT. ``stability`` at tt:
     amplitude loop without carrier settled with 2.1% overshoot, servo
     settled in 7.3 us. About 65 to 70 s of CPU a 200 ns run at tt.
   - Missed: ``phase2`` at tt, where the pair draws 74.8 uA under the
     carrier (draw 72.6 uA, output -3.5 uA, swing 0.80 V). The loop's net
     0.8 ib1 moves vgn and its 1 pF of gates behind 1 MOhm at about 34
     mV/us, so the pair needs some 16 us to be cut, far longer than the
     settling the plan asks. Also missed: ``oscillation_ib1_low`` (0.045
     V at 18 nA, the pair at 21 uA), the well's forward bias at ss_cold
     (0.39 V against 0.35), and a settled common mode before the servo's
     step.
   - S1 bounds the pair's current at ss_cold: at 30 uA Y1 falls to 0.43 V
     and the stack collapses to 1.5 UT with the well at its limit, which
     is why N stays near 1040 and the tap was lowered.
   - A 5.4 pF bootstrap gave a 5 us recovery after any step of Y1.
   - Y1 and the stage-1 drains have no DC path in Phase 1; one operating
     point converged at Y1 = 1.52 V and put every code below the band.
   - With vgn at VSS in Phase 1, the Phase-1 AC resonance of code 15 rose
     from 2.303 to 2.404 GHz at tt and from 2.400 to 2.542 GHz at ff_hot
     (about 55 MHz from vgn, the rest from the smaller pair and tap), so
     the bank no longer reaches 2.405 GHz at ff_hot.

   Next: vgn starts each Phase 2 at VSS and rises only without the
   carrier, or the loop's current grows by a decade with the gate
   capacitance held down; Y1 gets a DC level in Phase 1; the bank is
   re-centred for the gates at VSS.

1.14 Clamp with its gates coupled from the far pin (design review F32;
   rows ``phase2_draw`` and ``phase2_output``; not landed)
   A clamp of NMOS 4 x 4.25/0.15 and PMOS 4 x 10/0.35 a node, gates coupled
   from the far pin through 7 and 14 um MIM and biased through 1.1 MOhm
   from nanoamp replicas, the PMOS gates tied to Y1 while ``bst`` is high
   and their replica bootstrapped to Y1 by a 20 um MIM, on a tap of 14.6
   um series MIM over a 9.25 um shunt MIM (centring MIM of guro_tune from
   5.5 to 3.3 um), was run on a branch. Its devices never conduct
   together, and below its knee it draws 0.51 uA from Y1 at tt and 0.47 uA
   at ff_hot (the landed clamp draws 7.4 to 8.8 uA at ff_hot), from hand
   decks of the clamp alone with an ideal drive. Its knee lies near 0.83 V
   at tt and 0.87 V at ff_hot, below stage 2's 5.2 uA swing of 0.895 V, so
   the plan's 60 mV margin and 0.1 uA are both missed. In ``phase2`` at
   tt (worst frequency 2422.80 MHz) it met the draw (4.22 uA) but the
   tank fell to 0.664 V with code 7 (output -2.70 uA); code 8 held 0.910
   V with an output of 4.95 uA (hand rerun). A larger shunt MIM or a
   smaller NMOS coupler moved the knee to 0.90 to 0.92 V, but then the
   return no longer kept up with stage 2's rise of about 80 uA/V. It did
   not land, since ``phase2_output`` at tt is missed with the code that
   Phase 1 chooses. A clamp that turns on hard just above its knee also
   conducts just below it, so the gate drive must reach threshold only
   near the knee.

1.15 Phase-1 charging falls once the tank settles (rows ``phase1_charge``
   at ff_hot and ``phase1_settled``; still missed, not landed)
   Hand runs of ``phase1`` decks at ff_hot, 2.40 GHz, code 15, 2 us
   (schematic): 12.2 uA over 0.5 to 0.8 us, -0.58 uA from 1.4 us. The
   stage-1 NMOS gate bias vgn fell from 0.384 to 0.05 V and the swing from
   0.81 to 0.39 V: the amplitude detectors, whose gates are coupled from
   the pins, conduct under the carrier in Phase 1 too and pull vgn to VSS
   within about 1.2 us, and the pair's falling gate capacitance moves the
   resonance above the carrier (the low state of 2.11). ``phase1`` at 0.6
   us read the first state; it now runs 1.2 us and prints the change over
   its last 200 ns (``phase1_settled``).

   Attempt 1: a switch in the detectors' common source, open in Phase 1.
   ff_hot, 2.40 GHz: 5.75 uA with code 15 and 11.2 uA with code 14, flat
   from 0.3 us, vgn 0.42 V (hand runs, 2 us). But vgn's Phase-1 rest level
   rose, so the plan moved (``signoff sim`` of the attempt's tree): at tt the worst frequency went from 2430.5 to
   2417.2 MHz, ``phase2_draw`` at ss_cold rose to 13.04 uA (met at 1.69
   before) and the whole cycle at tt held Phase 2 through its window
   (``cycle_gain`` -3.88 mV).

   Attempt 2: the same switch, with a replica of the two detectors, gates
   on the ib1 input, switched onto vgn in Phase 1 on its source side
   (``signoff sim`` of each bench on the attempt's tree, schematic).
   ``phase1`` met at every corner (least 7.08 uA at tt, 8.76 at ss_cold,
   5.79 at ff_hot), ``phase2_draw`` held at tt (5.32 uA) and ss_cold (1.90
   uA) and ``cycle_gain`` at tt (+5.48 mV), but ``oscillation`` at tt fell
   to 1.2e-4 V: ngspice's direct Newton step found an operating point with
   stage 2 and the clamp latched, where gmin stepping finds the balanced
   one. The bench's operating point is itself a hazard.

   Attempt 3: the replica's switch on its drain side. ``oscillation`` at
   tt 0.702 V again; ``phase1`` tt 8.24 and 7.09 uA, ss_cold 12.95 and
   8.82 uA, ff_hot 5.78 and 10.37 uA at 2.40 and 2.48 GHz, changes within
   0.1 uA except 0.137 uA at ss_cold, 2.40 GHz, where vgn and the tail
   bias still drift over 2 us (leakage-level nodes at 0 C). But
   ``phase2_draw`` at ss_cold rose to 14.38 uA (2440 MHz, code 2, the
   tank in its high state) and ``phase1`` did not finish its worst
   frequency runs within 60 minutes at any corner (signoff run on 8 cores
   of the attempt's tree). Not landed: the detectors must be cut off in
   Phase 1 without moving the Phase-2 plan, which is the one-tank-state
   work of design review F30.

2. Whole circuit
----------------

2.1 Phase 2 from the operating point
   With C1 preset by ``.ic``, the operating point left the level shifter's
   latch at its Phase-2 state, so S1 was closed at 0 s (``whole``, tt).
   Fix: the decision and the latch are preset to Phase 1 with the C1
   preset.

2.2 VH read 4 mV high from a fast search ramp
   The divider lags by about 0.65 us, so a 6.25 mV/us search ramp read VH
   about 4 mV high and the preset 2 mV below it was already above the true
   threshold (``whole``, tt, entry at 0.02 us). Fix: the search ramp is
   1.33 mV/us.

2.3 Immediate decision under the carrier (row ``phase2_entry``, open)
   With VC1 preset 2 mV below the VH that the no-carrier ramp finds, S1
   closes 28 ns after the start at tt (``whole``), less than the switch
   block's own 54 ns delay. The decision therefore comes at once, and the
   threshold under the carrier lies more than 2 mV below the ramp's VH.
   At ff_hot S1 does not close within 2 us. Not fixed; it follows the
   reference and comparator (section 3).

2.4 Immediate decision with the rebuilt control (rows ``phase2_entry`` and
   ``vh_carrier_shift``, open)
   With the rebuilt reference and comparator the slow no-carrier ramp
   (1.33 mV/us) finds VH at 0.610 V at tt, and from the preset 2 mV below it
   the decision comes 3.8 ns after the start, before the carrier has risen
   (``whole``, tt, integration run of the three branches). The comparator
   decides about 2.1 us after its threshold is passed (3.14), so the ramp
   reads VH about 2.8 mV above the static threshold and the preset already
   lies above it. ``whole`` now prints VC1 at the decision less the
   no-carrier VH as ``vh_carrier_shift_mv``: from a ramp of the entry run's
   own slope where VC1 rises for 0.2 us before the decision, and otherwise
   as the bound of VC1 at the decision less the slow-ramp VH (-2 mV here).
   Not fixed; it needs a faster comparator.

2.5 Run time of the whole-circuit benches
   The 2 us entry run of ``whole`` took 8.5 minutes of one core on the
   first cut and 19 minutes with the rebuilt blocks, about 200000 steps of
   10 ps at 5.7 ms each (``whole``, tt, on a machine shared with three other
   runs). The CI run of the previous revision took 83 minutes on 8 cores:
   ``phase1`` at tt passed its 30-minute time-out with three 1.2 us runs,
   and ``aux`` took 38 minutes a corner at a relative tolerance of 1e-5.
   Fix: ``whole`` stops its entry run at 1.6 us; ``phase1`` runs 0.6 us and
   averages the last 150 cycles (13.05 against 13.27 uA at 2.40 GHz, tt,
   hand runs of both lengths); ``aux`` runs its cold start at 1e-4, where the
   figure is an upper bound (4.3). ``signoff run`` of this revision then
   took 32 minutes on 8 cores, and the CI run, where ``whole`` also runs in
   full at ss_cold and ff_hot (2.6), took 37 minutes and about 265 minutes
   of CPU. Not fixed for a 2-core machine: that is about 130 minutes, over
   CI's 120-minute bound.

   - Attempt 1: the CI run of that revision in a fresh clone, pinned to two
     cores (``taskset -c 6,7 bash .ci/run``, with other runs on the other
     six cores), took 7687 s, 128 minutes. An RF run alone on an idle
     machine took 130 s against 193 s in the 8-core CI run, so the CPU
     minutes above are inflated by about half by the shared machine, but
     two cores still do not fit.
   - Attempt 2: ``trim``'s search steps at 200 ns in place of 50 ns and its
     slow ramps at 250 ns in place of 100 ns, and the default code's ramp
     ends at its top (660 us): a mismatch sample's search thresholds moved
     by under 0.1 mV, VH and VL by under 0.02 mV, and the sample took 20 s
     in place of 45 s (hand runs of one tt sample's decks; ``trim`` at tt
     gives the same VH, VL and hysteresis to 0.1 mV). ``whole`` stops its
     entry run 0.2 us after S1 closes, where the 1.6 us run went on to
     its end. The CI time of this revision is in the README.
   - The Y1 drain's revision (618475a) lengthened ``cycle`` to 6 us: its CI
     run took 43 minutes on 8 cores and about 243 CPU-minutes, which at the
     ratio of attempt 1 is about 117 minutes on 2 cores (not measured).
   - Attempt 3 (design review F34, F39): every command bench runs through
     ``bench/timed``, which records its CPU seconds, and ``.ci/run`` prints
     each bench's CPU minutes and their sum. The 3 us cold starts of
     ``aux`` left CI for ``make coldstart``, ``aux_charging`` runs at tt
     in CI, ``trim`` steps its search at 400 ns and its lag ramp at 40 ns
     (22.1 to 13.0 CPU minutes), and the -20 dBm stretch row of ``phase1``
     runs the worst frequency only. ``phase1`` now runs two candidate
     codes at the worst frequency (F41), which costs about one run a
     corner. The CI run of 63cb673 took 37 minutes on 8 cores and 199.7 CPU
     minutes; that of e7b5195 37 minutes and 190.6 CPU minutes
     (``.ci/run``), still over the plan's 150 and the 30-minute aim, with
     ``cycle`` (24.9 minutes of one core) started about 12 minutes in.

2.6 Operating point read as singular (``whole`` at ss_cold and ff_hot)
   At ss_cold and ff_hot the no-carrier VH ramp's operating point met a
   singular matrix in ngspice's dynamic gmin stepping (nodes ``dp`` of the
   amplitude detector and ``vsense`` of the divider); ngspice then reached
   the operating point by true gmin stepping and ran the whole transient,
   but the bench's log check took any singular matrix as an error, so
   ``phase2_entry`` and ``vh_carrier_shift`` had no value there (CI run).
   Fix: the log check passes a singular matrix only where, in the same run
   of notes and warnings, a stepping starts after it and completes; one in
   the transient itself, or one after which no stepping completes, is still
   an error (tests ``spice_check_*``). ``whole`` then reads VH at 0.5986 V
   at ss_cold and 0.6181 V at ff_hot.

2.7 No charge into C1 after the first Phase 2 (row ``cycle_gain``, missed)
   ``cycle`` at tt, 5 us from 2 mV below VH at the worst frequency
   (2431.87 MHz, code 7): Phase 2 holds to 2.13 us while VC1 falls from
   0.608 to 0.487 V, about 2.1 us past the threshold that VL sets, because
   of the comparator's delay (3.14). VRECT rises from 1.2000 to 1.2038 V by
   1 us and falls back to 1.2024 V at the exit as VC1 sinks below what
   stage 2 needs. After the exit VC1 rises by 5 mV in 0.3 us and then stays
   near 0.492 V to 5 us, so no second entry comes (``signoff run``).
   From a Phase-1 preset at VC1 of 0.49 V with Y1 near VSS the same circuit
   charges C1 at 13 uA, its swing 0.85 to 0.89 V (hand run, tt, 0.8 us).
   With Y1 preset to VC1, as Phase 2 leaves it through S1, stage 2 sits
   between two rails at 0.49 V and clamps the tank: the swing falls to
   0.42 V and C1 gains nothing while Y1 discharges to about 0.23 V, and
   only after about 0.9 us does the swing recover to 0.88 V and C1 charge
   at about 60 mV/us (hand runs, tt, Y2 preset to 1.2 or 0.49 V, 0.8 and
   3 us). In the ``cycle`` run the stall lasts at least 2.9 us. A rerun of
   its deck from 1.9 to 3 us with more nodes saved (hand run) shows why:
   at 1.9 us, still in Phase 2 with VC1 at 0.488 V, ``ib1`` has stopped
   (its node at 0.06 V), so the Phase-1 flag is high and the tail is
   bypassed, and the swing has fallen to 0.39 V. After the exit S2 brings
   Y2 from 1.20 to 0.49 V within 0.3 us, while Y1 falls only from 0.488 to
   0.431 V in 0.8 us and the swing stays at 0.32 to 0.35 V.

   The worst frequency lies midway between two codes' resonances, so the
   run's outcome depends on which of the two the plan picks. With one more
   pair of small devices on Y1 (attempt 1) the plan moved to 2430.48 MHz
   and code 8; Phase 2 then drew VC1 down to 0.402 V by the exit at
   2.01 us, VRECT fell from 1.2000 to 1.1996 V, and C1 charged again from
   2.5 us at about 56 mV/us (0.539 V at 5 us), still with no second entry
   within the window (``signoff sim``, tt). The same deck with the previous
   guro_ctrl gave the same VC1 within 0.5 mV at 3 us (hand run), so the
   difference comes from the code, not from attempt 1's devices.

   - Attempt 1: two NMOS of 1/0.15 um in series from Y1 to VSS in
     guro_ctrl, gated by the S1 gate and by the slow copy of the S3 gate,
     to drain Y1 in a pulse of about 10 ns at each Phase-1 entry. With the
     code-7 deck of the CI run VC1 still stays at 0.4927 V from 2.5 to
     3.2 us (hand run, tt); whether the pulse fires was not checked. Not
     kept.

   - Attempt 2: the clamp rectifier of 1.12, the comparator of 3.14 and
     the bypass removed (2.9). ``cycle`` at tt (2427.13 MHz, code 7,
     ``signoff sim``): the decision comes at 0.44 us, Phase 2 holds from
     0.47 to 2.92 us while VC1 falls from 0.618 to 0.517 V and VRECT rises
     from 1.1994 to 1.2136 V, about 14 mV, so Phase 2 now charges C2.
     After the exit VC1 steps to 0.5239 V and then sinks slowly
     (0.5233 V at 5 us) while VRECT falls under its load, so C1 is not
     recharged and no second entry comes within 5 us. A rerun of the
     deck to 3.5 us with the rectifier's nodes saved (hand run, tt) shows
     the swing falling from 0.84 V to 0.30 to 0.35 V within 0.3 us of the
     exit, with Y1 at 0.36 V and Y2 at 0.53 V: stage 2, with only 0.17 V
     between its rails, clamps the tank, the clamp rectifier's nodes stay
     centred near 0.25 V where Phase 2 left them and do not rectify, and
     Y1 falls by only about 35 mV/us. In the first Phase 1, from the
     operating point, Y1 sat at 0.22 V, Y2 at 0.68 V and the swing at
     0.85 V. Even with a prompt restart, recharging C1 from 0.52 to 0.60 V
     at about 10 uA takes about 1.6 us, so the second entry would fall
     near 5.3 us, beyond the 5 us window.

   - Attempt 3: Y1 drained at the Phase-1 entry, and the stage-1 pair cut
     in Phase 1. From a Phase-1 preset with Y1 at VC1 (0.52 V) the tank
     held 0.39 to 0.43 V until Y1 had sunk to 0.25 V, 1.3 us later, and
     then recovered to 0.82 V (hand run, tt, code 7). Three parts were
     tried:

     a. Kept: ``guro_ctrl`` drains Y1 into VSS through two 2/0.15 um NMOS
        in series, gated by S1's gate and by a slow inverted copy of it,
        a pulse of about 18 ns after S1 opens. From a Phase-2 preset
        Y1 stands at 0.25 to 0.29 V 30 ns after S1's gate rises (hand
        runs, tt, codes 7 and 8). ``cycle`` with this alone (``signoff
        sim``, tt, 2427.13 MHz, code 7, window 6 us): Phase 2 from about
        0.47 to 2.92 us, VC1 from 0.618 to 0.517 V, VRECT from 1.1993 V
        to 1.2136 V; after the exit VC1 rises to 0.5210 V and then stays
        there (0.5204 V at 6 us), and VRECT falls to 1.2110 V. No second
        entry. The switch block's Phase-1 loss from VRECT at ff_hot rose
        from 15.5 to 16.5 nA (limit 20 nA).
     b. Not kept: ``ib1`` left on in Phase 1, a tail switch opened in
        Phase 1 by a flag read off Y1 in ``guro_rect``, and the pair's
        gate bias held at VSS in Phase 1. AC at the Phase-1 operating
        point moved code 7's resonance from 2441.9 to 2495.9 MHz, because
        the gate bias fell from 0.30 V to 0. Every plan moved by 2 to 3
        codes; ``phase2`` at tt then drew 39.7 to 46.9 uA, the pair 38.5
        to 47.1 uA at swings of 0.47 to 0.65 V, and ``phase1`` at tt gave
        0.50 and 3.31 uA at 2.40 and 2.48 GHz (``signoff sim``, tt).
     c. Not kept: as b, with the gate bias handed to a 10/1 um NMOS diode
        in Phase 1 (0.33 V, code 7 at 2443.3 MHz by AC). ``phase1`` at tt
        rose to 10.67 and 12.84 uA at 2.40 and 2.48 GHz and ``phase2`` met
        its rows at 2.40 and 2.44 GHz, but ``cycle`` (tt, 2426.36 MHz,
        code 7) still stalled: Phase 2 from under 0.5 us to 3.2 us, VC1
        from 0.610 to 0.514 V, VRECT from 1.1996 to 1.2110 V, then VC1 near
        0.518 V to the end (0.5167 V at 6 us).
     d. Not kept: as b, with ``ib1``'s diode in ``guro_ref`` kept biased
        and only its output switched off in Phase 1, and no clamp on the
        gate bias (code 7 at 2443.3 MHz by AC). The worst frequency moved
        to 2427.70 MHz, where the nearest code is 8, and at tt
        ``phase2_output`` fell to 2.93 uA and ``pair_share`` rose to
        1.35 uA at a swing of 0.885 V; ``phase1`` at ff_hot read
        -1.23 uA (``signoff run``, stopped after these benches).

   Not fixed after three attempts: Phase 1 restarts on the low branch of
   a tank whose resonance moves with its swing (2.11). The window is now
   6 us and the run stops 50 ns after the second entry.

2.8 Threshold under the carrier read on a rounded ramp (row
   ``vh_carrier_shift``)
   With the faster comparator (3.14) the entry is real at tt: the decision
   comes at 0.447 us with VC1 rising at 62.3 mV/us. The no-carrier VH of
   ``whole`` was then read on a linear ramp of the same slope, driven
   through 1 kOhm into C1, and gave a shift of +1.80 mV. A no-carrier run
   that replays the entry run's own VC1 waveform through 1 Ohm decided at
   0.448 us at 0.62514 V, against 0.447 us and 0.62513 V under the
   carrier (hand runs of the bench's deck, tt): the 1.8 mV came from the
   ramp's rounded start, and the carrier moves the threshold by under
   0.05 mV. Fix: ``whole`` replays the entry run's VC1, sampled every four
   carrier periods, and presets the decision to Phase 1 in that run too,
   since the new comparator's operating point between VL and VH can land
   in either state.

2.9 Phase 2 of the whole circuit without ``ib1`` (rows ``cycle_gain`` and
   ``phase2_draw`` in the whole circuit)
   In ``whole`` at tt, with the clamp of 1.12 and the comparator of 3.14,
   VC1 fell from 0.615 to 0.448 V within 0.65 us of the entry, about
   50 uA from C1, while ``phase2`` reads 4.9 uA at the same VC1. A rerun of
   the entry deck with the bias nodes saved (hand run, tt, 1.2 us) shows
   why: ``guro_ref`` switches its ``ib1`` diode off in Phase 1, and in
   Phase 2 two core branches (about 9 nA) must pull that diode's gate,
   about 1.3 pF of PMOS, 0.3 V down, which takes tens of us. Meanwhile
   ``ib1`` stays near 0.1 V, the Phase-1 flag of ``guro_rect`` stays high,
   its bypass shorts the tail, and the stage-1 pair runs unbounded from
   C1. The block benches did not show it, because they start from an
   operating point with ``ib1`` flowing. Fix: the bypass and the flag are
   removed. In Phase 1 the clamp rectifier now rectifies into Y1, and the
   pair idles until ``ib1`` arrives. Open: ``ib1`` still takes tens of us
   to start in each Phase 2, so without the carrier the pair cannot start
   the oscillation in a short Phase 2; ``ib1``'s mirror must stay biased
   in Phase 1 at a cost that the control's Phase-1 budget allows.
   Keeping the diode of ``guro_ref`` biased and switching only its output
   (2.7 attempt 3d) raised the pair's Phase-1 gate bias from 0.30 to
   0.34 V, and with it the tank's resonance, and cost two rows at tt;
   not kept.

2.10 Code chosen for a resonance that the transient does not have (rows
   ``phase2_draw``, ``phase2_output`` and ``pair_share`` at tt)
   With the clamp of 1.12, ``phase2`` at tt met its rows where the plan
   gave 2429.50 MHz and code 7 (0.922 V of swing), and missed them where a
   small change of the control moved the plan to 2430.88 MHz and code 8:
   0.824 V, stage 2 0.50 uA, pair 5.49 uA, draw 7.79 uA, output -0.41 uA
   (``signoff sim``, tt). The frequency lies between the AC resonances of
   code 8 (2421.5 MHz) and code 7 (2442.2 MHz). The transient's trapezoidal
   rule resonates the tank at atan(pi f h)/(pi h), 4.8 MHz below its AC
   resonance at 10 ps steps, so code 8 lay about 14 MHz from the run's
   resonance and code 7 about 7 MHz. Fix: the transient benches take
   their worst frequency and codes from the resonances warped to their own
   time step. ``phase2`` at tt then runs the worst frequency at 2427.13
   MHz with code 7 and meets its rows: 0.907 V, draw 4.29 uA, output
   4.81 uA. The tuning row still reads the AC resonances, and the
   convergence of the RF figures with the step stays open. The miss with
   code 8 stays listed: a shift of the tank's resonance of that size under
   the carrier, numerical or real, costs both rows.

2.11 Phase 1 restarts on the low branch of a bistable tank (row
   ``cycle_gain``, met at tt since 63cb673, with code 8)
   Decks from a Phase-2 preset (VC1 0.51 V, Y1 0.51 V, Y2 1.2 V) with the
   circuit of 2.7 attempt 3c, hand runs at tt, 2427.13 MHz: with code 7
   the swing falls from 0.88 to 0.34 V in the 200 ns after S2 closes and
   stays there, and C1 gains nothing; with code 8 it dips to 0.71 V and
   recovers to 0.87 V, and C1 charges at 55 to 65 mV/us. The tank's
   fundamental against the source's sine sits at -176 degrees where code
   7 charges from a Phase-1 preset (the committed circuit), at 175
   degrees with code 8, and at -105 degrees in the stalled state (-104
   degrees in the committed circuit's stall of attempt 3): the stalled tank is about 70
   degrees off, so its resonance has moved far from the carrier. An
   estimate from the same runs of each branch's differential capacitance
   on the tank, from the voltage across its coupling MIM, gives stalled
   against charging: stage-1 NMOS gates 29.1 and 36.8 fF, stage-1 tap
   69.1 and 72.6, clamp 18.0 and 20.8, stage 2 3.6 and 4.9, stage-1 PMOS
   gates 23.2 and 24.5 fF. About 16 fF, 3% of the tank, comes with the
   swing, so the resonance moves by about 1.5%, some 35 MHz, more than
   a step of the bank. With the carrier below a code's small-signal
   resonance (code 7), a larger swing pulls the resonance towards the
   carrier and two states hold; with the carrier above it (code 8) only
   one does. The worst frequency lies midway between two codes, so which
   code the plan takes flips with a shift of under 1 MHz (2.7 attempt
   3d), and Phase 2 prefers code 7 (2.10). The same shift makes the
   pair's gate bias in Phase 1, a leakage level near 0.30 V, part of the
   plan: at 0 V the AC resonance moves by 54 MHz.

   The committed circuit from the same preset (code 7, 2427.13 MHz) also
   stalls, at 0.33 V from 350 ns. With the NMOS gates' couplers cut from
   12 to 8 um, which raises every code's AC resonance by about 25 MHz,
   and the carrier at the same place between codes 8 and 9 (2432.2 MHz,
   code 8), the tank still fell to 0.41 V (hand runs, tt, 0.8 us), so
   the gates are not the only cause.

   The block benches show the same two states. The Y1 drain of 2.7
   attempt 3a adds nothing at the tank's pins and is idle in the block
   benches, yet with it the least ``phase1`` figure moved from 9.20 to
   6.12 uA at ss_cold and from 5.66 to 2.31 uA at ff_hot, and ``phase2``
   at the ss_cold worst frequency (2439.79 MHz, code 2) moved from the
   low state (about 0.4 V) to the high one (0.95 V, the pair at 12.4 uA,
   draw 11.79 uA); the tt figures did not move, but ``oscillation``
   with five mismatch samples at tt failed in four samples instead of
   three (CI runs before and after the drain).
   Which state a transient from the operating point reaches thus turns on
   details outside the circuit's function, and the RF figures at the
   worst frequencies are not yet trustworthy to that extent.

   Open: the tank needs less capacitance that moves with the swing, or a
   plan and a production trim that take the resonance at the swing; which
   parts of the rectifier must change is not yet known.

   The refresh pulse of 5.8 and S1's gate output (df8f071), which add
   nothing at the tank's pins, moved the tt worst frequency from 2427.13
   to 2425.75 MHz and its code from 7 to 8. The CI run of 63cb673 at tt
   then completes a whole cycle: first entry at 0.529 us, exit at 3.151
   us (VL 0.513 V), second entry at 4.462 us, and VRECT gains 7.58 mV
   (``cycle``, schematic). The same plan costs Phase 2 at that frequency:
   with code 8 the tank holds 0.896 V, stage 2 passes 4.58 uA, the output
   is 3.70 uA and the pair takes 1.16 uA, so ``phase2_output`` and
   ``pair_share`` miss at tt, where code 7 at 2427.13 MHz met them. This
   is the two-state tank of this note seen from the other side: the code
   that lets Phase 1 restart on the high branch is one step above the
   code that Phase 2 wants. The fix is the plan's (design review F30 and
   F41), not a choice of code.

2.12 Phase 1 and Phase 2 want different codes at the worst frequency
   (design review F41; rows ``phase2_output`` and ``pair_share`` at tt)
   ``phase1`` now runs the two codes whose warped AC resonances lie nearest
   the worst frequency and keeps the larger charging, as the production
   trim does. At tt (2425.75 MHz, ``signoff sim``, schematic) it gives
   13.56 uA with code 7 and 5.74 uA with code 8, the AC pick, so it
   chooses code 7. ``phase2`` at the same frequency gives with code 7 an
   output of 3.81 uA and a pair share of 0.599 uA (0.893 V of swing, stage
   2 passing 4.68 uA), and with code 8 an output of 3.70 uA and a pair
   share of 1.16 uA (CI run of 63cb673), so the output row misses with
   either code. The whole cycle completes with code 8 (2.11). ``cycle``
   with Phase 1's choice, code 7 (``signoff sim``, tt, the same circuit),
   leaves Phase 2 at 3.11 us and gives no second entry before its 6 us
   window ends, as the earlier cycle with code 7 at 2427.13 MHz did. So
   ``phase2``, ``whole`` and ``cycle`` keep the AC plan's code, and the
   rows that follow Phase 1's choice wait for one tank state (F30).

3. Reference and comparator, guro_ref and guro_comp
---------------------------------------------------

3.1 Early decision at low VC1
   Below about 0.34 V, ``phase`` followed VC1 because vref lagged vsense
   (hand ramp of guro_ref and guro_comp, tt). A five times stronger vref
   pull-up (L from 20 to 4 um) moved vref's take-over down to about 0.33 V.
   With the real guro_ctrl loading ``phase``, ``startup`` at tt still shows
   the first decision at a VC1 near 10 mV. The replacement (3.6 and 3.11)
   holds the decision at Phase 1 until the reference reports that it runs.

3.2 Start-up returns at high VC1 (row ``hysteresis``, still missed)
   The vref start-up pull-up has its gate on a node that moves with VC1.
   Near 0.72 V it overpowers its sink, vref jumps and the decision glitches,
   which corrupts VL in ``trim`` (hyst_mv from -174 to 150 mV over 20
   samples at tt). The hysteresis segment is also about twice too large
   (VL near 0.45 V in the search ramp). Fixed in the replacement by a
   start-up that is latched off (3.6) and a hysteresis segment sized from
   vref (3.9).

3.3 Comparator with almost no gain
   The first input pair was not saturated (tail at 0.31 V, loads at
   0.255 V). A narrower pair (2/4) and wider loads (4/1) fixed it, and VH
   then landed near 0.60 V (``trim``, tt).

3.4 Core current without a defining element (rows ``reference_startup``,
   ``vh_trimmed`` at ss_cold, ``hysteresis``, still missed)
   The core's mirrored branches share one gate voltage in weak inversion
   and no element sets their current, so it is set by second-order effects.
   It drifts with VC1 (``startup``, tt: settled within 5% only at 0.565 V),
   and at ss_cold it never starts, so ``trim`` cannot run there.

   - Attempt 1: a third branch with a diode and a long triode device sets
     the current. It starts only at 0.58 V (tt) and 0.68 V (ss_cold), and
     its current grows from 12 to 29 nA between 0.6 and 0.7 V (hand runs).
   - Attempt 2: long devices and a start-up that only pushes current into
     the diode node. The loop has no gain to build on the kick and the core
     never starts (hand run, tt).
   - Attempt 3: a start-up latched off by an inverter on a charged node.
     It starts at 0.35 V (tt) and 0.45 V (ss_cold) and no longer
     re-triggers, but the core settles near 1 nA (hand runs).
   - Attempt 4: an Oguey-type self-cascode core. Its current is defined
     but moves from 12.9 to 40.5 nA between 0.5 and 0.8 V at tt, and a
     second stable state near 0.3 nA holds the start-up kick up to 0.7 V
     (hand runs). None of the four attempts was kept; the core of 3.6
     replaced them.

3.5 Stage-1 bias current too low
   ``ib1`` reaches 17.9 nA in Phase 2 at 0.52 V (``control``, tt) against
   the 100 nA first planned. guro_rect's own mirror now multiplies ``ib1``
   by 32 onto its replica, which holds the stage-1 pair near 38 uA idle at
   tt (``oscillation``). The replacement gives 46.9 nA at tt (3.8).

3.6 Replacement core: current set by a native self-cascode
   The core was rebuilt around one defining element, a self-cascode of
   nfet_05v0_nvt devices in moderate inversion whose middle node is held at
   UT ln 8 by an LVT pair of one against eight units. The current then
   follows the natives' specific current only: 5.16, 5.22 and 5.17 nA at
   0, 27 and 70 C (hand run of the core, tt, VC1 0.60 V). The start-up is a
   latch that releases once one mirror unit has pulled ``run`` high, and it
   cannot return while the core runs. Attempts on the way (hand runs of the
   core alone, VC1 ramped or stepped):

   - Attempt 1: the tap device in the branch of the NMOS diode. The loop
     gain then grows with the tap voltage, so the core stayed off at tt and
     ss_cold (0.02 nA a branch) and ran away at ff_hot (7.7 uA at 0.89 V).
     Fix: the tap device feeds the PMOS diode.
   - Attempt 2: PMOS mirror at L = 2 um. The spread reached +26% between
     0.44 and 0.79 V at ff_hot, where the PMOS diode sat at 35 mV and left
     saturation. Fix: a denser diode (3 sq a branch), above 3 UT at ff_hot.
   - Attempt 3: every device at L = 8 um. The spread fell to 15 to 19%, but
     the core took 50 to 90 us to settle after it started, from the gate
     capacitance at a few nA. Fix: PMOS at L = 4 um, the NMOS pair at
     L = 2 um, and a native cascode on the pair's drains, which keeps the
     spread at 8.9% at tt (``control``).

3.7 Core below 0.52 V at ss_cold (row ``core_spread`` at ss_cold, still
   missed)
   The PMOS diode needs about 0.40 V at ss_cold to stay above 3 UT at
   ff_hot, since the LVT PMOS threshold moves by about 0.32 V between the
   two corners at equal density. With the cascode, the pair and the tap the
   branch needs about 0.52 V, so at 0.45 V the core falls to 2.1 nA against
   3.9 nA at 0.60 V (``control``, ss_cold: 2.10, 3.39, 3.88 and 4.20 nA
   at 0.45, 0.52, 0.60 and 0.80 V, a spread of 45.9%). At tt and ff_hot
   the spread is 8.9% and 4.8%.

   - Attempt 1: twice the PMOS width. ``pbias`` rose only from 0.121 to
     0.128 V at 0.52 V and the core still lost 47% at 0.45 V (hand run).
   - Attempt 2: no cascode. The core still lost 48% at 0.45 V at ss_cold,
     and the spread at tt grew to 11.6% (hand run).
   - Attempt 3: a pair of one against four, for a smaller tap. The current
     fell to 1.7 nA and the core took 130 us to settle (hand run, tt).

3.8 Stage-1 bias over the corners
   ``ib1`` is five core branches, switched on in Phase 2: 46.9 nA at tt,
   27.9 nA at ss_cold and 76.5 nA at ff_hot at a VC1 of 0.52 V
   (``control``), against plus or minus 30% of 50 nA planned. The spread is
   that of the natives' specific current over process (9.6 to 15.4 nA of
   total core current at 27 C, hand runs) rather than of temperature. In
   Phase 1 it leaks 0.07 nA at tt and 8.1 nA at ff_hot. Not fixed.

3.9 PMOS comparator pair at ff_hot
   With the threshold near 0.1 V, a PMOS input pair over NMOS loads left
   saturation at ff_hot (tail 0.32 V, loads 0.31 V) and the decision came
   at a VC1 of 3.5 mV (hand ramp, ff_hot). Fix: a native NMOS pair with a
   PMOS mirror load and an NMOS tail, whose gate-source drop spans about
   -0.15 to 0.05 V over the corners. The divider was then sized from vref
   (0.131 V at tt), so that the hysteresis segment gives 80 mV.

3.10 Leakage of the comparator output at ff_hot
   The 0.42/0.35 PMOS of the output inverter leaked 96 nA at ff_hot and the
   comparator drew 133 nA in Phase 1 (hand runs). Fix: L = 0.5 um, 7 nA.

3.11 False close after a fast rise of VC1
   With VC1 rising at 15 and 30 mV/us, the comparator was released while
   vref still settled below its value, and the decision was held by the
   hysteresis at 0.528 V (hand ramp, tt) and at 0.60 V (``control`` with a
   20 us ramp, ss_cold). Fix: vref is held at VC1 until ``ready``, the
   release waits for a 0.1 pF node charged by one mirror unit, and a gentle
   kick avoids a large overshoot of the core. The 30 mV/us ramp at ss_cold
   then gives no false close (hand run).

3.12 Divider lag
   With MIMs of exactly 2.5 us/R the tap lagged 0.64 us on a 5 mV/us ramp
   (``trim``, tt), from the capacitance of the 2 mm fixed segment to the
   substrate. Fix: its MIM about 45% larger. The lag is now -0.08 to 0.23 us
   at tt, -0.13 to 3.0 us at ss_cold (one sample) and 0.30 to 0.41 us at
   ff_hot over 20 samples (``trim``).

3.13 Untrimmed spread from mismatch
   With a native pair of 8/1 and a native follower of 0.42/20 the untrimmed
   VH spread with a sigma of 44.6 mV over 20 samples at tt, and one sample
   needed code 7 (``trim``). Fix: a pair of 16/2 and a follower of 0.84/20
   with a diode of 4/5; sigma 32.7 mV (``trim``, tt).

3.14 Comparator delay (row ``phase2_entry``, met at tt since attempt 8)
   On a 5 mV/us ramp from 2 mV below the static VH, the decision comes
   2.1 us after VC1 passes VH (hand run of guro_ref and guro_comp, tt),
   against the 0.4 us planned. The first stage gains only about 12, so the
   chain needs about 2 mV at vsense to turn.

   - Attempt 1: a tail of six units (31 nA): 2.1 us.
   - Attempt 2: loads of 2/0.5: the gain fell and the systematic offset
     moved VH by 45 mV.
   - Attempt 3: a native pair of 16/2 for less drain-induced drift: 2.4 us,
     with more capacitance on vsense. Kept for the offset (3.13).
   - Attempt 4: three gain nodes with short lags, twelve tail units and a
     NAND with ``ready`` in place of the gated sink, loads of 4/0.5:
     0.77 and 0.67 us at 1.33 and 5 mV/us (hand deck of guro_ref and
     guro_comp loaded as in ``trim``, tt), but at ff_hot the diode loads sat
     66 mV from VC1, drain-induced lowering moved the decision by about
     30 mV of vsense, and ``trim`` read VH 0.536 V at code 0 with 23.9 mV
     of hysteresis. Not kept.
   - Attempt 5: loads at L = 1 um: robust at every corner, 1.2 to 2.2 us.
   - Attempt 6: loads at L = 0.75 um with the gain stage's sinks on
     ``ibias``: y's swing moved ``ibias`` and ``vref`` by about 1 mV, which
     stalled a slow ramp at the threshold for 12 us.
   - Attempt 7: vsense on the diode side, which removes the pair's Miller
     capacitance from vsense: the Phase-1 control current rose to 275 nA.

   Attempt 8, kept: twelve tail units (about 63 nA at tt), loads of 3/0.75 um, vsense
   on the mirror's output side, the gain stage referred to a copy of one
   load through a local NMOS mirror so that y turns at balance and stays
   off ``ibias``, and the NAND with ``ready``. The divider's bottom MIM
   shrank from 12.9 to 10.5 um for the pair's Miller capacitance on vsense.
   The decision now comes 1.04 and 0.99 us after the static threshold on
   rises of 1.33 and 5 mV/us, and 0.87 and 0.94 us on falls (hand deck,
   tt; thresholds from 0.1 mV/us ramps, about 0.2 us uncertain because
   ``vref`` still creeps for 100 us after ``ready``). ``control`` reads
   70.7 nA for the comparator and 116.5 nA in all at tt, and ``trim`` at
   tt reads VH 0.6030 V and 80.2 mV of hysteresis (``--samples 0``). The
   Miller part of the bottom MIM exists only near balance, so far from
   the threshold the tap leads VC1 (``vsense_lag_us`` -0.47 us at tt). The
   0.4 us of the plan is not reached: at about 80 nA the gain nodes' lags
   leave about 0.5 to 0.7 us for this topology (hand runs of the
   comparator alone). At ff_hot the comparator draws 137 to 150 nA (hand
   run), and six mismatch samples of ``trim`` at ff_hot gave 51.2 to
   62.4 mV of hysteresis, close to the 50 mV floor.

3.15 Reference start-up (row ``reference_startup``, still missed; see 3.19)
   The core needs about 0.47 V at tt and 0.52 V at ss_cold before it runs
   (3.7), and after the kick it takes about 15 us to settle, so on a
   5 mV/us ramp its current is within 5% of its final value only from
   0.527 V at tt and 0.360 V at ff_hot; at ss_cold it has not started by
   0.58 V (``startup``).

   - Attempt 1: a kick of 0.42/1. The core started near 0.40 V at tt but
     overshot to 2.3 times its value and settled only at 0.53 V.
   - Attempt 2: a kick of 0.84/20 against a latch device of two 0.42/20 in
     series: 0.533 V at tt, with a smaller overshoot.
   - Attempt 3: a core with all devices at L = 2 um settles in about 7 us
     but its spread is 16% at tt and 7% between 0.52 and 0.60 V, which
     misses the same row by line drift (hand runs).

3.16 First close on 0.1 uA (row ``first_close_slow``, still missed; see 3.19)
   At 0.5 mV/us the decision first followed half of VC1 at 0.12 V, where the
   output inverter has no gain. Fix: a native pull-down on the output, and
   ``startup`` counts a decision from VC1 of 0.3 V on, since below that no
   switch can close (a phase already high there counts as a close at
   0.3 V). C1
   then stalls near 0.48 V (``startup``, tt): the whole circuit draws about
   96 nA at 0.45 V after a slow rise, of which about 65 nA is the control
   and about 30 nA flows between guro_ctrl and guro_rect (hand runs with
   either block removed), so 0.1 uA cannot lift C1 to VH within 4 ms.
   After a fast rise to 0.48 V the same circuit draws 68 nA. At ss_cold
   the draw is lower and the first close on 0.1 uA comes at 0.591 V.

3.17 First close at ff_hot (row ``first_close`` at ff_hot, open)
   At ff_hot the charge of 1 uA gives no Phase-2 decision within 200 us,
   and 0.1 uA never lifts VC1 to 0.3 V (``startup``). The whole circuit
   draws 372 nA from VC1 at 0.60 V in Phase 1 at ff_hot (``control``,
   ``ic1_na``), of which the comparator takes 59 nA. The cause was not
   traced.

3.18 Carrier ripple on VC1 (hand run)
   guro_ref and guro_comp at tt, code 4, VC1 held 0.5 mV below the static
   VH (0.600 V against 0.6005 V, found between two held runs) and started
   from the operating point, then 20 mV peak at 2.44 GHz on VC1 for 2 us
   (5 ps steps). The decision stayed at Phase 1 (phase at most 1.8 mV), so
   the carrier does not lower VH by 0.5 mV. Over the last 1 us the
   comparator's first-stage output moved by the equivalent of 0.46 mV of
   VC1 towards Phase 1 (from a held step of 0.5 mV without carrier), and
   vsense less vref by -0.78 mV, which would raise VH by up to 3.6 mV if
   it holds. The window is shorter than the settling of the core and the
   first stage, so the upward shift is not shown below 1 mV.

3.19 Core loop through a gain node (design review F33; rows
   ``reference_startup`` and ``core_spread``; not landed)
   A core built on a branch, which did not land because its start-up fails
   in some mismatch samples at ss_cold (below). The core's PMOS mirror gates are now driven by four NMOS from a gain
   node, the drain of the one-unit side of the PTAT pair, with a 12 um MIM
   there as the dominant pole. No PMOS diode lies in the loop, and the
   native self-cascode still sets the current. ``signoff sim`` of the
   block benches (schematic) gives ``reference_startup`` 0.425, 0.468 and
   0.287 V at tt, ss_cold and ff_hot, ``core_spread`` 3.82, 2.07 and
   1.86%, a core step of 0.5 nA into the gain node settling in 8.5, 6.8
   and 5.8 us with 25.1, 15.9 and 22.1% overshoot (a run of the
   ``stability`` core section alone), and 177.4 nA of control current at
   tt with ib1 on in both phases (28.2 nA at tt, 23.3 at ss_cold, 34.4 at
   ff_hot). Failures on the way, each from hand ramps of the block:

   - The kick on the mirror gates set the branch current itself with the
     gain node at VSS; at release the core fell to a few pA. The kick now
     lifts the gain node, so the loop stays closed through the start.
   - The comparator's twelve tail gates on the pair's diode node lagged the
     core; the gain node wound up, the core burst to 52 nA and collapsed.
     The comparator bias now has its own branch.
   - A kick PMOS from VC1 leaked about 12 nA into the gain node at ff_hot
     after release (core at 29 to 37 nA). It is now sourced from the kick
     node, at VSS after release.
   - Through a 0.42/1 inverter PMOS the kick started the core only at
     0.60 V at ss_cold; at 2/0.5 it starts near 0.45 V.
   - On the 20 us ramp of ``control`` at ss_cold the latch was released
     during the kick's burst and the core stayed near 5 pA up to 0.80 V.
     The run MIM grew from 8 to 16 um.
   - Nine ib1 units (66 nA) brought the control current to 200 nA at tt;
     four units are kept. A self-cascode 1.5 times longer gave 4.9 nA but
     moved the ss_cold start to about 0.55 V. Natives of 28 um length have
     no model bin.
   - vref moved with its diode (0.155 V at tt on 2/5, VH near 0.70 V on the
     1 uA ramp); a 5.6/5 diode gives 0.130 V and ``first_close`` 0.602 V.
   - With VC1 stepped at t = 0 and ``uic``, the kick MIM never charged and
     the core took 240 us to start; the core step ramps VC1 over 20 us.
   - ``startup`` at ff_hot stopped on ngspice errors when VC1 never reached
     0.3 V on 1 uA; it now says so and the other figures stand.

   Why it did not land: ``trim`` at ss_cold with 20 mismatch samples gave
   no decision in 3 samples (1, 9 and 15), so ``vh_trimmed``
   and ``hysteresis`` would be lost there. The decks of sample 1 rerun
   with the bias nodes saved show the start-up never releasing: ``run``
   stays at 0.13 to 0.29 V against the latch device while the kick keeps
   lifting the gain node, and the core relaxes with the gain node
   swinging between 0.04 and 0.39 V, so ``ready`` never rises. Two
   mirror units on ``run`` left 1 of 20 samples (15) without a decision, and
   a latch device of four 0.42/20 in series left 2 of 20 (9 and 18; ``trim``,
   ss_cold, 20 samples each). The same deck run by plain ngspice, without
   signoff's start-up file (``ngbehavior=hsa``), decided in every code,
   so hand runs must use that file. The start-up must let the loop hold
   the core before the kick is released, at every mismatch sample.
   The whole circuit with this reference (``cycle`` at tt, ``signoff
   sim``) gave no Phase-2 entry within the window, where the landed
   reference completes a cycle; with ib1 on in Phase 1 the landed stage
   1's tail and gate bias are live there, which moves the tank (1.13 and
   2.11). Not traced further.

   Open: ``first_close_slow`` at ss_cold closes at 0.340 V, where the old
   core gave 0.589 V. The new core runs from about 0.33 V on the slow ramp
   and releases ``ready``, and the comparator output then follows VC1,
   which stalls near 0.40 V where the circuit's draw matches the 0.1 uA
   feed. A PMOS qualifier in series with the ``late`` charge (0.395 V),
   three 0.42/20 in series there (0.402 V, with ``first_close`` at ss_cold
   moved to 0.70 to 0.77 V) and a native leak on ``late`` (0.402 V) were
   not kept. The likely fix holds the comparator output at Phase 1 below a
   real VC1 level detector. ib1 is below the 40 to 50 nA first aimed at;
   six units would add about 14 nA at tt and leave the control current
   near 191 nA.

3.20 Comparator below VL (rows ``phase1_below_vl`` and
   ``returns_below_vl``)
   ``trim`` loaded guro_ref and guro_comp with stand-ins (one small diode on
   ib1, 20 fF and an inverter on the phase net, no C1), read VL as the
   first fall and stopped at 0.40 V, and its 'set temp=27' never changed
   the temperature (the header's .temp holds, and each reset restores it),
   so every part was trimmed at its corner's temperature. It now loads the
   blocks as the top level does (C1, the six ib1 input diodes of
   guro_rect, guro_ctrl on the phase net with VRECT at 1.2 V and Y1 and Y2
   on 2 pF), sets the temperature after each reset, ramps on to 0.30 V and
   counts the returns to Phase 2 after VL. The loads move VC1 at the phase
   edges (charge shared with Y1 and Y2), so VH and VL are read at the last
   sample before the edge. ``signoff sim`` of ``trim`` at three corners,
   20 parts each, on d360fff (schematic, the circuit before any attempt):

   - ss_cold: 16 parts back in Phase 2 by VC1 of 0.30 V, one with no VL
     (code 6, never leaves Phase 2). At VC1 near 0.40 V the load diode
     leaves x1 about 70 mV above the tail, the native pair is in triode, x
     follows x1, and the gain stage (xp5 against a mirror of xp5r) is
     balanced, so y settles on its devices' mismatch.
   - ff_hot: the phase rises to 0.03 to 0.13 V at 0.30 V in 15 parts with
     y low and w at VC1: the output PMOS leaks about 10 nA at zero gate
     drive and the output NMOS, its threshold near 0.45 V, barely holds it.
     Seven parts chatter at VL (2 to 8 returns), because opening the
     Phase-2 short of rh leaves the tap at the VL ratio until its MIM
     charges over about 2.5 us, while S2 lifts VC1 by about 5 mV.
   - tt: one return at VL in 4 parts.

   Once, in about 60 runs, guro_ctrl's Phase-2 entry at 400 ns steps sent
   VC1 to 2 to 3 V and held it there, which no circuit can do from a
   0.9 V source; Gear did not avoid it and 50 ns steps did, so such a run
   is repeated with 50 ns steps.

   Attempts, each a ``signoff sim`` of ``trim`` at the three corners, 20
   parts each, on a copy of the tree (schematic). A change of the netlist
   redraws every later device's mismatch, so a sample number is not the
   same part from one attempt to the next. None landed; the rows stay in
   ``signoff/pending``.

   - Attempt 1: the output PMOS as two in series and a 1 um output NMOS,
     the loads at W of 12 um, and the gain-stage mirror 1:2 (bench then
     still interpolating VC1 at the edge). ff_hot's phase at 0.30 V at most
     14 mV, but ff_hot chattered at VL in 16 parts, and at ss_cold four
     parts went back to Phase 2 and one had no VL.
   - Attempt 2: the same with the mirror 1:4. ss_cold met in 19 parts (the
     twentieth met the numerical event above), ff_hot chattered in 19
     and one part's VH was 0.6456 V.
   - Attempt 3: attempt 1 with an 18 fF MIM from the phase net to vsense,
     which ended the chatter at every corner, and with rh 12% longer (the
     fixed segment 65 um shorter, VH unchanged): hysteresis 51.33 to
     98.5 mV, but at ss_cold two parts still went back to Phase 2.
   - Attempt 4: attempt 3 with the mirror 1:3. All five rows of ``trim``
     met at every corner (hysteresis 52.72 to 97.9 mV, VH 0.5838 to
     0.6326 V, phase at 0.30 V at most 17 mV, no return). But y now turns
     only once x has moved some n UT ln 3 below x1, through four times the
     load capacitance on a few nA: ``whole`` read VH on its slow ramp more
     than 2 mV high and decided at once from the preset at tt and ff_hot
     (``vh_carrier_shift`` -2.07 and +1.94 mV against 1 mV), and
     ``reference_startup`` at tt read 0.500437 V against at most 0.50
     (``signoff sim`` of control, startup, whole and cycle).
   - Attempt 5: the output stack, the MIM and the longer rh alone. control,
     startup and whole held their rows (``vh_carrier_shift`` at tt 0.0001
     mV, ``reference_startup`` at tt 0.499949 V); tt and ff_hot met
     ``phase1_below_vl`` and ``returns_below_vl``; but at ss_cold 15 parts
     went back to Phase 2, the least ff_hot hysteresis was 48.28 mV, and
     one ff_hot part's VH was 0.5505 V, below ``vh_trimmed``'s 0.56 V.

   The comparator needs a stage 1 that keeps its gain down to the lowest
   VL at ss_cold without slowing its decision, or a VC1 level detector
   that holds Phase 1 below it (as 3.19 also concluded).

3.21 Hysteresis at ff_hot with the top level's loads (row ``hysteresis``)
   With the loads of 3.20, two ff_hot parts of 20 read 45.37 and 46.55 mV
   against at least 50 mV (least 72.98 mV at tt and 73.04 mV at ss_cold),
   ``signoff sim`` of ``trim`` on d360fff (schematic). A longer rh with
   the fixed segment shorter by as much (attempts 3 to 5 of 3.20) raised
   the least ff_hot hysteresis to 51.33 and 52.72 mV with the comparator
   of attempts 3 and 4, and to 48.28 mV without it; not landed, with 3.20.
   With the 27 C trim that the bench now applies, ff_hot's VH falls 35 to
   50 mV from 27 to 70 C in the two parts looked at, so ``vh_trimmed`` at
   ff_hot (least 0.5676 V) is close to its limit as well.

4. Tuning bank and auxiliary rectifier, guro_tune and guro_aux
---------------------------------------------------------------

4.1 Singular operating point at the tank pins
   Once the auxiliary rectifier replaced its stub, every path to RFP/RFN
   was through MIM and the operating point was singular (``tuning``, tt).
   Fix: 180 kOhm of res_high_po from each pin to VSS in the bank.

4.2 Negative AC conductance of the bank's bias resistors
   res_xhigh_po bias resistors gave -1.7 to -3.7 uS in AC (``tuning``).
   Fix: res_high_po.

4.3 Cold-start figures set by the integration error
   At ngspice's default tolerance, integration error alone lifted VAUX
   about five times too fast (0.057, 0.044, 0.0315, 0.010 and 0.0124 V at
   1 us for a relative tolerance of 1e-3, 3e-4, 1e-4, 1e-5 and 1e-6, hand
   runs of ``aux`` at tt). Fix: the ``aux`` transients ran at 1e-5. For
   CI's time (2.5) the cold start now runs at 1e-4, where its figure is an
   upper bound, up to three times the converged one at 1 us: a miss read
   there is a miss (0.0027 V at tt against 1.2 V), and a level that reaches
   1.2 V is read again at 1e-5, and that figure stands. The bench prints
   the tolerance of its figure (``vaux_strapped_reltol``). The other RF benches
   still run at the default and stand as an open item.

4.4 VAUX does not start from the code-0 swing (row ``vaux_strapped``,
   still missed)
   A cross-coupled stage's gate drive is the differential swing itself,
   so the auxiliary rectifier works only from about 0.85 V peak, while the
   code-0 swing at 2.40 GHz is 0.07 to 0.4 V. VAUX stays below 0.02 V at
   every corner (CI run).

   - Attempt 1: eight stages of nfet_03v3_nvt gave 0.195 V after 3 us at
     tt, but the loaded Q at code 15 fell from 90 to 31.
   - Attempt 2: eight LVT stages gave 0.0295 V after 3 us at a tolerance
     of 1e-5 (a plateau of 0.57 V at 8 us at the default tolerance).
   - Attempt 3: the stage alone from an ideal source into 0.8 pF gave
     0.029, 0.39, 1.20 and 1.62 V for 0.5, 0.7, 0.85 and 1.0 V peak
     differential (hand runs, tt, 1 us).

4.5 Tuning gap at ss_cold and ff_hot (row ``tuning_gap``, met since 4.6)
   The tank capacitance spreads wider than the bank's range, because the
   MOS share does not fall with the MIM at the fast corner and the off
   switches leak at 70 C (CI run: 22.4 MHz at ss_cold, 56.2 MHz at
   ff_hot).

   - Attempt 1: an LSB switch of 12 fingers stepped 24.7 MHz at ss_cold;
     14 fingers brought the largest step to 22.8 MHz.
   - Attempt 2: against an all-MIM rectifier stand-in the gap was 30.9 and
     73.5 MHz, a tank spread of +12% and -11% against the planned 8%.
   - Attempt 3: with the stand-in's shunt capacitance as plain capacitors
     the gap was 11.8 MHz at ss_cold and 47.4 MHz at ff_hot.

4.6 Share of the tank that does not follow the MIM near 28% (row
   ``tuning_gap``, met with the final rectifier)
   ``tuning`` reruns code 0 with every cap_mim_m3_1 at 1.10 times its corner
   value, through a copy of the corner's capacitor parameters, and takes
   the share from the two resonances. It reads 28.0% at tt (2594.1 and
   2505.4 MHz), 27.8% at ss_cold and 28.8% at ff_hot, against the 40% that
   a 12 MHz gap needs at the capacitor corners. The MIM-free share (device
   capacitance behind the coupling MIMs, off switches, pads and wire
   estimates) must grow before the bank can cover the spread.
   With the final rectifier (the wider pair and its 0.3 pF gate coupling,
   1.8) the share reads 38.4% at tt, 38.0% at ss_cold and 38.4% at ff_hot,
   and ``tuning_gap`` is met at every corner: 10.34, 11.93 and 10.97 MHz
   (``signoff run`` of this revision).

4.7 Transient current read as charging
   A first hand run of VAUX held at 0.4 V (tt, 1 us) averaged +1.4 nA into
   VAUX, falling to +0.5 nA at 1 us. A 4 us run showed that it decays with
   a time constant near 0.9 us to +0.01 nA (within 0.02 nA of zero over the
   last 0.8 us). The current is the charge that the carrier moves off the
   MIM-coupled stage nodes, whose devices conduct picoamps, and it is the
   same at 0.2, 0.4 and 0.6 V. Fix: ``aux`` averages three 200 ns windows
   from 100 ns and extrapolates the settled value from their geometric
   decay. From the 4 us run's own windows this reads -0.09 nA, within
   0.1 nA of the long run. A relative tolerance of 1e-4 and 1e-5 gave the
   same decay within 3% (0.519 and 0.530 nA at 0.91 us), so these runs use
   1e-4.

4.8 No charging current from the code-0 swing (stretch row
   ``aux_charging``, missed)
   The code-0 swing at 2.40 GHz is 0.112 V peak differential at tt (hand
   run). The LVT cross-coupled stages see about 0.1 V of gate drive and
   conduct picoamps, and each stage must gain 75 mV for eight stages to
   pass 0.6 V. ``aux_charging`` reads -0.044, -0.070 and -0.076 nA at 0.2,
   0.4 and 0.6 V at tt, and -0.118, -0.176 and -0.560 nA at ff_hot. At
   ss_cold, where code 0 resonates at 2458 MHz and the swing is larger, it
   reads +1.72, +1.53 and +1.40 nA.

   - Attempt 1: one LVT stage between held rails, driven by an ideal
     0.1 V peak differential source through its own MIMs (hand runs, tt).
     Its lower rail draws under 2 pA at 0 to 80 mV across the stage, and
     its output still drifts after 3 us.
   - Attempt 2: the NMOS pair as nfet_03v3_nvt (0.42/0.5 um) with 5/0.35 um
     LVT PMOS. The stage settles within 300 ns and gives 1.6 nA at no drop
     and -1.1 nA at 40 mV, but the native pair clamps the stage nodes to
     the lower rail and leaks back, so the open-circuit gain is near 25 mV
     a stage. A wider PMOS makes it worse (-6.4 nA at 40 mV with 20 um).
   - Attempt 3: the NMOS pair as nfet_05v0_nvt (1/0.9 um) with 1/0.35 um
     LVT PMOS. At tt it gains about 50 mV a stage (+0.41 nA at 40 mV,
     -1.36 nA at 70 mV), so 0.6 V needs 12 to 16 stages. At ff_hot, from
     the 0.07 V swing, it gains only 16 mV a stage (+24.7 nA at no drop,
     -21.5 nA at 30 mV), which would take about 40 stages, each loading
     the tank and moving the bank's centre.

   With gate drive of two to three times nUT, no cross-coupled stage on
   this kit switches well enough, so the block is kept as it was. A start
   from code 0 at ff_hot needs more swing at cold start than the detuned
   tank gives, which is an architecture question rather than a sizing one.

4.9 ``aux`` past its time-out
   With the three charging runs added to the cold start and the clamp,
   ``aux`` at ss_cold had not finished after the 30-minute time-out on a
   loaded machine (``signoff sim``, 12 minutes of CPU by then, the 3 us
   cold start still running). Fix: the charging currents are a bench of
   their own, ``aux_charging`` (the same script with the argument
   ``charging``), which also lets the two run side by side.

4.10 Clamp step from a failed operating point
   The first ``stability`` runs at ss_cold and ff_hot started the clamp's
   transient from an operating point that had failed (gmin and source
   stepping), so at ff_hot VRECT began at 0.65 V and climbed for 150 us,
   and the step read as a 0.94 V change with no overshoot. Nodesets on
   VRECT and the latch brought the operating point at two corners but not
   at ff_hot in the bench run. Fix: VRECT and the latch are set by .ic
   near the clamp's level, the loop settles for 300 us at 10 uA before the
   step, and a run whose operating point fails is an error. The overshoot is also left out when the response had not
   settled before the step or by the end of the run, since it is then
   measured against a wrong level.

5. Switches, guro_ctrl
----------------------

5.1 Negative S3-to-S2 gap
   The interlock tripped at mid-rail, but S3 is only off within 0.1 V of
   VRECT, so the gap was -0.64, -0.97 and -0.84 ns at tt, ss_cold and
   ff_hot (``switches``). Fix: a slow stage on g3 (an L = 4 um inverter and
   a 34 fF MIM); the gap is now 9 to 17 ns.

5.2 Power-up in Phase 2 at ss_cold
   The 1 um VC1-side selector device charged the VMAX reservoir too slowly
   (``switches``, ss_cold, ``powerup_phase1`` = 0). Fix: 4 um.

5.3 Slow Phase-2 entry at ss_cold
   ``inb`` fell slowly and the reset branch fought the set mirror, 224 ns
   at ss_cold (``switches``). Fix: a 4 um inverter NMOS, a stacked 2 x 8 um
   set NMOS and a mirror gain of 3; now 174 ns.

5.4 Phase-1 loss from VRECT at ff_hot
   LVT PMOS leakage at L = 1 um, tripled by the mirror, took 20.85 nA
   from VRECT (``switches``, ff_hot). Fix: L = 2 um static PMOS, a stacked
   set NMOS and a regular-threshold shunt; now 15.5 nA.

5.5 S2-to-S3 gap of 0.2 ns at VRECT of 1.95 V
   The interlock trip point sat low because of its weak L = 2 um PMOS
   (hand run, ss_cold). Fix: a delay stage on g2; now 3.2 ns.

5.6 Phase-1 entry over 3 us at VC1 of 0.45 V, ss_cold
   Fix: the VC1-domain inverter's PMOS widened to 1 um (``switches``).

5.7 VRECT clamp at the crossings (outside CI, still open)
   The clamp races a four-device and a five-device stack through mirrors.
   Hand runs at the crossings gave 1.987 V at 10 uA at ss hot, a knee at
   1.28 V at ff cold, and at fs the clamp is on at 1.2 V and draws about
   200 uA. The knee moves by about 5.9 mV/K and by about 0.15 V with
   process, and the three CI corners pair the two so that they cancel.

   - Attempt 1: passive stacks (MOS, HVT, thick oxide, diodes). The best
     ratio of current at 1.95 V (ss_cold) to current at 1.2 V (ff_hot) was
     51, against 500 needed.
   - Attempt 2: the comparator as kept, 1.57, 1.58 and 1.69 V at the CI
     corners, failing at the crossings as above.
   - Attempt 3: an extra common PMOS diode and a narrower wide stack
     spread the knee from 1.26 to 2.18 V.
   - Attempt 4: all-NMOS stacks or regular-threshold PMOS fix fs, but
     ss_cold then leaks 0.36 to 19 uA at 1.2 V, or the knee moves to 1.96
     to 2.59 V.
   - Attempt 5: a doubled comparison offset made the knee non-monotonic.

5.8 Phase-1 loss from VRECT of the refresh pulse at ff_hot
   The refresh pulse (the XOR of S1's gate and a slow copy of it, in the
   VMAX domain) first used standard-threshold devices at L = 0.15 um. They
   leak about 5 nA at 70 C, and ``vrect_loss_phase1`` rose from 16.5 to
   21.4 nA (``switches``, ff_hot). Fix: L = 0.5 um for every device of the
   XOR and its output inverter; 16.5 nA again. The pulse is 37 ns after
   S1 closes and 36 ns after it opens (hand run at tt, VC1 0.52 V).
