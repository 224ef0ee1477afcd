.. ==============================================================================
.. design_review.rst: faults found in the plan and their fixes
.. ==============================================================================

Design review
=============

1 Method
--------

The plan was read by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and with
small behavioural loop models, recomputed its budgets, and reported only faults that
they could show with a failing case. A second reading of the plan and the
specification added the cases of section 3, which were likewise found by reading and
arithmetic. No limit of the specification was changed by either.

The status column says what covers each case now. "Open" means the part that carries
the fix is not built yet, and the case stands in ``signoff/pending``.

2 Findings of the first review
------------------------------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Band search counting ``div_clk`` over 64 cycles resolves 62.5 MHz and ends up to
       one band off, outside the fine reach of 8.2 MHz, so the loop never locks.
     - High
     - Count DCO/4 edges (Gray count plus the Johnson state) over 256 cycles, take the
       nearer of the two final bands, preset the fine code from the remaining count.
     - Open: band search and the model lock-time row are not built.
   * - 2
     - ACQUIRE ends after 8 flagged cycles during a normal pull-in, and a stuck fine
       code loops BAND and ACQUIRE for ever with neither ``locked`` nor ``cal_fail``.
     - High
     - Loss-of-lock monitor armed in TRACK only, 4096-cycle limits on ACQUIRE and NORM,
       retry from the neighbouring band, ``cal_fail`` after three attempts.
     - Open: the sequencer and its calibration-failure case are not built.
   * - 3
     - With 15.8 fF coarse units the fine span falls to 1.23 bands at the slow corner.
     - High
     - Coarse unit of 13.5 fF, giving about 1.6 bands at tt and 1.46 at slow. The
       built bank has 12.3 fF units, because the oscillating tank reads a larger step
       than small-signal analysis, and the fine array was enlarged until the span held.
     - DCO bench at tt, slow and fast: fine span 1.42 to 1.54 bands, overlap 0.40 to
       0.42 band (schematic).
   * - 4
     - Temperature drift after lock walks the fine code into a rail and forces a full
       re-search.
     - High
     - Band hop in TRACK when the fine code leaves 64 ± 46.
     - Open: band hopping and the temperature ramp of the model are not built.
   * - 5
     - NORM impulses clip at the fine rails, so the gain scale reads high and the
       bandwidth lands at 1.63 MHz.
     - Medium to high
     - Correlate with the step actually applied, impulses aimed away from the rail.
     - Open: NORM is not built (see also case 2 of section 3).
   * - 6
     - The loop bench repeating the model bench's measurements runs 40 minutes a
       corner, and presets taken at another time step start 40 fine LSB off.
     - High
     - The loop bench measures only the fine step and TDC step, presets come from a
       DCO run at the deck's own step, ``minutes`` is set on each bench.
     - Loop bench at every corner: presets from oscillator runs at 5 ps, fine and
       TDC steps measured in the bench, whole deck about 18 CPU-minutes at tt.
   * - 7
     - A 3.0 mA tail gives 0.63 V peak differential, not 0.8 to 1.2 V.
     - Medium
     - 4.5 mA tail, at least 0.7 V peak at every corner.
     - DCO bench row ``dco_swing``: 0.76 to 1.08 V peak at tt, slow and fast.
   * - 8
     - Skew between fine bits of 0.47 ns gives a reference spur near -40 dBc.
     - Medium
     - Each driver sized to its bit's load, skew at most 0.15 ns at slow.
     - Fine-array bench: skew 43 to 87 ps at tt, slow and fast. The spur bench is
       open.
   * - 9
     - The transistor loop deck starts with the divider in an arbitrary state, outside
       the TDC range.
     - Medium
     - ``.ic`` on every divider and retiming node, the reference aligned to the first
       divided edge, the deck fails on a flag before the reference step.
     - Loop bench (``lock_typical``, ``lock_corners``): the first divided edge lands
       within 1 ps of the reference edge at tt.
   * - 10
     - ACQUIRE needs 22 to 41 µs for a 6 to 7.5 MHz residual against 15 µs allowed.
     - Medium
     - Residual cut to about 2 MHz by finding 1, ACQUIRE budgeted at 25 µs.
     - Open: the model lock-time row is not built.

3 Cases of the second reading
-----------------------------

The cases of the second reading are listed in the following table. Where the part
that carries the fix is not built yet, the rule is written into that part's entry
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Zero phase error lies inside code 4, so in TRACK the phase wanders across one
       TDC step (17 ps at slow, 4.9 ps rms if spread evenly) while a linear model
       assumes white quantization noise. Supply ripple inside the dead zone is not
       corrected either.
     - High
     - A known sub-LSB dither ahead of the TDC, subtracted in the logic, and jitter
       figures from time-domain model runs that include the real quantizer.
     - Open: the model and the jitter rows are not built.
   * - 2
     - A one-cycle NORM impulse of 16 LSB moves the phase by 4.2 ps, less than one TDC
       step, so the measured gain is zero or about three times high and still meets
       the 3% convergence test.
     - High
     - Hold a fine-code offset in both directions with the PI loop frozen until the
       phase crosses about six codes, and take the gain from the crossing times.
     - Open: NORM is not built.
   * - 3
     - The Johnson state and the Gray count are synchronised apart, so a sample at the
       wrap reads a count 8 low and BAND can pick a band 1.5 bands off.
     - High
     - Gray counters on both ``div_clk`` edges, the sampled Johnson state selecting the
       one that is not changing, and real divider delays in the logic bench.
     - Open: the frequency counter is not built.
   * - 4
     - The band step taken from 1.95 MHz counts can be 12 LSB off, so a band hop in
       TRACK leaves a phase excursion of about 56 ps, beyond the TDC range.
     - Medium
     - Trial hop during NORM, with its fine-code offset corrected from the TDC drift
       and stored for later hops.
     - Open: band hopping is not built.
   * - 5
     - After ``en`` drops without ``rst_n``, the TSPC flops leak into an illegal
       Johnson state, and a plain four-flop counter circulates there for ever.
     - High
     - ``tspc_div8`` gates its feedback so every illegal state returns to the legal
       cycle; the sequencer is to hold the divider in reset until the DCO has settled.
     - Divider bench: every illegal state reaches the legal cycle within 5 clocks at
       tt, slow and fast. The sequencer part is open.
   * - 6
     - ``step_mismatch_pct`` as the rms difference over 48 cycles divided by the full
       40 ps reads about 13% for a factor of 2 in loop gain, and passes.
     - High
     - Divide the rms difference by the rms of the model's own phase-error response
       over the same cycles, which reads about 55% for that case.
     - Open: the model is not built, so the loop bench prints no
       ``step_mismatch_pct`` yet.
