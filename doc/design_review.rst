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
specification added the cases of section 3, and a third reading of the revised logic,
model and budgets added those of section 4. Both were likewise found by reading and
arithmetic with small loop models at the reference rate. No limit of the
specification was changed by any of them.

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
     - Logic bench: cold starts on the band tables of tt, slow and fast and two
       cases with the target on a band edge lock in 41 to 51 µs. Model bench:
       ``lock_time`` at tt, slow and fast (44 to 49 µs, model).
   * - 2
     - ACQUIRE ends after 8 flagged cycles during a normal pull-in, and a stuck fine
       code loops BAND and ACQUIRE for ever with neither ``locked`` nor ``cal_fail``.
     - High
     - Loss-of-lock monitor armed in TRACK only, 4096-cycle limits on ACQUIRE and NORM,
       retry from the neighbouring band, ``cal_fail`` after three attempts.
     - Logic bench: a target above or below every band sets ``cal_fail`` after
       3250 cycles (limit 4096), and a stuck fine MSB after three attempts and
       16,722 cycles (limit 45,000).
   * - 3
     - With 15.8 fF coarse units the fine span falls to 1.23 bands at the slow corner.
     - High
     - Coarse unit of 13.5 fF, giving about 1.6 bands at tt and 1.46 at slow. The
       built bank has 12.3 fF units, because the oscillating tank reads a larger step
       than small-signal analysis, and the fine array was enlarged until the span held.
     - DCO bench at tt, slow and fast on the extracted banks: fine span 1.49 to 1.71
       bands, overlap 0.35 to 0.63 band.
   * - 4
     - Temperature drift after lock walks the fine code into a rail and forces a full
       re-search.
     - High
     - Band hop in TRACK when the fine code leaves 64 ± 46.
     - Logic bench: a −40 to 125 °C ramp in TRACK with −120 kHz/K holds lock
       through two hops. Model bench at tt: the ramp on the schematic's own
       coefficient holds lock, but that coefficient is 0.6 kHz/K, so no hop occurs.
   * - 5
     - NORM impulses clip at the fine rails, so the gain scale reads high and the
       bandwidth lands at 1.63 MHz.
     - Medium to high
     - Correlate with the step actually applied, impulses aimed away from the rail.
     - NORM now holds offsets away from the nearer rail (case 2 of section 3).
       Logic bench: lock codes 20 to 108 give a gain scale within 3.3% of the
       plant. Model bench: ``bandwidth`` 0.97 to 1.01 MHz at every corner (model).
   * - 6
     - The loop bench repeating the model bench's measurements runs 40 minutes a
       corner, and presets taken at another time step start 40 fine LSB off.
     - High
     - The loop bench measures only the fine step and TDC step, presets come from a
       DCO run at the deck's own step, ``minutes`` is set on each bench.
     - Loop bench at every corner: presets from oscillator runs at 5 ps, fine and
       TDC steps measured in the bench, 8 cycles before the step and 24 after.
       The bench takes 1258, 1411 and 1563 CPU-s at tt, slow and fast against a
       budget of 900 (open, ``loop_cpu``).
   * - 7
     - A 3.0 mA tail gives 0.63 V peak differential, not 0.8 to 1.2 V.
     - Medium
     - 4.5 mA tail, at least 0.7 V peak at every corner. Raised to 5.0 mA for the
       extracted banks.
     - DCO bench row ``dco_swing``: 0.74 to 1.01 V peak at tt, slow and fast on the
       extracted banks.
   * - 8
     - Skew between fine bits of 0.47 ns gives a reference spur near -40 dBc.
     - Medium
     - Each driver sized to its bit's load, skew at most 0.15 ns at slow.
     - Fine-array bench: skew 43 to 87 ps at tt, slow and fast. Spur bench
       ``ref_spur``: −61.5, −60.2 and −59.8 dBc at tt, slow and fast, with fine-bit
       skew 64 to 127 ps (banks extracted).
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
     - Model bench ``lock_time``: worst of three cold starts 44 to 49 µs at every
       corner (model, RTL in Icarus).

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
     - Dither cell of one TDC step ahead of the TDC (span 1.005 to 1.033 steps at
       tt, slow and fast, TDC bench). Model bench ``jitter`` at slow 0.60 ps, an
       estimate, against 3.46 ps for the quantizer without dither (a deterministic
       pattern). Lock transients at tt with and without dither in ``doc/plots/``.
   * - 2
     - A one-cycle NORM impulse of 16 LSB moves the phase by 4.2 ps, less than one TDC
       step, so the measured gain is zero or about three times high and still meets
       the 3% convergence test.
     - High
     - Hold a fine-code offset in both directions with the PI loop frozen until the
       phase crosses about six codes, and take the gain from the crossing times.
     - Logic bench: every cold start checks the NORM gain scale against the
       plant's own 1/g within 10%.
   * - 3
     - The Johnson state and the Gray count are synchronised apart, so a sample at the
       wrap reads a count 8 low and BAND can pick a band 1.5 bands off.
     - High
     - Gray counters on both ``div_clk`` edges, the sampled Johnson state selecting the
       one that is not changing, and real divider delays in the logic bench.
     - Logic bench case ``johnson_wrap``: no count error with ``div_clk`` 0.4 to
       1.5 ns after the Johnson transition. The fault ``logic_gray_rising`` (both
       counters on one edge) reads 8 counts off and is caught.
   * - 4
     - The band step taken from 1.95 MHz counts can be 12 LSB off, so a band hop in
       TRACK leaves a phase excursion of about 56 ps, beyond the TDC range.
     - Medium
     - The band step is measured in fine LSB by HOPCAL (section 4, case B1).
     - Logic bench: every cold start checks the HOPCAL band step against the plant
       within 4 LSB, and the temperature ramp holds lock through its hops.
   * - 5
     - After ``en`` drops without ``rst_n``, the TSPC flops leak into an illegal
       Johnson state, and a plain four-flop counter circulates there for ever.
     - High
     - ``tspc_div8`` gates its feedback so every illegal state returns to the legal
       cycle; the sequencer is to hold the divider in reset until the DCO has settled.
     - Divider bench: every illegal state reaches the legal cycle within 5 clocks at
       tt, slow, fast and the four crossings. Logic bench case ``restart_illegal``:
       en dropped and raised with the divider left at 0100 relocks.
   * - 6
     - ``step_mismatch_pct`` as the rms difference over 48 cycles divided by the full
       40 ps reads about 13% for a factor of 2 in loop gain, and passes.
     - High
     - Divide the rms difference by the rms of the model's own phase-error response
       over the same cycles, which reads about 55% for that case.
     - ``tests/test_model_agreement.py``: a half-gain response reads 56%. The loop
       bench prints ``step_mismatch_pct`` at tt, slow and fast (``model_agreement``).

4 Findings of the third reading
-------------------------------

The findings of the third reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With a band step of 87 LSB no lock code from 40 to 87 has the same frequency
       in the neighbouring band, so a closed-loop trial hop cannot finish and a good
       part ends in ``cal_fail``.
     - High
     - HOPCAL measures the band step open loop with the integrator frozen, from the
       phase drift after a coarse step and a counted fine move. The hop window is
       64 ± (B/2 + 8).
     - Logic bench: lock codes 20, 40, 64, 90 and 108 with a band step of 89 LSB all
       lock, with the measured step within 1.4 LSB.
   * - B2
     - Delaying ``ref_clk`` by d/8 lowers q by d/8, so e = q − 4 − d/8 doubles the
       dither instead of removing it.
     - High
     - e = q − 4 + d/8, with the sign as ``DitherSign`` in ``rtl/khuren_pkg.sv``,
       which the model reads.
     - Logic bench case ``dither_mean``: the divided edge held at four lags, mean e
       within 0.020 step of the lag. The model reads 2.7 ps of jitter at slow with
       the sign reversed.
   * - B3
     - ACQUIRE ends while still slewing, so NORM starts with up to 14 LSB of
       frequency error and times out.
     - High
     - ACQUIRE ends after 256 cycles with \|e\| ≤ 1 and freezes the integrator at
       its mean; NORM uses offsets away from the nearer rail.
     - Logic bench near-rail cases and model bench ``lock_time`` at every corner.
   * - B4
     - Two identical quantized loops started within one TDC step differ by a median
       of 8%, so the agreement figure fails with a perfect model.
     - Medium
     - The model starts from the deck's first divided-edge offset, preset codes,
       integrator and LFSR state, and edge times are compared.
     - Loop bench ``step_mismatch_pct`` at tt, slow and fast.
   * - B5
     - The CPU budget added to 181 CPU-minutes, the fast deck needed operating-point
       retries, and sign-off started the loop last.
     - Medium
     - Operating point at the first attempt, shorter loop deck, faster tdc and dco
       benches, ``minutes`` from measured times, the loop first in the locked rows.
     - CPU seconds of every bench and CI's wall time in the README.

5 Findings of the review of the built IP
----------------------------------------

A review of the landed design, with runs outside the project, raised the cases in
the following table. The status column names the test or run that covers each one.
Cases whose parts are not built yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - vref came from the bias block's Brokaw node, set by the ratio of rhigh to
       rppd, so vdda was 3.1 to 8.9% off at the crossings, and a start-up current
       set from vin was never switched off and cost margin and rejection at
       fast_hot_low and ss_bcs.
     - High
     - A bandgap of the regulator's own on vin (``circuits/bandgap.sp``), every
       resistor rppd, a start-up that turns off once vb is up, and a soft-started
       and filtered reference, so no start-up current flows once vdda is up.
     - Rows ``regulator_level``, ``bandgap_level`` and ``bandgap_startup`` at tt, slow
       and fast, and ``crossing_level``, ``crossing_margin``, ``crossing_psrr_low``,
       ``crossing_psrr_high``, ``crossing_peak`` and ``crossing_bandgap_level`` from the
       crossings bench over slow_cold, fast_hot_low, ss_bcs and ff_wcs.
   * - C2
     - The error amplifier was one stage with a lead-lag network, which capped the
       rejection at about -22 dB at slow.
     - High
     - A two-stage amplifier biased from a constant-gm cell on vin, with its Miller
       capacitor and rppd zero-nulling resistor between its stages, driving the
       cascoded driver into the diode on vin.
     - Rows ``regulator_psrr_low``, ``regulator_psrr_high`` and ``regulator_margin`` at
       tt, slow and fast, and the crossing rows above. The fault
       ``regulator_filter_switch`` must move ``regulator_psrr_low``.
   * - C5
     - Switching 14 mA of vdda load with 1 µs edges took vdda to 2.27 V and, on
       release, to 2.92 V.
     - High
     - Soft enables of the bias block's outputs (in over about 0.8 µs, out over about
       1.5 µs) and of the DCO tail, and an over-voltage clamp at +2.5% that sinks up
       to 2.5 mA.
     - Rows ``regulator_load_low`` and ``regulator_load_high`` from the regulator
       bench's load testbench at tt, slow and fast (the sequencer's BIAS and DCO
       enables, a release, and en falling with the loads on).
   * - C3
     - The PI filter decides within half a cycle and misses setup at slow.
     - High
     - The filter registers q, early and late at the falling edge that samples
       them and forms the code from those registers in the next cycle with plain
       adders. Kp and Ki are formed serially once after NORM and after each
       register write, and the sequencer's filter controls are registered from
       its next state. The model, the co-simulation and the loop bench run with
       the loop delay of 1.5 reference cycles.
     - ``tests/test_pi_filter_equivalence.py`` against the direct form at the new
       latency; rows ``logic_setup``, ``logic_hold``, ``logic_route`` and
       ``logic_power`` from the flow bench; ``bandwidth``, ``peaking`` and
       ``lock_time`` from the model bench and ``model_agreement`` from the loop
       bench at tt, slow and fast. Setup and power of the routed logic and its
       cell count are still open in ``signoff/pending`` (-0.894 ns, 6.02 mW
       and 17,284 cells in the sign-off run of b610a94), and
       ``model_agreement`` reads 10.82, 7.08 and 8.37% with the dithered deck.
   * - C4
     - Every band hop uses the one band step that HOPCAL measured.
     - High
     - A table of 63 entries, one for each boundary, each started at the HOPCAL
       step and written with the integrator's settled change after a hop across
       its boundary. BANDSTEP selects an entry and reads it back.
     - Logic-bench cases ``carry_hops_tt``, ``carry_hops_slow``,
       ``carry_hops_fast`` and ``carry_hops_ff_wcs`` across the carries 15-16,
       31-32 and 47-48 with the dco bench's band tables; the fault
       ``logic_learned_sign``. The first hop across each carry, on the HOPCAL
       step, is a listed miss (``coarse_carry_first_hop`` in ``signoff/pending``)
       because the extracted bank's carries are 30 to 50% light.
   * - C8
     - REG is a blind timer.
     - Medium
     - REG ends once the regulator's pgood has been high for 16 cycles, and
       raises cal_fail after 2048 cycles without it.
     - Logic-bench cases ``pgood_late`` (pgood 1,000 cycles late) and
       ``pgood_never``.
   * - C11
     - A band step larger than the fine span ends in cal_fail.
     - Low
     - The part locks in the band it found, sets STATUS bit 7 (hops not
       available) and raises no cal_fail.
     - Logic-bench case ``bands_apart``.
   * - C9
     - The lock is judged over 16 cycles that hold the step's tail.
     - Medium
     - The deck runs 3 preset cycles and 5 more, steps the reference and runs 48
       cycles more. lock_error_ps is judged over the last 32 cycles, which begin
       16 cycles after the step, and the agreement over the first 24 after it.
     - Rows ``lock_typical`` and ``lock_corners`` from the loop bench at tt,
       slow and fast (3.49, 2.54 and 4.21 ps in runs build/run/lead/loop_*).
   * - C12
     - The loop deck runs nearly without dither.
     - Medium
     - pi_cosim and the model start the LFSR from LfsrTrackSeed, the state 4,096
       steps after its seed.
     - The loop bench compares the deck's dither codes with that sequence at
       every cycle and fails if they part; ``model_agreement`` with them (6.64,
       10.28 and 19.09% in the same runs); ``tests/test_model_constants.py``
       checks the constant.
   * - C6
     - The agreement model takes a parameter from the deck it is judged against.
     - Medium
     - The tdc bench's sweep drives div through a copy of tspc_div8's output
       latch with the loop's div_clk wire, and the loop model takes the edges of
       that sweep unmoved. The shift that would explain the deck's own decisions
       is printed as ``tdc_loop_shift_ps``, a diagnostic only.
     - ``model_agreement`` at tt, slow and fast in the sign-off run of a clean
       clone (section 1.1 of the README); ``tests/test_tdc_output_stage.py`` and
       the model-parameter test of ``tests/test_loop_bench.py``.
   * - C7
     - Ripple on the 1.2 V supply is in no figure.
     - Medium
     - Open. The model bench measures the delay pushing by vdd of ref_buffer,
       the dither, the TDC centre and the divided edge, and the DCO's pushing by
       vdd, and prints ``vdd_jitter_ps``, which misses at every corner. A quiet
       rail, vddq_reg, takes the pushing runs below 0.1 ps but is not yet in
       the benches' decks.
     - ``khuren:spec:vdd_supply_jitter`` and ``vddq_integration`` in
       ``signoff/pending``; attempts 1 and 2 in
       ``doc/failures/vdd-ripple-jitter.md``.
   * - C10
     - CI does not fit a two-core machine.
     - Medium
     - Open. The faults run the logic bench case or the dco bench's fine runs
       that catch them, the flow repairs timing once and pads its cells for pin
       access, and the loop bench finds its codes in fewer runs, but the loop,
       model, dco and spur benches and the flow stay over their budgets.
     - The CPU table of section 1.7 of the README; ``ci_cpu``, ``loop_cpu``,
       ``model_cpu``, ``block_cpu`` and ``flow_cpu`` in ``signoff/pending``.
   * - C13
     - The power row left out the routed logic, about 20 mW.
     - High
     - The loop bench at tt adds it; half the out_buffer current, filter
       products from gain tables and clock gates give 51.25 mW.
     - The ``power`` row; ``doc/failures/power-with-logic.md``.
