# GURO

GURO is the RF energy-harvesting front end of a battery-free 2.4 GHz sensor
tag, in SKY130. A loop antenna (8 nH, Q of 120) resonates with the on-chip
capacitance of a two-stage complementary cross-coupled rectifier and a 4-bit
tuning bank. In Phase 1 the rectifier charges C1 (200 pF, on chip) through
the antenna's passive voltage boost. When VC1 passes VH (0.60 V), a
hysteretic comparator closes S1 and feeds C1 to the first rectifier stage,
whose cross-coupled pair then oscillates with the antenna and lets the second
stage lift VRECT (C2, 1 nF, off chip, beside a 1.8 MOhm load). Below VL
(0.52 V) the circuit returns to Phase 1.

This revision is the whole circuit as schematic transistors. The stage-1 pair
runs from a tail that mirrors the reference's `ib1` under an amplitude
regulation loop, a separate clamp rectifier on its own tap holds the tank's
swing in Phase 2 and returns the carrier's surplus into C1, and the
comparator decides about 1 us after its threshold. At tt the whole circuit
completes a Phase-2 to Phase-2 cycle with code 8 at the worst frequency,
one step above code 7, the code that Phase 1's choice and the production
trim take there; with code 7 the cycle stalls after its first Phase 2
(`phase2_detuning_margin` in `signoff/pending`). There is no layout, no Verilog-A
model and no datasheet yet, and several rows of the specification are
still missed (section 3). Redesigns of stage 1, the clamp and the
reference core after the revised plan were run but have not landed (GURO
design failures, 1.13, 1.14 and 3.19).

## 1. Block diagram

```
            RFP ─┬───────────────┬──────────────┬─────────────┐
   antenna  (8 nH)           guro_tune      guro_aux ── VAUX  │
            RFN ─┴───────────────┴──────────────┴─────────────┤
                                                              │
                 guro_rect: stage 1, clamp (both tapped) ── Y1 ── stage 2 ── Y2
                                                              │            │
   C1 ── VC1 ── S1 (Phase 2) ─────────────────────────────────┘            │
          │  └─ S2 (Phase 1) ──────────────────────────────────────────────┤
          │                                          S3 (Phase 2) ── VRECT ┘
          ├── guro_ref (reference, trimmed divider, ib1) ── guro_comp ── phase
          └── guro_ctrl (VMAX selector, level shifters, S1 to S3, VRECT clamp)
```

## 2. Pins

The IP's pins are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| `rfp`, `rfn` | RF | Loop antenna |
| `vrect` | output | Rectified output onto C2 and the load |
| `vc1` | supply | C1, the control's supply |
| `vaux` | output | Auxiliary supply for the trim straps |
| `vss` | ground | |
| `t0`..`t3` | input | Tuning code; a 1 is strapped to VAUX, a 0 to VSS |
| `th0`..`th2` | input | Threshold trim code, strapped the same way |

## 3. Results

Every locked row of the specification is listed below with its limit. All
figures are from the schematic (no layout is extracted yet) and come from
`signoff run signoff/guro.toml` in the CI run of e7b5195, in a fresh clone
(`bash .ci/run`, which calls `make check`); the table that signoff writes is
build/signoff/guro/spec/table.md. A row that is missed stands in
`signoff/pending` with its reason, and GURO design failures
(`doc/failures.rst`) keeps the attempts.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `phase1_charge` | at least 1.0 uA | 8.12 | 9.18 | missed once the tank settles (GURO design failures, 1.15) |
| `phase2_draw` | at most 6.0 uA | 4.92 | 1.69 | 10.9 (missed) |
| `phase2_output` | at least 4.5 uA | 3.70 (missed) | -1.08 (missed) | -1.90 (missed) |
| `oscillation` | at least 0.3 V | 0.701 | 2.5e-8 (missed) | 1.9e-9 (missed) |
| `tuning_gap` | at most 12 MHz | 10.22 | 11.97 | 7.69 |
| `vh_trimmed` | 0.56 to 0.64 V, 20 samples | 0.587 to 0.616 | 0.585 to 0.614 | 0.568 to 0.605 |
| `hysteresis` | 50 to 120 mV, 20 samples | 73.0 to 90.5 | 73.0 to 85.0; no VL in 1 (missed) | 45.4 to 68.2 (missed in 2) |
| `vh_untrimmed (printed)` | range of 20 samples, no limit | 0.548 to 0.687 | 0.536 to 0.671 | 0.528 to 0.690 |
| `control_current` | at most 200 nA, tt only | 118.0 |  |  |
| `comparator_current` | at most 100 nA, tt only | 70.7 |  |  |
| `phase2_entry` | at most 1.5 us | 0.567 | 0.104 (not a real entry, see below) | 0.407 |
| `cycle_gain` | at least 0 mV, tt only | 7.58 |  |  |
| `oscillation_mismatch` | at least 0.3 V, 5 samples, tt | 6.6e-6 to 0.714 (missed in 4) |  |  |
| `amplitude_loop_settles` | 1 | 0 (missed) | 0 (missed) | no value (missed) |
| `amplitude_loop_overshoot` | at most 30 % | not settled (missed) | not settled (missed) | not settled (missed) |
| `amplitude_loop_carrier_settles` | 1 | 1 | 1 | 1 |
| `amplitude_loop_carrier_overshoot` | at most 30 % | not settled before the step (missed) | not settled before the step (missed) | 38.4 (missed) |
| `vrect_clamp_settles` | 1 | 1 | 0 (missed) | 1 |
| `vrect_clamp_overshoot` | at most 30 % | not settled before the step (missed) | not settled (missed) | 4.2 |
| `reference_startup` | at most 0.50 V | 0.49995 | core not running (missed) | 0.298 |
| `model_holds` | at least 1.2 V | no model yet | no model yet | no model yet |
| `model_agreement` | at most 15 % | no model yet | no model yet | no model yet |
| `phase1_charge_m20dbm (stretch)` | at least 0.2 uA, worst frequency only | 1.16 | 1.35 | 0.87 |
| `cold_start (stretch)` | at most 2 ms, model | no model yet |  |  |

The three corners pair each passive corner with the temperature that
offsets it, and the crossings are not run in CI (`crossings` in
`signoff/pending`). The blocks as built already fail there: the tuning row
at ss with its high passives at 70 C, where the highest code does not reach
the top of the band, and at ff with its low passives at 0 C, where the
lowest code does not reach the bottom, because the tank's resonance falls
with temperature; the hysteresis row at ff with high passives at 70 C,
where mismatch parts fall below 50 mV; and at ss with low passives at 0 C,
where a trimmed part returns to Phase 2 below VL. So `tuning_gap` holds
over 0 to 70 C only at these three corners, and `hysteresis`, missed at
ff_hot already, holds only at tt and ss_cold.

The project adds rows of its own for the whole circuit, the switch block,
the control, the auxiliary rectifier, the stage-1 pair and the loops, listed
in the following table from the same run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `vh_carrier_shift` | -1 to 1 mV | -0.001 | -2.03 (missed) | -0.004 |
| `switches_bbm_s2_s1` | at least 0 ns | 7.76 | 9.88 | 6.66 |
| `switches_bbm_s2_s3` | at least 0 ns | 5.99 | 7.28 | 5.12 |
| `switches_bbm_s3_s2` | at least 0 ns | 13.2 | 17.3 | 9.08 |
| `vrect_clamp` | at most 1.95 V | 1.568 | 1.575 | 1.691 |
| `vrect_clamp_leakage` | at most 20 nA | 0.41 | 0.04 | 5.74 |
| `vrect_loss_phase1` | at most 20 nA, guro_ctrl alone (below) | 0.57 | 0.09 | 16.5 |
| `switches_powerup` | 1 | 1 | 1 | 1 |
| `core_spread` | at most 20 % | 8.9 | 45.9 (missed) | 4.8 |
| `first_close` | at least 0.56 V | 0.602 | 0.606 | VC1 below 0.3 V on 1 uA (missed) |
| `first_close_slow` | at least 0.56 V | no close (missed) | 0.589 | VC1 below 0.3 V (missed) |
| `vaux_strapped` | at least 1.2 V, model | no model yet | no model yet | no model yet |
| `vaux_clamp` | at most 1.95 V | 1.772 | 1.928 | 1.548 |
| `aux_charge_least (stretch)` | at least 0 nA, tt only | 0.002 |  |  |
| `pair_share` | at most 0.8 uA | 1.16 (missed) | 0.82 (missed) | 0.66 |
| `oscillation_ib1_low` | at least 0.3 V, ss_cold | | 3.7e-9 (missed) | |
| `oscillation_typical` | at least 0.3 V, tt | 0.701 |  |  |
| `phase1_below_vl` | phase within 30 mV of VSS at VC1 of 0.30 V, 20 samples | at most 0.026 V | back in Phase 2 in 16 (missed) | up to 0.130 V in 15 (missed) |
| `returns_below_vl` | no return to Phase 2 below VL, 20 samples | 1 in 4 (missed) | 1 in 15, no VL in 1 (missed) | 2 to 8 in 7 (missed) |

The `trim` figures in both tables (`vh_trimmed`, `hysteresis`,
`vh_untrimmed`, `phase1_below_vl`, `returns_below_vl`) are from `signoff
sim signoff/guro.toml trim --samples 20` on d360fff, schematic, with the
blocks loaded as the top level loads them and the trim search at 27 C.

Notes on the figures:

- `vrect_loss_phase1` is guro_ctrl's loss alone (S3, the clamp, the VMAX
  selector and the level shifter). guro_rect's bias also draws from VRECT
  through VMAX in Phase 1 and is not included, so the IP's Phase-1 loss
  from VRECT is larger than this row.

- The RF benches other than `aux` run at ngspice's default tolerance and
  are not yet shown to be converged; this stands in `signoff/pending`.
  `aux` runs at a relative tolerance of 1e-4, where its cold-start figure
  is an upper bound (GURO design failures, 4.3). The transient benches take
  their worst frequency and codes from the AC resonances warped to their
  10 ps step, since the trapezoidal rule resonates the tank 4.8 MHz lower
  (GURO design failures, 2.10).
- `phase2_entry` is a real entry at tt and ff_hot (decision at 0.53 and
  0.38 us). At ss_cold the comparator decides about 1.9 us after its
  threshold, so the slow ramp that finds VH reads it high and the decision
  comes at once from the preset; `vh_carrier_shift` shows it.
- `cycle` runs the whole circuit at tt from 2 mV below VH at the worst
  frequency (2425.75 MHz, code 8 of the AC plan) for up to 6 us and stops
  after the second entry. Phase 2 holds from 0.53 to 3.15 us, VL reads
  0.513 V, Phase 1 recharges C1 and the second entry comes at 4.46 us;
  VRECT gains 7.6 mV over the cycle. With code 7, the code that Phase 1
  prefers at that frequency, the cycle stalls after its exit (GURO design
  failures, 2.11 and 2.12).
- `phase1` chooses the worst frequency's code as the production trim does:
  it runs the two codes nearest the AC estimate and keeps the larger
  charging, and prints both. `phase2`, `whole` and `cycle` still take the
  AC plan's code (`signoff/pending`, `phase2_detuning_margin`). The -20 dBm
  stretch row runs the worst frequency only, to hold the CPU budget.
- At the outer corners the worst-frequency figures of `phase1` and
  `phase2` moved with the Y1 drain, which adds nothing at the tank's pins
  and is idle there (schematic, CI runs of 2b3bc86 and 618475a): the tank
  has two states under the carrier, and which one a run from the
  operating point reaches turns on small details (GURO design failures,
  2.11).
- `first_close` and `first_close_slow` count a decision only once VC1 has
  reached 0.3 V, since below that no switch can close; a phase that is
  already high at 0.3 V counts as a close at 0.3 V.

## 4. Use

Two commands do all the set-up on a fresh machine with the SKY130 PDK under
`$PDK_ROOT`, ngspice 45 and `signoff`:

```
make run      # the whole circuit at tt over one cycle or its window, about 25 minutes
bash .ci/run  # installs what is missing, runs make check, prints the open items
```

`make run` prints the phase timeline and its figures (VH, the Phase-2 entry,
the exit and VL where the cycle completes, VRECT at each event and
`vc2_gain_mv`), or the one-line reason that the run stopped. `make check`
runs the project's own tests (`tclsh tests/run.tcl`) and then `signoff run`
on every configuration in `signoff/`. `make tt`, `make ss_cold` and
`make ff_hot` run every bench at one corner.

`signoff` is the project's sign-off tool and is required. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`. The locked limits in
`signoff/guro.limits.toml` are a copy of the lock and are never edited here.

`.ci/run` prints, after the open items, each bench's CPU minutes over its
corners and samples, their sum and the wall time. In the CI run of e7b5195
they were as follows (8 cores, 2240 s of wall time, 37 minutes).

| Bench | CPU minutes | Runs |
|---|---|---|
| `phase1` | 57.7 | 6 |
| `phase2` | 31.2 | 3 |
| `cycle` | 24.9 | 1 |
| `oscillation` | 19.3 | 9 |
| `stability` | 17.2 | 3 |
| `whole` | 13.8 | 3 |
| `trim` | 13.0 | 60 |
| `aux_charging` | 10.4 | 1 (tt only) |
| `startup`, `control`, `tuning`, `switches`, `aux` | 3.2 | 15 |
| Sum | 190.6 | |

The longest single run is the `cycle` bench (the whole circuit, 4.6 us of
RF at the typical corner, 24.9 minutes of one core), which signoff started
about 12 minutes into the run. The sum is over the plan's 150 CPU-minute
budget and the wall time over the 30-minute aim; an earlier revision of
about 265 CPU-minutes took 128 minutes pinned to 2 cores, so this one is
estimated at about 92 minutes there, within the 120-minute bound but not
measured. `signoff/pending` keeps both open. The 3 us cold starts of VAUX
run outside CI (`make coldstart`), and the `aux_charge_least` stretch row
runs at tt in CI and at the outer corners in `make coldstart`.

GURO contains no synthesisable logic. The phase decision, the level shifters
and the trim switches are transistor-level and run below 0.6 V, where the
kit's standard cells do not work, so there is no RTL, no Icarus test and no
OpenROAD flow.

## 5. Repository

| Folder | Contents |
|---|---|
| `netlist/` | One block a file; the top level is `guro.spice` |
| `bench/` | Benches (plain decks and Tcl command benches), the antenna model, measurement procs in `bench/lib/` |
| `signoff/` | Configuration, locked limits copy, open items (`pending`) |
| `doc/` | Design review, design failures |
| `tests/` | Own tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
