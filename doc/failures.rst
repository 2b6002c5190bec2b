Design failures
===============

Each failure met while the first cut was built, with its cause and the fix
that the design or bench now carries. Figures are from the schematic, at tt
unless a corner is named, from runs of the bench of the block named (the
block benches in benches/, one corner at a time) on the circuit as it stood
when the failure was met; they were not rerun on the final circuit, whose
figures are in the README's results.

Circuits
--------

Comparator offset of 3.7 mV
   The second stage was an lvt 1/0.35 device, whose short-channel threshold
   put its trip point in the low-gain triode region of the cascode load. A
   1/1 device trips within 0.1 V of the mirror's diode node, and the
   systematic offset fell to 0.55 mV.

Comparator offset spread of 2.3 mV sigma
   With 3/4 pair halves and an 8/10 mirror, the lvt PMOS mirror's mismatch was
   as large as the pair's. Pair halves of 6/4 and an 8/14 mirror give 1.2 mV
   sigma over ten seeds.

Comparator resolve time of 2.2 us at tt and 3.2 us at ff_hot
   An 8/20 mirror loaded the diode node. The 8/14 mirror with the larger pair
   resolves 0.6 mV in 1.65 us.

Comparator output high at 0.8 V, ss_cold
   A 1/2 second stage lost to its sink at low supply. The 1/1 device was kept.

Comparator chatter within 1 mV of the trip
   In the macro, with the input held within about 1 mV of the trip in test
   mode, ``vdd_ok`` toggled with a period of about 1.5 us and never settled,
   so the trim search's last decisions depended on the phase of the chatter
   (one tt sample of ten kept a code 0.46 mV above 1.620 V). The second
   stage's rail-to-rail swing kicked the shared ``nbias`` by about 7 mV
   through the 10 um drain overlap of its sink, the tail current followed,
   and the tail kicked the high-impedance tap through the pair's gate
   capacitance and the first-stage output through the slow mirror. The sink
   is now 2/1 and the second stage 1/5, and the ``settle`` bench holds the
   input 0.5 mV on either side of the trip for 40 us with no change of
   ``vdd_ok`` at tt, ss_cold and ff_hot.

Widlar start-up that never let go
   A weak pull-up that was always on drew 0.5 uA and left the injector half
   on, which raised the bias to 0.57 uA. A 100 um stack still leaked 22 to
   85 nA. The start-up now senses the loop through a mirror unit (MP3) against
   a long NMOS pair (MN3A/B), and leaves about 1 pA at tt.

Widlar start-up that never started at ss, −40 C
   A start-up that sensed pbias − nbias through two NMOS stayed off, because
   with the loop off at −40 C pbias sits 0.68 V below vdd. Replaced by the
   arrangement above.

Delay of 40 us
   The Schmitt trigger's upper threshold is about 1.13 V, above the estimate.
   The capacitor went from 63 × 63 to 55 × 55 um (6.1 pF).

Reset left released by a collapse to 0.5 V
   The Schmitt trigger's PMOS stack and its feedback PMOS balance in
   subthreshold, and with the collapse guard pulling only ``released_n`` a
   collapse to 0 V left rst_n floating at 0.21 V. The guard now pulls rst_n
   itself.

Reset released for 70 ns on the return from a collapse
   At ss, −40 C, after a collapse to 0.5 V, rst_n rose for 70 ns at a supply
   of 1.06 V on the way back up. The standard-vt PMOS pair of the Schmitt
   trigger could not set the trigger node on an empty capacitor below about
   1.1 V, and ``ok``, floating at 0.79 V, left the discharge latch unset.
   The Schmitt PMOS pair is now lvt, the guard's ``kill`` also sets the
   discharge latch, and the second output inverter has an lvt PMOS.

Hysteresis 0.5 mV low at code 16
   A 2/0.15 hysteresis switch had 489 ohm on. An 8/0.15 switch gives
   44.8 mV in the divider alone.

Bias-loss detector that fired above the threshold
   The first detector sensed the voltage on ``pbias`` with an NMOS. At ss,
   −40 C, ``pbias`` is only 0.585 V at 1.71 V, so it fired at 1.575 to
   1.67 V, and while it fought the output stage it drew 44 uA. The detector
   now compares currents: one bias unit on ``nbias`` against an lvt pull-up
   gated by ``pbias`` (delay bench and brownout bench, ss_cold).

Bias-loss pull-up that died with the bias
   Regular-vt pull-ups, whether a ``pbias`` mirror or a long device with its
   gate at vss, gave only picoamps at 0.9 V, ss, −40 C, and left ``lost``
   partly charged on falls of 0.4 to 1 us. The lvt 0.42/20 pull-up gated by
   ``pbias`` keeps about 30 nA there (brownout bench, ss_cold).

Start-up current into nbias
   The start-up stack ended on ``nbias``, so its 9.45 nA at ff_hot flowed
   through M1 and raised the Widlar current by 2.2 %. The stack now returns
   through a 10/1 diode of its own, and the Widlar current at ff_hot fell by
   1.9 % (bias bench).

Start-up that stalled with a narrow diode
   With a return diode of 2/1 or narrower, or stack devices of 0.42/15,
   ``sense`` stayed high for more than 5 us after a 1 us ramp at ss_cold,
   because the diode raised the stack's source and starved its pull-down.
   The diode is as wide as M1 (startup bench).

Start-up of 10 us at fs, −40 C
   At the crossing fs, −40 C, 1.71 V (``make crossings``, bias drawn and
   extracted), the Widlar current was still 84 % low 10 us after a 1 us
   ramp. During the ramp ``pbias`` sits at only 0.85 V, so the 0.42/10 + 10
   stack pulled ``sense`` down to just 0.8 V and the 0.42/1 injector gave
   about 20 nA into ``nbias``. A wider injector made it worse, because its
   gate coupled ``sense`` up with the ramp. Stack pieces of 0.42/5 start the
   loop within 2 us there, and the injector's current after settling is
   unchanged (startup bench at fs_cold, ss_cold, sf_cold and ff_hot).

Reset only half asserted after a loss of bias at fs, −40 C
   At the same crossing a fall to 0.9 V in 1 us raised ``lost`` within
   0.5 us, but ``rst_n`` stayed at 0.56 to 0.65 of the supply for 5 us: the
   1/0.15 pull-down on ``rst_n`` fought the output stage, and the discharge
   latch, set through a 0.42/0.15 PMOS at 0.9 V on slow PMOS, emptied the
   capacitor only when the comparator tripped. A 1/0.5 device on ``lost``
   now empties the capacitor directly, as the collapse guard's does, so the
   output stage itself asserts reset (brownout bench at fs_cold, ss_cold and
   ff_hot).

vdd_ok above a collapsed supply at ss, −40 C
   After falls to 0.5 and 0 V in 0.1 to 1 us, ``vdd_ok`` stayed at 0.53 to
   0.75 V, above the supply, and read 0.56 to 0.64 of the supply on the way
   back through 0.8 to 1.3 V. Below about 1 V the gate's pull-downs had no
   drive, ``nbias`` held near 0.45 V kept ``lost`` low, and the guard's
   ``armed`` node kept its charge, so the gate followed the comparator's
   floating output. Pull-downs on ``kill``, which runs from the collapse
   guard's reservoir, now empty ``vdd_ok`` (MGNK) and ``armed`` (MVNK).

Reset delay of 65 us under mismatch at ss, −40 C
   Over 30 seeds the release after a step to 1.98 V had a mean + 3 sigma of
   65.2 us, outside the 60 us limit. The Schmitt trigger's threshold followed
   the supply upward at the corner with the least current, and the single
   5/2 charging mirror added its own mismatch to the Widlar current's. A
   sense stage now trips once the ramp is a PMOS Vsg below the supply, the
   charging mirror has four units' area, and the capacitor is 52 × 52 um:
   mean + 3 sigma is 55.3 us.

Reset released for 10 ns on a supply step
   The first sense stage had a regular-vt detector and an lvt inverter. On a
   10 ns step at tt and ff_hot the inverter drove ``sense_b`` high before the
   detector held ``sense`` up. The detector is lvt and the inverter's PMOS
   regular-vt.

Reset dropped for 1.5 us by a missed dip at ff_hot
   Once the sense stage tripped a Vsg below the supply, a 0.3 us dip from
   1.98 to 1.50 V, too short for the comparator, left ``rst_n`` low for about
   1.5 us with no trip and no full delay after it. During the dip the ramp,
   charged to the supply, was pulled down to the dip plus a diode through the
   charging PMOS's drain, 1.64 V, which lay below the sense level of 1.73 V
   once the supply was back. A keeper gate now holds ``sense_b`` high from
   the release until the discharge latch is set (MKRP, MKDP, MKRN, MKDN), so
   only a trip of the latch can assert reset and every assertion waits the
   full delay. The macro bench's 0.3 us dip at ff_hot found it.

False reset on fast falls inside the supply range at ff, −40 C
   A fall from 1.98 to 1.71 V in 10 to 300 ns asserted ``rst_n`` for the
   full delay. The pull-up of the bias-loss detector carried 0.62 of one bias
   unit at ff, −40 C (0.23 at tt, 85 C), because the lvt device's current
   rises at cold while the Widlar current falls. The fall starved the Widlar
   mirror for about 200 ns, ``nbias`` dipped by 36 mV, and ``lost`` rose to
   0.77 V. The sink is now two bias units (MNL mult 2), so the pull-up
   carries 0.09 to 0.31 of it, and ``lost`` stays below 0.05 V there. A
   stronger sink slows the detector on real collapses: with 1.5 units the
   margin on the fast falls was thin (``lost`` 0.20 V) and with three units
   a fall to 0.9 V in 1.2 us at ss, −40 C was asserted only after 5.8 us. A
   2 pF capacitor from ``pbias`` to ``vdd`` with one unit held ``lost`` to
   0.22 V, but slowed the bias's restart after a collapse and moved the
   release 5.6 us later. Ride bench, and the brownout bench at every corner.

Reset late on falls to 0.80 to 0.85 V at ss, −40 C
   Falls from 1.71 or 1.98 V to 0.80 or 0.85 V in 1.2 to 2.2 us asserted
   ``rst_n`` 5.1 to 8.9 us after the supply passed the threshold less 50 mV
   (scratch decks on the whole macro, extracted comparator and bias,
   schematic divider and delay, ss, −40 C, circuits of e0a5b02; the
   bias_loss bench missed 8 of its 12 falls at ss_cold). The comparator lost
   its bias before it decided. The Widlar loop stopped with ``pbias`` at 0 V
   within 1 us, but only M1's own current discharged ``nbias``, which fell
   from 0.57 to 0.48 V during the fall and then to 0.44 V over the next 3.5
   us, and the detector's two sink units outweighed its pull-up at 0.8 V
   until ``nbias`` was near 0.43 V. A foot gated by ``pbias`` under one sink
   unit still left a fall to 0.75 V at 6.9 us, because one unit ties the
   pull-up there, and a foot under both units moved the slow-fall trip to
   1.57 V. A headroom leg now raises ``lost``: MPU, a regular PMOS with its
   gate on ``vss``, against one bias unit (MNU) gives ``headroom``, which
   falls once the supply can no longer carry a bias unit through a regular
   PMOS, and turns on the lvt pull-up MPB. The same scratch decks gave at
   most 2.0 us over falls of 0.8 to 5 us to 0.75 to 0.95 V, and the
   bias_loss bench held every fall at every corner in the CI run of 53c0d0d.

Benches and measurements
------------------------

DC sweeps that lost their state
   The kit runs in ngspice's HSPICE compatibility mode, in which every point
   of a DC sweep is a fresh operating point. A falling sweep read 1.658 V and
   a rising one 1.626 V at code 16, so the hysteresis came out reversed.
   Thresholds are now found by bisection: the falling one on operating points
   in test mode, where the divider holds its falling ratio and the macro has
   one state at every supply, and the rising one on levels held in transient
   runs that start from the only state at 1.45 V.

Rising trials latched early
   A fast step of the tap that ends about 2 mV below the trip makes a false
   pulse on ``ok`` through the input pair's kickback, which the hysteresis
   switch then latches. Each trial jumps only to 5 mV above the falling
   threshold and approaches its level over 3 us.

Release read at the start of the ramp
   At the start of a supply ramp the outputs follow the supply, so the first
   rise of rst_n came at 0.5 V. The ramp and macro benches take the last
   release and the last trip before it.

Error lines not seen
   The tester's log check used ``\b``, which is a backspace in Tcl regular
   expressions, so ngspice errors passed as a stop before the end of the
   deck. The check now uses ``\M`` on single lines.

Comparisons read as redirections
   In ngspice's control language ``<`` and ``>`` inside ``let`` redirect
   input and output. The ramp bench uses ``lt``, ``ge`` and ``gt``.

A measure at the end of a transient
   ``meas ... at=`` the stop time is out of interval by rounding, and the run
   failed. The trials read 0.1 us before the end.

A crossing search that never ended
   A crossing interpolated just before the ``-after`` time was clamped to it,
   so a search for the last crossing advanced by 1 ps at a time. Such a
   crossing is now skipped.

Operating points that were not states of the circuit
   At ff, −40 C, one operating point of the falling bisection at 1.64 V
   ended with the reference at 5 uV and the tap at 0.09 V, a failed
   operating point that ngspice finished from a transient one, and the
   bisection read 1.715 V. Every operating point is now checked (reference
   at 1.000 V, supply at its level, bias running), and one that fails is
   taken again as a held level in a transient run from 1.98 V.

Divider bench loop state lost
   Vectors made with ``let`` inside an analysis plot vanish at the next
   analysis, so every ``alter`` failed and all sweeps ran code 0. The loop
   state is kept in control variables and in the const plot.

Reset released 14 us late after a dip
   In the CI run of commit 10a9358, macro bench at tt, one dip to 1.50 V was released
   47.0 us after the comparator's rise instead of the 32.8 us of power-up,
   and a rerun of the same deck moved the late release to another dip. The
   saved latch nodes showed the cause: with trapezoidal integration and
   100 ns steps, the small ``hold`` and ``discharge`` nodes of the delay's
   discharge latch rang by ±10 mV, and when ``empty`` fell at about 0.55 V
   on the capacitor, one 23 ns step landed the latch in its other state and
   emptied the capacitor again. The same deck with 20 ns steps, or with
   Gear integration at 100 ns, released every event after 32.8 to 32.9 us.
   The macro-level benches and the tester now run with Gear integration.

   The review of that circuit checked the artefact at tt (macro bench, three
   dips): trapezoidal integration at 5 ns steps released after 32.84, 32.88
   and 32.88 us, and Gear at 100 ns after 32.79, 32.84 and 32.83 us, with a
   latch ripple of 0.11 mV and 15 uV. The ``trapezoid`` bench keeps one small
   step trapezoidal run of a 1 us dip among the benches (row
   ``trapezoid_release``).

Reset runt from the integrator on a slow fall at ss_cold
   In the CI run of 1f45fe7, the reference bench at ss_cold counted two
   releases in the power cycle whose reference arrives 50 us late. On the
   supply's 10 us fall, at 1.51 V, Gear at 100 ns steps set the discharge
   latch 80 ns before the comparator tripped and cleared it 13 ns later, so
   ``rst_n`` fell for about 15 ns and rose once more. The same deck with
   steps of at most 20 and 10 ns set the latch only at the comparator's
   trip, at 382.27 us, and with 2 ns steps nothing moved up to 382.21 us. At
   50 ns, and at 100 ns with ``reltol=1e-4``, with ``trtol`` of 1 or 3, or
   with 5 to 12 fF on the latch nodes, the latch was still set early. The
   circuits of e9f3c40 set it early in the same place at 100 ns but did not
   clear it. The reference bench now takes steps of at most 20 ns (217 s at
   ss_cold, 47 s before). The other macro benches keep 100 ns, where an
   early set of this kind moves an assertion by less than 0.1 us and a runt
   is counted as a miss.

Logic outputs lost on a second transient
   The macro bench ran the search and the events as two transients of one
   ngspice run. The co-simulated logic keeps its state across analyses, and
   d_cosim sends only outputs that change, so in the second transient every
   trim pin read low and the macro ran code 0. The search and the events are
   now two ngspice runs, the events with the found code on the fuse pins.

Output scheduled with impossible delay
   Every run with the co-simulated logic printed ``output scheduled with
   impossible delay (-2e-12)`` once. d_cosim schedules an output at its
   delay less the time since the logic's own time, and the logic's time-zero
   outputs reach the analog side at the first step, 1.002 ns, which gives
   −2 ps. ngspice replaces it by 1 ps. The warning is harmless at time zero,
   so the tester accepts it only in the first 10 ns of a run and fails the
   run on any other d_cosim message.

Logic ahead of the analog time
   In the CI run of fdc1f2f the macro bench at ss_cold and ff_hot stopped on
   the d_cosim message ``XSPICE time is behind vtime``, with the logic
   59 ps ahead of ngspice. The logic cannot step back when ngspice rejects a
   step and backs up, so it keeps the time of the rejected step. The tester
   now accepts the message when the logic is less than the 1 ns output delay
   ahead, which against the 1 us clock changes no decision, and fails on
   anything more (extraction tests with 59 ps and 10 ns).

Power-up delay read from an early trip
   In the same run the trapezoid bench read a power-up delay of 43.9 us at
   tt instead of 32.9 us, so the release ratio came out at 0.75. Early in the
   supply ramp ``vdd_ok`` follows the supply, and the bench took that first
   rise as the trip. It now takes the last release before the dip and the
   last trip before that release, as the ramp bench does.

Comparator resolve time fitted as t0 + q / overdrive
   The model's first comparator law was a fixed time plus a charge over the
   overdrive. The comparator bench's resolve times (model bench, tt,
   schematic) fall by about 0.29 us for each doubling of the overdrive from
   0.5 to 32 mV, which is logarithmic, and no such pair fitted them. The
   model's comparator is now a first-order stage clipped at its swing, which
   from saturation resolves in tau * ln(1 + swing / overdrive). It fits the
   seven overdrives within 1.3 % on the schematic and 4.3 % with the
   comparator extracted.

Resolve trials that did not start saturated
   The first trials stepped to each overdrive from 50 mV on the other side,
   inside the 45 to 65 mV input swing that the fit then found, so the fit
   assumed a start that the bench had not made. The trials now start 100 mV
   away.

Boundary cases counted inside the resolution
   The logic bench accepts either neighbouring code within 0.3 mV of
   1.620 V. Cases set exactly 0.3 mV away came out a few attovolts inside
   after the offset was turned into a threshold, and were judged loosely.
   Distances are now compared in whole nanovolts.

Bias-loss fault that stopped the run
   The planted fault put the detector's pull-up gate on ``nbias``, which
   drives ``lost`` high while the bias runs. Once ``vdd_ok`` was gated by
   ``lost``, it stayed low at every supply, the threshold search ended in an
   error and the run gave no figure, which is not a catch. The patch now
   ties the gate to ``vdd``, so the detector never fires, and the brownout
   bench counts 5 missed falls at ss_cold.

Event names and edges lost in ngspice lists
   A list made with ``set x = ( 100n ... )`` holds numbers, so names built
   from it read ``1E-07``, and ``$&`` prints six significant digits, so a
   1 ns trim edge at 4.6 ms collapsed into a non-increasing PWL. The loops
   run over the words, and the code edges are 10 ns long and start on
   multiples of 5 us.

Reference window that flagged every event
   The window in which reset must stay held ran to the end of the
   reference's return, and ``vdd_ok`` rises, as it should, partway up that
   1 us edge. The window now ends where the reference starts to return.

Model delay 20 % long at ff_hot
   After the delay was centred, the model bench's delay run at ff_hot read
   33.2 us against the model's 40 us. Under the default trapezoidal
   integration at 20 ns steps, the discharge latch flipped 8 us into the
   ramp while its clear input ``empty`` fell slowly through mid-rail, so the
   ramp restarted and the slope between a quarter and three quarters of the
   trip level was read across the restart. With 1 ns steps the latch held.
   The model bench runs under Gear, as the macro's harness does, and the
   error is 0.31 %. The ``trapezoid`` bench keeps the 5 ns trapezoidal
   check of a dip.

Release 13 us after the trip on a 1 ms ramp
   With the sense keeper in, the release bench's ramp to 1.98 V at tt
   released reset 13.2 us after the trip. Under Gear at 250 ns steps, the
   discharge latch's clear input snapped high within one step and the
   solution of that step landed in the keeper's held state, with ``sense_b``
   high while the ramp was at 0.57 V. At 100, 50 and 10 ns steps the same
   ramp releases 30.65 us after the trip. The ramps take steps of at most
   100 ns, as the macro and brownout benches do.

Transistor assertion read 2 % early
   With a 50 ns maximum step the macro's assertion after the dip bench's step
   read 0.823 us at tt. The model bench runs that dip at 5 ns and reads
   0.842 us. The ``dip`` bench itself keeps 50 ns, since its row has a 5 us
   limit.

Hand-run decks that differ from signoff's
   The same dip deck run without the tester's ``.spiceinit`` (``ngbehavior=hsa``)
   asserts in 0.918 us instead of 0.842 us. Decks run by hand take that file.

Normal-mode logic case that never released at ss_cold
   Fuse code 29 puts the rising threshold above the 1.71 V supply of the
   case, so reset never released. The case uses codes 13 and 18, and 16 and
   15.

Model asserting 22 % late at ff_hot
   After the dip bench's step the model asserted reset 0.975 us after the
   step against 0.797 us on the transistors. The model counted the 42 ns
   from ``ok`` to ``rst_n`` in whole 10 ns steps from the step after the
   decision, which added about 13 ns, and its comparator ignored the faster
   decision while the supply falls, since the load mirror's gate lags the
   supply. The propagation now runs from the decision's own instant, and a
   supply kick, measured on the comparator at each corner with a steady and a
   falling supply, shifts the decision outside the clipped state: 17.6 % at
   ff_hot before the delay's output stage was held from the latch. Once it
   was, the transistors asserted 50 ns sooner and the error rose to 22.8 %.
   Two-pole, tanh-limited, integrating and slew-limited forms fitted to the
   same step resolve times were no faster on the tap's slow approach (0.58
   to 0.64 us against 0.534 us), and loading ``ok`` in the comparator runs
   with the gates it drives in place of the old port load changed nothing.
   The comparator's tau and swing had been fitted on near-ideal steps from
   300 kohm and 12 fF, while in the macro the tap approaches the trip
   through the divider's own lag, and the comparator leaves its saturated
   state sooner on that approach. The resolve steps are now made by the
   divider at code 16 on a string supply of its own, and tau and swing are
   fitted with the model's own tap lag in front. The swing fell from 44.7 to
   31.6 mV at tt, and the error is 6.4 % at tt, 2.5 % at ss_cold and 13.4 %
   at ff_hot.

Layout
------

Old shapes in a new drawing
   ``layout/core.tcl`` loaded the ``.mag`` that the previous run had left in
   its folder and drew over it, so shapes taken out of the script stayed in
   the GDS. They showed up as metal spacing errors in the bias and, in the
   comparator's planted fault, as a short between ``tap`` and ``vref`` in
   place of the planted strap. Each cell is now drawn in an empty folder of
   its own.

Straps placed from guessed offsets
   The first strap on a 5/2 pfet with its gate contact at the bottom came
   0.12 um from the diffusion strips. The offsets in the bias script are
   measured from the drawn PCell: strips at ±2.5 um and the gate pad at
   −2.935 to −2.705 um about the diffusion's centre.

Trim logic flow
---------------

A test_mode path with 191 ns of negative slack
   The first constraints bounded ``test_mode`` to ``trim`` at 10 ns and also
   gave ``trim`` a 200 ns output delay. OpenSTA subtracts the output delay
   from the bound, so the path failed by 191 ns. ``trim`` now has its own
   20 ns bound and no output delay.

Synthesis aimed at a 1 ns clock
   The flow passes the SDC's clock period to abc in picoseconds. A 1000 ns
   tester clock became a 1 ns target, so ``ABC_CLOCK_PERIOD_IN_PS`` is set in
   flow/config.mk.
