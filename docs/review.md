# knurl: the review table

Each finding of the plan's design review (turn 1) with what in knurl shows it closed, or
the part that will close it. "Open" rows also stand in signoff/pending under the part
that closes them. Figures name the run that made them.

| # | finding | status | shown by |
|---|---|---|---|
| 1 | Shadow capture at the falling edge: a latch closing on CLK's own fall misses the 8th arrival | designed in, measurement open | knurl_rdff_1's shadow latch closes on ckd, CLK delayed through two inverters (cd1, ckd in the dict, group dly; cd1 long-L); the schematic-level deck `benches/rdff1_schematic_tt.sp` (tt) shows late D raising ERROR and RESTORE recovering it (it prints err_late_frac = 1, err_ontime_frac = 0.0250906, restore_ok = 1); the capture bench on the extracted netlist `benches/rdff1_margins.sp` and the row rdff1_shadow_captured come with the measurement issue (pending `knurl:spec:rdff1_shadow_captured`) |
| 2 | Workers share one signoff folder | closed for painting | `tests/paint_bounds.tcl` gives every sizing a worker folder of its own, `build/bounds/CELL/CASE`, a project root with its own `signoff/CELL-CASE.toml` (a unique run name), and runs `signoff run` there; the loop's workers (knurl/tune.tcl) follow the same pattern when the optimiser is built (pending `plan:optimiser`) |
| 3 | The band sweep reads a latched dynamic node | open | the stateless DC bench (ERROR held at 0 V, CLK high and low, shadow at 0 and at 1) comes with `benches/rdff1_margins.sp` (pending `knurl:spec:rdff1_det_margin_lo`, `_hi`) |
| 4 | The wrong-phase shadow patch passes; unlabelled inner nets vanish under a layout fault | labels closed, bench open | the painter labels every probe of the dict (`probes {s sh en ckd}`) on metal in the top cell (knurl/paint.tcl, `shapes`, probe labels); the capture bench with D returning after the falling edge comes with the measurement issue (pending `plan:fault:shadow_wrong_phase`) |
| 5 | Bench and figure names differ from the lock | open | the benches print the locked names as fractions of VDD; they come with the measurement issue (pending `knurl:spec:*` rows) |
| 6 | Eight ERROR outputs on one track | closed in the template | `config/slice.tcl` states eight separate tracks ERR0..ERR7 (`slice_tracks`); the slice itself is pending `plan:cell:knurl_slice8` |
| 7 | Characterisation does not fit CI | open | CI does not characterise; `make test` paints and runs `signoff` on committed views only (Makefile); characterisation comes with the views issue (pending `plan:views:liberty`) |
| 8 | A loop point and a tune do not fit their budgets | open | the dict's groups are the coordinates (12 groups in knurl_rdff_1); the loop and its measured point time come with the optimiser (pending `plan:optimiser`) |
| 9 | Each layout fault re-characterises | open | `bin/knurl paint CELL` is the narrow build that a dict or layout fault needs; the faults come with the measurement issue (pending `plan:fault:*`) |
| 10 | Paint at the corners of the bounds is 2^50 sizings | closed | `tests/paint_bounds.tcl` (in `make test`): all minimum, all maximum and four fixed-seed draws, each through `signoff run --only drc,lvs` (all six LVS-clean; their DRC is open only on the latch-up rows LU.2 and LU.3 that signoff/pending lists for the cell; the seed draws found a painter fault, a wider neighbour's diffusion reaching a long-L gate, fixed in `knurl::paint::node_gate_um`); the dict validator refuses bounds wider than the template's widest finger before painting (`tests/dict.test`, dict-finger-*) |
| 11 | The keeper-removed patch passes a clock-stopped hold | open | the running-clock row rdff1_keeper_run is locked; its bench comes with `benches/rdff1_keeper.sp` (pending `knurl:spec:rdff1_keeper_run`, `plan:fault:keeper_removed`) |

The second review's cases are entered in `doc/design_review.rst`, each with its row in
`signoff/pending`.
