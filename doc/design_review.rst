Second review of the plan: cases and where they stand
=====================================================

The cases of the second review of the plan (read from the plan and the specification;
nothing in them was simulated by the review). Each is entered here in short, with what
knurl did. A case whose part is not built yet carries its rule into that part's row on
the open list, ``signoff/pending``, under the key named below. The project's review table
for the first round is ``docs/review.md``.

1. **Shadow hold against the wrong falling edge.** A timing tool checks a Razor D's hold
   against the fall before the launch, so a short path into the shadow window passes with
   about 2.6 ns of slack when it should fail by 2.4 ns. Not built yet: the block and its
   constraints. The rule (an SDC check of each Razor D against the fall after launch,
   positive phase plus shadow hold, with a flop-to-flop case that must fail) stands in
   ``plan:review2:short_path_sdc``.

2. **RESTORE races the delayed shadow clock.** knurl_rgen8 evaluating from the undelayed
   fall can raise RESTORE before another bit's shadow latch has closed on its delayed
   clock, and its release can reopen a latch. Not built yet: knurl_rgen8. The rule (its
   evaluation and output latch wait for every shadow latch's delayed close, at every
   corner; flops and generator benched together for both RESTORE edges) stands in
   ``plan:review2:restore_race``.

3. **Rows pass with one direction of D working.** A dead comparator branch or a lost
   slower D edge passes every behaviour and capture row. Not built yet: the benches. The
   rule (behaviours and each of the 8 shadow arrivals run with D rising and falling, the
   worse printed, an arrival counted only when both directions hold) stands in
   ``plan:review2:both_d_edges``.

4. **No fast-corner Liberty though the short-path budget is worst there.** Not built
   yet: characterisation. The rule (ff Liberty for every cell, knurl_dly_1 included, and
   the block's short-path checks closed at ff too) stands in
   ``plan:review2:ff_liberty``.

5. **CI rebuilds the Liberty before judging it.** Already handled in the build:
   ``make test`` paints the ``.mag`` only and writes no committed view (the LEF goes to
   ``build/paint/`` and ``bin/knurl views``, run by plain ``make``, installs it), then
   ``signoff run`` judges the committed views against the fresh layout, and the
   ``[[rebuilt]]`` entry of ``signoff/knurl.toml`` compares the committed LEF with the
   one just painted. Characterisation, when it comes, belongs to plain ``make``.
