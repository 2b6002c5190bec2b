Design review
=============

The plan of tafmon was reviewed before any circuit was designed, by reviewers
who had only the requirements and the plan. Each finding below was worked
through a concrete case, and the plan carries its fix. A second reading of the
plan later added the cases R2-1 to R2-3. No limit of the specification was
eased for any of them.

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
