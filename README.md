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

This is a first cut of the whole circuit as schematic transistors. It has no
layout, no Verilog-A model and no datasheet yet, and several rows of the
specification are still missed (section 3).

## 1. Block diagram

```
            RFP ─┬───────────────┬──────────────┬─────────────┐
   antenna  (8 nH)           guro_tune      guro_aux ── VAUX  │
            RFN ─┴───────────────┴──────────────┴─────────────┤
                                                              │
                 guro_rect: stage 1 (tapped, oscillates) ── Y1 ── stage 2 ── Y2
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
figures are from the schematic (no layout is extracted yet) and were made by
the CI run (`bash .ci/run`, which calls `make check`) in a fresh clone; the
table that signoff writes is build/signoff/guro/spec/table.md. A row that is
missed stands in `signoff/pending` with its reason, and `doc/failures.rst`
keeps the attempts.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `phase1_charge` | at least 1.0 uA | 4.06 | 0.56 (missed) | -0.83 (missed) |
| `phase2_draw` | at most 6.0 uA | 46.6 (missed) | 13.8 (missed) | 112.9 (missed) |
| `phase2_output` | at least 4.5 uA | -5.10 (missed) | -1.35 (missed) | -17.9 (missed) |
| `oscillation` | at least 0.3 V | 0.523 | 5e-9 (missed) | 6e-10 (missed) |
| `tuning_gap` | at most 12 MHz | 10.4 | 22.4 (missed) | 56.2 (missed) |
| `vh_trimmed` | 0.56 to 0.64 V, 20 samples | 0.5725 to 0.607 | 18 of 20 not measured | 0.512 to 0.639, 5 of 20 not measured |
| `hysteresis` | 50 to 120 mV, 20 samples | -171 to 150 (missed) | 18 of 20 not measured | -233 to 72 (missed) |
| `vh_untrimmed (printed)` | 3 sigma | 0.512 to 0.603 (range) | not measured | 0.512 to 0.607 (range) |
| `control_current` | at most 200 nA, tt only | 36.4 |  |  |
| `comparator_current` | at most 100 nA, tt only | 8.66 |  |  |
| `phase2_entry` | at most 1.5 us | 0.028 (not a valid entry, see pending) | not measured | not measured |
| `cycle_gain` | at least 0 mV, tt only | not measured (no return to Phase 1) |  |  |
| `reference_startup` | at most 0.50 V | 0.547 (missed) | 0.503 (missed) | 0.344 |
| `model_holds` | at least 1.2 V | no model yet | no model yet | no model yet |
| `model_agreement` | at most 15 % | no model yet | no model yet | no model yet |
| `phase1_charge_m20dbm (stretch)` | at least 0.2 uA | 0.009 | -0.020 | -1.13 |
| `cold_start (stretch)` | at most 2 ms, model | no model yet |  |  |

The project adds rows of its own for the switch block, the auxiliary
rectifier, the first decision and the stage-1 pair, listed in the following
table from the same CI run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `switches_bbm_s2_s1` | at least 0 ns | 7.67 | 9.69 | 6.38 |
| `switches_bbm_s2_s3` | at least 0 ns | 5.99 | 7.28 | 5.12 |
| `switches_bbm_s3_s2` | at least 0 ns | 12.6 | 17.2 | 9.17 |
| `vrect_clamp` | at most 1.95 V | 1.568 | 1.575 | 1.691 |
| `vrect_clamp_leakage` | at most 20 nA | 0.41 | 0.04 | 5.74 |
| `vrect_loss_phase1` | at most 20 nA | 0.56 | 0.08 | 15.5 |
| `switches_powerup` | 1 | 1 | 1 | 1 |
| `first_close` | at least 0.56 V | 0.011 (missed) | 0.359 (missed) | 0.0001 (missed) |
| `first_close_slow` | at least 0.56 V | 0.001 (missed) | 0.127 (missed) | 0.00003 (missed) |
| `vaux_strapped` | at least 1.2 V | 0.006 (missed) | 0.018 (missed) | 0.012 (missed) |
| `vaux_clamp` | at most 1.95 V | 1.772 | 1.928 | 1.548 |
| `oscillation_mismatch` | at least 0.3 V, 5 samples, tt | 3 of 5 missed |  |  |
| `oscillation_typical` | at least 0.3 V, tt | 0.523 |  |  |

Notes on the figures:

- The RF benches (`phase1`, `phase2`, `whole`, `cycle`) run at ngspice's
  default tolerance. A cold-start run of the auxiliary rectifier moved by a
  factor of five between a relative tolerance of 1e-3 and 1e-5, so these
  figures are not shown to be converged; this stands in `signoff/pending`.
- The stage-1 pair's bias comes from `ib1` of the reference, which is not
  yet defined over the corners (see `doc/failures.rst`), so the oscillation
  fails at ss_cold (pair idle 3.7 uA) and at ff_hot (pair idle 180 uA).

## 4. Use

Two commands do all the set-up on a fresh machine with the SKY130 PDK under
`$PDK_ROOT`, ngspice 45 and `signoff`:

```
make run      # the whole circuit at tt over one Phase-2 to Phase-2 cycle
bash .ci/run  # installs what is missing, runs make check, prints the open items
```

`make check` runs the project's own tests (`tclsh tests/run.tcl`) and then
`signoff run` on every configuration in `signoff/`. `make tt`, `make ss_cold`
and `make ff_hot` run every bench at one corner.

`signoff` is the project's sign-off tool and is required. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failure stands in `signoff/pending`. The locked limits in
`signoff/guro.limits.toml` are a copy of the lock and are never edited here.

The longest single run is the `cycle` bench (whole circuit, 8 us of RF at
the typical corner, about 19 minutes of one core in the CI run).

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
