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

3. Reference and comparator, guro_ref and guro_comp
---------------------------------------------------

3.1 Early decision at low VC1
   Below about 0.34 V, ``phase`` followed VC1 because vref lagged vsense
   (hand ramp of guro_ref and guro_comp, tt). A five times stronger vref
   pull-up (L from 20 to 4 um) moved vref's take-over down to about 0.33 V.
   With the real guro_ctrl loading ``phase``, ``startup`` at tt still shows
   the first decision at a VC1 near 10 mV (rows ``first_close`` and
   ``first_close_slow``, still missed).

3.2 Start-up returns at high VC1 (row ``hysteresis``, still missed)
   The vref start-up pull-up has its gate on a node that moves with VC1.
   Near 0.72 V it overpowers its sink, vref jumps and the decision glitches,
   which corrupts VL in ``trim`` (hyst_mv from -174 to 150 mV over 20
   samples at tt). The hysteresis segment is also about twice too large
   (VL near 0.45 V in the search ramp). Not fixed.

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
     (hand runs). None of the four attempts was kept.

3.5 Stage-1 bias current too low
   ``ib1`` reaches 17.9 nA in Phase 2 at 0.52 V (``control``, tt) against
   the 100 nA first planned. guro_rect's own mirror now multiplies ``ib1``
   by 32 onto its replica, which holds the stage-1 pair near 38 uA idle at
   tt (``oscillation``).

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
   runs of ``aux`` at tt). Fix: the ``aux`` transients run at 1e-5. The
   other RF benches still run at the default and stand as an open item.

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

4.5 Tuning gap at ss_cold and ff_hot (row ``tuning_gap``, still missed)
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
   ``tuning_gap``, still missed)
   ``tuning`` reruns code 0 with every cap_mim_m3_1 at 1.10 times its corner
   value, through a copy of the corner's capacitor parameters, and takes
   the share from the two resonances. It reads 28.0% at tt (2594.1 and
   2505.4 MHz), 27.8% at ss_cold and 28.8% at ff_hot, against the 40% that
   a 12 MHz gap needs at the capacitor corners. The MIM-free share (device
   capacitance behind the coupling MIMs, off switches, pads and wire
   estimates) must grow before the bank can cover the spread.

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
