Design review
=============

The plan of tafmon was reviewed before any circuit was designed, by reviewers
who had only the requirements and the plan. Each finding below was worked
through a concrete case, and the plan carries its fix. A second reading of the
plan later added the cases R2-1 to R2-3, and a review of the whole circuit on
the schematic (CI run of 141cddb) added R3-1 to R3-8. A review of the drawn
core, the model, the logic and the datasheet, with stimuli that the benches did
not contain, added R4-1 to R4-13, and a review of the plan's changes for them
added P4-1 to P4-5. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A threshold read from a 10 mV/us ramp lags by 10 to 45 mV. At tt,
       code 31, a 1 us first-stage pole turns the true 51.3 mV hysteresis into
       63 mV, the trimmed threshold reads up to 17 mV low, and the dip steps
       56 to 90 mV below threshold instead of 50.
     - serious
     - No ramp is read as a threshold. The falling threshold is bisected on
       operating points in test mode, and the rising one on short transients
       that approach each level from below and hold it for 8 us. A bisection
       whose bracket holds no crossing fails. DC sweeps were the first plan,
       but the kit's ngspice settings solve every sweep point afresh, so a
       sweep keeps no hysteresis state.
     - Extraction tests (late and missing crossings); ``hyst``, ``dip`` and
       ``trim`` benches.
   * - DR2
     - With 8 cycles a bit at 1 MHz an unresolved trial keeps the previous
       decision. At ss, 27 C, a sample whose untrimmed threshold is 1.6025 V
       keeps code 24 and ends 14 mV high, 17.8 mV with drift.
     - serious
     - The comparator resolves 0.6 mV at its input within 4 us from either
       saturated state, and the search waits 16 cycles a bit.
     - ``comparator`` bench (resolve time); ``trim`` bench checks the found
       code against both neighbours (``trim.code_error``).
   * - DR3
     - The delay's discharge lasted only while ``ok`` was low. A 0.2 us low
       pulse on ``ok`` left the capacitor at 0.62 V, and the next release
       came after about 10 us instead of 30.
     - serious
     - A fall of ``ok`` sets a discharge that holds until the capacitor is
       below about 0.1 V.
     - ``delay`` bench (short pulse); ``macro`` bench dips of 0.3, 1, 3 and
       20 us, each recovery held to the full delay (rows ``function_tt`` and
       ``function``).
   * - DR4
     - res_high_po heads, bodies and widths move apart over the resistor
       corners. Mixed widths gave a 4.02 to 4.05 mV step at ss, −40 C and a
       59.5 mV half span at ff, 85 C.
     - minor
     - Every divider piece is drawn at one width, as equal straight pieces,
       with the segment lengths graded from the kit model, heads included.
     - ``divider`` bench at every corner and at the crossings.
   * - DR5
     - The kit note gave the res_high_po head at each end; the model has one
       head of 345.8/(w_eff + 0.156) ohm for the whole device. Segments sized
       from the note came out two thirds of a segment off at 0.35 um.
     - minor
     - The divider generator sizes from the model's single head.
     - ``divider`` bench.
   * - DR6
     - The hysteresis depends on the code, and code 31 untrimmed rises at
       about 1.73 V, above the ss_cold supply of 1.71 V, so a bench that
       stops at the corner's supply finds no crossing.
     - minor
     - Hysteresis budgets per code; every threshold sweep reaches 1.98 V.
     - ``hyst`` bench at codes 0, 16 and 31; ``trim`` bench at code 31.
   * - DR7
     - The Widlar budget left out M2's body effect: I·Rs is 64 to 69 mV, so
       the current is 0.44 to 0.48 uA at tt and the delay moves to 24 to
       57 us.
     - minor
     - Budgets updated, and the delay capacitor is sized on the simulated
       current.
     - ``bias`` and ``ramp`` benches (row ``ramp_release``).
   * - R2-1
     - At ss, −40 C, released at 1.71 V, the supply collapses to 0.5 V in
       100 ns for 20 us. The bias is lost within 35 ns, nothing forces ``ok``
       low, and the charging PMOS and its well diode leave about 1 V on the
       delay capacitor, so reset can stay released through the collapse.
     - serious
     - The delay block has a collapse guard on its own 0.5 pF reservoir.
       When vdd falls 0.5 V below the reservoir, an lvt PMOS raises ``kill``,
       which empties the capacitor, sets the discharge latch and pulls
       ``rst_n`` low without bias. The Schmitt trigger's PMOS pair is lvt, so
       an empty capacitor holds reset from 0.5 V on the return. The macro
       bench adds fast collapses to 0.9, 0.5 and 0 V.
     - ``macro`` bench, figure ``macro.collapse_missed`` (row
       ``collapse_recovery`` of the project's configuration); ``delay`` bench
       collapses with ``ok`` high and with ``ok`` low.
   * - R2-2
     - The trim and dip rows are binding with the extracted core, but their
       benches simulate the schematic. A layout that slows the comparator from
       2 to 4.5 us passes the core row and the schematic dip bench, while the
       real macro asserts after 5.2 us.
     - serious
     - Once the core is drawn, the trim and dip benches take its extracted
       netlist in place of the schematic comparator and bias, and fail when it
       is missing.
     - Not built yet; listed in ``signoff/pending``.
   * - R2-3
     - A trim spare taken as min(Vth(16) − Vth(0), Vth(31) − Vth(16)) reads
       about 59 mV whatever the offset. A sample 50 mV high passes with a true
       spare of 11 mV.
     - serious
     - ``trim.spare_mv`` is min(1.620 V − Vth(0), Vth(31) − 1.620 V) on each
       sample.
     - Extraction tests with 50 mV of offset of each sign; ``trim`` bench.
   * - R3-1
     - At ss, −40 C, code 16, released at 1.71 V, a fall to 0.9 V in 0.4 to
       1.2 us, held 20 us, left ``rst_n`` released. The bias is lost near
       1.35 V, before the comparator (0.75 us at 50 mV of overdrive) has
       tripped, so ``vdd_ok`` froze high, and the collapse guard's ``keep``
       followed any fall slower than about 2 V/us.
     - serious
     - A bias-loss detector in the delay block: one bias unit on ``nbias``
       sinks against an lvt pull-up gated by ``pbias``. When the bias
       collapses the pull-up wins, and the node ``lost`` sets the discharge
       latch and pulls ``rst_n`` low without help from the bias. It costs
       about 0.15 uA.
     - ``brownout`` bench, falls of 0.1 to 10 us to 1.5, 0.9, 0.5 and 0 V
       (row ``brownout`` at every corner); fault ``brownout_detector``.
   * - R3-2
     - The macro bench read an event as good when neither ``vdd_ok`` nor
       ``rst_n`` fell, so a comparator that never trips passed the 20 us dip
       to 1.50 V.
     - serious
     - Each event's level and length decide whether it must assert (a level
       at least 50 mV below the lowest trimmed threshold, 1.605 V, held at
       least 1 us, or a collapse). The 20, 3 and 1 us dips must assert and
       then release after the full delay.
     - Extraction tests on a synthetic raw file with a silent 20 us dip, an
       early release and a short unasserted trip, each of which must count a
       miss; ``macro`` bench (rows ``function_tt`` and ``function``).
   * - R3-3
     - The schematics were netlists drawn as labelled pins, typed out by a
       small schematic writer, so the pair, mirrors and latch could not be
       seen.
     - serious
     - The comparator, bias and delay are drawn by hand with wires, in
       signal-flow order with the size notes beside the devices. The writer
       is gone. Only the divider's regular string and tap tree keep a script.
       The estimated wire loads inside the two drawn cells are gone, because
       their extracted netlists carry the real capacitance.
     - Sorted device comparisons of the old and new netlists (equal apart
       from the R3-1 and R3-4 changes and the removed loads); LVS of the
       drawn cells.
   * - R3-4
     - The start-up branch leaked 9.45 nA into ``nbias`` at ff_hot, raising
       the Widlar current by 2.2 %, and no row would see a start-up that stays
       on.
     - minor
     - The start-up stack returns through a 10/1 diode of its own to vss
       instead of into ``nbias``. The injector's current after settling is
       about 2 pA at every corner.
     - ``startup`` bench, row ``startup_leak`` (at most 10 nA, every corner).
   * - R3-5
     - The macro bench trimmed at the corner's temperature, so at ss_cold the
       search ran at −40 C.
     - minor
     - The search runs at 27 C in its own ngspice run, and the events ride at
       the corner's temperature with the found code on the fuse pins.
     - ``macro`` bench, which fails unless the logs show the search at 27 C
       and the events at the corner's temperature.
   * - R3-6
     - The threshold's noise was not stated, although a hand estimate gave
       0.1 to 0.2 mV rms at the supply against the 0.3 mV resolution of the
       trim figures.
     - minor
     - ``.noise`` of the divider and comparator at the trip, referred to the
       supply. The kit's res_high_po is noisy in ngspice, and KLU has no noise
       analysis, so the bench uses the sparse solver.
     - ``noise`` bench; figures in the README.
   * - R3-7
     - The start-up and bias benches hung the bias's loads on an ideal source
       at the corner's supply while the bias's own supply ramped from 0 V.
     - minor
     - The loads hang on the ramping supply in the bias, start-up and delay
       benches.
     - ``bias``, ``startup`` and ``delay`` benches.
   * - R3-8
     - The latch flip under trapezoidal integration at 100 ns had been judged
       a numerical artefact without a record.
     - minor
     - The check is recorded in the failure log, and one small-step
       trapezoidal run of a dip stays among the benches.
     - ``trapezoid`` bench, row ``trapezoid_release``.
   * - R4-1
     - A reset runt during a fast brown-out. At tt and ff_hot, code 16, a fall
       from the corner supply to 0.9 V in 0.4 us pulled ``rst_n`` low, and it
       came back at the full supply for 0.03 to 0.2 us when the collapse
       guard let go, before the comparator or the bias-loss detector took
       over.
     - serious
     - The output stage is held asserted while the discharge latch is set
       (MWP in series with the last stage's pull-up, MWN on ``discharge``),
       so ``rst_n`` cannot rise until the latch is cleared.
     - ``brownout`` bench, falls of 0.3 to 0.5 us to 0.9 V (row ``brownout``
       at every corner); fault ``output_hold``, which leaves the hold out
       and misses three falls at tt and ff_hot.
   * - R4-2
     - The brownout verdict missed that runt. It read ``rst_n`` only from
       5 us after the crossing and only its first release after the return.
     - serious
     - The verdict (tcl/events.tcl) counts every rise of ``rst_n`` above half
       the supply over the whole of each event while the supply is above
       0.8 V. An event with more than one release, or a release sooner than
       0.9 of the full delay after the return trip, is missed, and ``vdd_ok``
       must be low wherever reset is held.
     - Extraction tests with a 0.15 us runt, releases 20 and 40 us after the
       return and ``vdd_ok`` left high, each of which must count a miss.
   * - R4-3
     - The search kept the largest code at or below 1.620 V, so it ended half
       a step low: trimmed error −4.01 to +0.13 mV over 30 seeds a corner.
     - serious
     - A centring piece at the bottom of the string, shorted by an NMOS while
       ``centre`` is low, raises the ratio by about half a step. The trim
       logic drives ``centre`` high in test mode, so the search ends on the
       code whose falling threshold is nearest 1.620 V. ``trim.code_error``
       judges the nearest code within 0.3 mV.
     - ``divider`` bench (``centre_share`` at codes 0, 16 and 31, row
       ``centre_offset``); ``trim`` bench (rows ``trim_code`` and
       ``vth_trimmed_centred``); runs/mismatch.md.
   * - R4-4
     - The trim logic searched in normal mode: with ``rst_n`` released and the
       clock running, ``done`` rose and ``fuse_code`` changed six times.
     - serious
     - The search is held in reset whenever ``test_mode`` is low. ``done``
       stays low, ``fuse_code`` at its reset value and ``centre`` low, and
       ``trim`` follows the fuse word. The logic lost its ``rst_n`` port.
     - ``reset`` bench, row ``reset_idle`` (120 cycles in normal mode with
       ``vdd_ok`` toggling and the fuse word changed); logic bench cases
       ``idle_blank``, ``idle_word`` and ``test_mode_dropped``; fault
       ``search_in_normal_mode``.
   * - R4-5
     - The model was judged at code 16 only, with a limit wider than a step,
       its timing was never compared, and its default parameters gave every
       code the same ratio.
     - serious
     - The model carries the centred ratio, the divider tap's lag, the delay
       from ``ok`` to ``rst_n`` and the comparator's faster decision while the
       supply falls, each measured by the model bench on the blocks at its
       corner, and its defaults are the typical corner's. The wrapper that
       binds a corner's package lies beside it in model/.
     - Rows ``model_vth0``, ``model_vth16``, ``model_vth31`` and
       ``model_rise`` (1 mV), ``model_delay`` (5 %) and ``model_assert``
       (20 %) at every corner; an extraction test that the defaults are the
       typical package. CI run of 696fd07: worst 0.081 mV, 0.075 mV, 0.33 %
       and 13.4 % (ff_hot).
   * - R4-6
     - Nothing checked the common-centroid placement, and the one layout fault
       is a wiring slip that LVS catches.
     - serious
     - Left to the drawing of the whole macro, which will carry a placement
       check read from the extraction.
     - Open item ``placement_check`` in signoff/pending.
   * - R4-7
     - The datasheet said nothing of the reference, which sets the threshold,
       and lacked the absolute maximum ratings, current over corners, area,
       input loads, fuse bit order and trim timing.
     - serious (product)
     - Left to the datasheet's integration section, not yet written.
       The README states what the reference guard does not catch.
     - Open item ``datasheet_integration`` in signoff/pending.
   * - R4-8
     - Reset was released while the reference was absent and never asserted
       after it.
     - serious (product)
     - A reference guard in the delay block: an NMOS with its gate on
       ``vref`` against a pull-up of one bias unit sets the discharge latch
       and holds ``vdd_ok`` low while ``vref`` is below its presence level,
       so the full delay is counted from the reference's arrival. ``vref``
       sees one gate only. ``vdd_ok`` is a gate after the comparator.
     - ``reference`` bench (rows ``reference`` and ``reference_level`` at
       every corner); fault ``reference_guard``.
   * - R4-9
     - ``vdd_ok`` was undefined below the bias-loss level and pulsed high
       from 12.5 to 14.0 us of a 20 us power-up at ss_cold.
     - minor
     - ``vdd_ok`` is the NOR of the inverted comparator output, ``lost`` and
       the guard's ``armed_n``, and a pull-down on the collapse guard's
       ``kill`` empties it once the supply is too low for the gate.
     - ``brownout`` bench, which judges ``vdd_ok`` in every held window and
       over a 20 us power-up.
   * - R4-10
     - The ramp bench's ``hold_from_v`` printed the bench's floor, 0.500 V.
     - minor
     - It is now the highest supply before the trip at which ``rst_n`` is
       above a tenth of the supply, or 0 V when reset is held from the start.
     - ``ramp`` bench (row ``ramp_hold``).
   * - R4-11
     - The reset delay had 2 to 5 us left at the ends of its window off the
       ramp bench's case (55.0 us at ss_cold after a step to 1.98 V).
     - minor
     - A sense stage (an lvt PMOS with its gate on the ramp against an
       ``nbias`` sink) trips once the ramp is a Vsg below the supply, which
       is largest where the current is least, so the corners draw together.
       The capacitor is 52 × 52 um. A keeper holds the sense output from the
       release until the latch discharges, because a dip too short for the
       comparator pulled the ramp below the sense level (failure log).
     - ``release`` bench (row ``release``, steps in 10 ns and ramps over
       1 ms to 1.71 and 1.98 V, every corner): 22.63 to 48.43 us in the CI
       run of 696fd07; ``release_slow`` bench (100 ms ramps,
       runs/release_slow.md, on c17f2c9 before the keeper).
   * - R4-12
     - Smaller layout points: no end dummies on Rs or the comparator's load
       mirror, one PMOS 14.4 um from the n-tap strip, metal2 over the pair.
     - minor
     - Left to the next drawing of the cells, with the whole macro.
     - Open item ``layout_points`` in signoff/pending.
   * - R4-13
     - The delay's spread under mismatch left no margin: 30 seeds at ss_cold
       gave a mean + 3 sigma of 59.5 us on the 1.8 V ramp, before a step to
       1.98 V adds about 4 us.
     - moderate
     - The charging mirror is drawn on four units' area, and the sense stage
       of R4-11 narrows the corners.
     - ``make mismatch``: the release bench at ss_cold and ff_hot with 30
       seeds, mean ± 3 sigma against the window (runs/mismatch.md on
       44a6854): 20.43 to 55.28 us, at least 4.72 us inside the window.
   * - R5-1
     - At ff, −40 C, a fall from 1.98 to 1.71 V in 10 to 300 ns asserted
       reset: the bias-loss detector's pull-up carried 0.62 of its sink.
     - serious
     - Sink of two bias units.
     - Row ``ride_through``, −40 and 85 C.
   * - R5-2
     - The datasheet bounded every seed's drift from three seeds a corner and
       gave no simulator settings.
     - minor
     - Drift claim narrowed to the record; Gear at steps of at most 100 ns
       stated.
     - Datasheet, Operating conditions and Electrical characteristics.
   * - R5-3
     - At ss, −40 C, falls to 0.80 and 0.85 V in 1.2 to 2.2 us asserted reset
       after up to 8.9 us: ``nbias`` kept the detector's sink on after the
       bias stopped.
     - serious
     - Headroom leg on ``lost``.
     - Row ``bias_loss_falls``; fault ``headroom_leg``.
   * - P4-1
     - A half-step piece switched by ``test_mode`` would move the falling
       threshold of every bench that reads it in test mode, by 1.70 to
       2.24 mV.
     - serious
     - The piece has its own pin, ``centre``. Every bench reads the falling
       threshold with ``centre`` low, and only the trim logic drives it.
     - ``divider`` bench, which reads both states; ``model`` rows at codes 0,
       16 and 31.
   * - P4-2
     - A resistor at the bottom moves the threshold by (1 − k) of what it does
       at the tap, so half a segment there gives 0.75 mV, not 1.97 mV.
     - serious
     - The piece is sized on the mean of the string's end ratios with the
       switch's on-resistance: 0.43 to 0.57 of the local step at every
       corner.
     - Row ``centre_offset`` (0.4 to 0.6 of the local step, every corner).
   * - P4-3
     - Without a centred ratio in the model the logic bench and the yield run
       would still do the old search.
     - serious
     - The model bench reads k_c(code) from the divider bench's centred lines
       and writes it to the corner's package; the logic bench and ``make
       yield`` search on it.
     - Logic bench (nearest-code answers), fault ``trim_centre_held_low``;
       ``make yield``.
   * - P4-4
     - Holding ``vdd_ok`` low through ``ok`` would fight the comparator's
       output stage, which at fs either loses or draws about 250 uA.
     - moderate
     - ``vdd_ok`` is driven by a gate after the comparator.
     - ``reference`` and ``brownout`` benches, which read ``vdd_ok``.
   * - P4-5
     - A capacitor alone could leave at most 2.95 us at each end of the 15 to
       60 us window.
     - moderate
     - The spread is reduced by the sense stage of R4-11. The smallest
       margin of a nominal case is 6.96 us (ff_hot, 100 ms ramp), and under
       mismatch 4.72 us at mean + 3 sigma (ss_cold, step to 1.98 V).
     - ``release`` bench and ``release_slow`` record.
