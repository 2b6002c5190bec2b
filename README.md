# tafmon

tafmon is a brown-out and power-on-reset hard macro for the 1.8 V domain of a SKY130 image-sensor readout chip. It compares a trimmed fraction of its own supply with the chip's 1.000 V reference, holds `rst_n` low while the supply is below a falling threshold of 1.620 V, and releases it a fixed delay after the supply has risen past the threshold plus its hysteresis. While the reference is absent, reset is held and the delay is counted from its arrival. `vdd_ok` gives the comparator's decision without the delay, and is held low whenever reset is held by a loss of bias or of the reference.

A 5-bit code moves the threshold in steps of 3.941 mV (CI run of 53c0d0d; see Results). On the tester, a successive-approximation search in the trim logic finds the code at 27 C with the supply held at 1.620 V, and the code is kept in fuses. During the search the logic drives `centre` high, which adds a centring segment at the bottom of the divider and lowers every code's threshold by half a step, so that the search ends on the code whose falling threshold is nearest 1.620 V. Outside test mode the search is held in reset and `trim` follows the fuse word.

The datasheet (doc/datasheet.md) gives the block diagram, the pins, the operating conditions, the electrical characteristics over corners, seeds and temperature, the errors before and after trim, the tester procedure and fuse map, the trim logic's timing and the layout.

## Blocks

| block | file | circuit |
|---|---|---|
| tafmon_bias | xschem/tafmon_bias.sch, layout/tafmon_bias.tcl | Self-biased Widlar pair in weak inversion: M1 one unit of nfet_01v8 10/1, M2 eight units, Rs of 8 × 82.3 um res_high_po_1p41 pieces (154 kohm), 1:1 pfet_01v8 mirror, a start-up branch that returns through its own diode, and a 1:1 copy on `imon`. Drawn with the nine Widlar units in a 3 × 3 array round M1 inside a ring of dummies, and the mirror row interdigitated |
| tafmon_divider | xschem/tafmon_divider.sch | 1.2 Mohm res_high_po string of 1 um pieces, 31 graded segments, a 5-level transmission-gate tree with lvt PMOS, a 50 kohm hysteresis segment shorted while neither `ok` nor `test_mode` is high, and a 2.46 kohm centring piece at the bottom of the string shorted by an NMOS while `centre` is low |
| tafmon_comparator | xschem/tafmon_comparator.sch, layout/tafmon_comparator.tcl | nfet_01v8_lvt pair (two 6/4 halves a side) with an nbias tail, pfet_01v8_lvt self-cascoded mirror load, lvt common-source second stage with an nbias sink, and an inverter. Drawn with the pair's halves in a 2 × 2 common centroid with dummies at the row ends inside a guard ring |
| tafmon_delay | xschem/tafmon_delay.sch | Half the Widlar current, from four mirror units, into a 52 × 52 um (5.4 pF) cap_mim_m3_1, a latched discharge that holds until the capacitor is empty, a sense stage that trips once the capacitor is a PMOS Vsg below the supply, a keeper that holds its output from the release until the latch discharges, a CMOS Schmitt trigger, output inverters, an output stage held asserted while the discharge latch is set, a collapse guard that runs from its own reservoir, a bias-loss detector (two bias units against an lvt pull-up gated by `pbias`, and a headroom leg that raises its output once the supply can no longer carry a bias unit through a regular PMOS) and a reference guard (an NMOS with its gate on `vref` against one bias unit), either of which sets the discharge, and a NOR gate after the comparator that drives `vdd_ok` |
| tafmon | spice/tafmon.spice | The four leaves with the estimated wire loads of the routes between them |
| tafmon_trim | rtl/tafmon_trim.sv | Successive-approximation search, held in reset outside test mode, two-flop synchroniser on `vdd_ok`, 16 cycles a bit, fuse map, `centre` high in test mode |

The divider's regular string and tap tree are typed out with their wires by xschem/tafmon_divider.tcl, which also holds the string's sizing; its hysteresis short and trim complements are drawn by hand in xschem/tafmon_divider_control.sch, which the script copies into the sheet. The other three schematics are drawn by hand. The comparator and the bias are drawn in Magic by layout/core.tcl, which `make` runs, and every bench that includes them simulates their extracted netlists.

![Core layout: comparator (left) and Widlar bias (right)](doc/core_layout.png)

The picture is drawn from the GDS of `make layout` by doc/core_layout.py. The comparator is 44.0 × 37.2 um (1654 um²) and the bias 6019 um² (signoff run of signoff/core.toml).

## Results

The figures below were made by the CI run of commit 53c0d0d (`.ci/run` on a clean clone with an empty HOME, 2026-12-26, 25 min 36 s of wall time on 8 cores, signoff's spec check 972 s and its fault check 535 s; CPU time was not measured). `signoff run` ended in SIGNOFF PASS for both signoff/tafmon.toml and signoff/core.toml. In both, the comparator and the bias are their **extracted layouts** (Magic, capacitance only), while the divider and the delay are **schematics** with estimated wire loads, which is why signoff prints "met on the schematic". Each row is the worst over the corners tt, ss_cold and ff_hot, with ten mismatch samples at each corner for the trim rows. The model rows are the **model** against the transistors. The logic rows are **RTL** simulations, and the flow rows are timed on the **routed layout** of the trim logic with the parasitics that OpenRCX extracts in the flow. The last column gives the figure of the CI run of 192973d, before the headroom leg of the bias-loss detector (see Supply moves inside the range).

| row | limit | worst, 53c0d0d | at | tt | 192973d |
|---|---|---|---|---|---|
| vth_trimmed, falling threshold after trim at −40, 27 and 85 C | 1.605 to 1.635 V | 1.6223 V (least 1.6179 V) | tt, sample 10 | 1.6181 to 1.6223 V | 1.6223 V (least 1.6179 V) |
| vth_trimmed_stretch | 1.610 to 1.630 V | 1.6223 V | tt, sample 10 | 1.6181 to 1.6223 V | 1.6223 V |
| vth_trimmed_centred (stretch, printed) | 1.6175 to 1.6225 V | 1.6223 V (least 1.6179 V) | tt, sample 10 | 1.6181 to 1.6223 V | 1.6223 V (least 1.6179 V) |
| trim_code, found code against its neighbours, nearest code within 0.3 mV | 0 | 0 | all 30 samples | 0 | 0 |
| trim_spare, untrimmed threshold inside the trim range | at least 20 mV | 54.28 mV | ff_hot, sample 6 | 54.35 to 61.08 mV | 54.28 mV |
| release_window, rising threshold after trim | at most 1.71 V | 1.6674 V | tt, sample 10 | 1.6628 to 1.6674 V | 1.6674 V |
| trim_step | at most 4 mV | 3.941 mV | ss_cold, ff_hot | 3.940 mV | 3.941 mV |
| trim_range, half the span of codes 0 to 31 | at least 60 mV | 61.032 mV | ff_hot | 61.035 mV | 61.032 mV |
| centre_offset, centring offset at codes 0, 16 and 31 as a share of the local step | 0.4 to 0.6 | 0.426 (greatest 0.572) | ff_hot (ss_cold) | 0.431 to 0.568 | 0.426 (greatest 0.572) |
| trim_order, code 16 on the pins between codes 0 and 31 | 0.45 to 0.58 | 0.516 | every corner | 0.516 | 0.516 |
| hysteresis at codes 0, 16 and 31 | 30 to 60 mV | 38.64 mV (greatest 51.16 mV) | ff_hot | 38.72 to 51.16 mV | 38.64 mV (greatest 51.16 mV) |
| assert_time, 50 mV below the threshold | at most 5 us | 0.786 us | ss_cold | 0.781 us | 0.786 us |
| ramp_hold, 0 to 1.8 V in 100 us, supply from which rst_n stays below a tenth of the supply | at most 0.9 V | 0 V | every corner | 0 V | 0 V |
| ramp_release | 15 to 60 us | 23.88 us (greatest 42.96 us) | ff_hot (ss_cold) | 31.93 us | 23.85 us (greatest 42.96 us) |
| release, steps of 10 ns and ramps of 1 ms to 1.71 and 1.98 V | 15 to 60 us | 22.62 us (greatest 48.48 us) | ff_hot (ss_cold) | 30.11 to 35.45 us | 22.68 us (greatest 48.44 us) |
| ramp_bias | at most 5 % | 0.0134 % | ff_hot | 0.0110 % | 0.0134 % |
| iq at 1.8 V, 27 C | at most 16 uA (stretch 8 uA) | 3.776 uA | tt | 3.776 uA | 3.236 uA |
| startup, ramps of 1 us and 10 ms | at most 5 % | 0.0058 % | ss_cold | 0.00002 % | 0.0058 % |
| startup_leak, injector current after settling | at most 10 nA | 0.0019 nA | ff_hot | 0.0013 nA | 0.0019 nA |
| function_tt and function, whole macro with the trim logic | 0 missed steps | 0 | all three | 0 | 0 |
| collapse_recovery, collapses to 0.9, 0.5 and 0 V | 0 missed | 0 | all three | 0 | 0 |
| brownout, falls of 0.1 to 10 us to 1.5 to 0 V, of 0.3 to 0.5, 1.5 and 2 us to 0.9 V, codes 0 and 31, every rise of rst_n counted, vdd_ok read | 0 missed | 0 | all three | 0 | 0 (without the falls of 1.5 and 2 us) |
| bias_loss_falls, falls of 1.2 to 2.2 us to 0.85 and 0.80 V from the corner's supply and from 1.98 V (1.71 V at ff_hot), judged down to 0.75 V | 0 missed | 0 | all three | 0 | new row; 8 missed at ss_cold in a `signoff sim` of e0a5b02 |
| ride_through, supply falls from 1.98 to 1.71 V in 10 ns to 1 us and from 1.98 to 1.80 and 1.80 to 1.71 V in 10 ns, held 20 us and returned, falls of rst_n and vdd_ok counted, −40 and 85 C | 0 falls | 0 | all three, both temperatures | 0 | 0 |
| reference, vref lost and held off after a power-up | 0 missed | 0 | all three | 0 | 0 (at 100 ns steps) |
| reference_level, presence level of vref | 0.2 to 0.85 V | 0.6486 V (least 0.5329 V) | ss_cold (ff_hot) | 0.5807 to 0.5837 V | 0.6486 V (least 0.5332 V) |
| settle and settle_side, vdd_ok held 0.5 mV on either side of the trip | 0 | 0 | all three | 0 | 0 |
| trapezoid_release, 1 us dip under trapezoidal integration | 0.9 to 1.1 of the power-up delay | 0.99898 to 1.0031 | ss_cold, ff_hot | 1.0009 | 0.99915 to 1.0036 |
| core response, comparator alone at 1.57 V, ±31 mV (signoff/core.toml) | at most 5 us | 0.461 us | ss_cold | 0.401 us | 0.461 us |
| model_vth and model_vth16, falling threshold at code 16 | at most 5 mV and at most 1 mV | 0.073 mV | ff_hot | 0.021 mV | 0.073 mV |
| model_vth0 and model_vth31, codes 0 and 31 | at most 1 mV | 0.081 mV, 0.057 mV | ff_hot | 0.024 mV, 0.001 mV | 0.081 mV, 0.057 mV |
| model_rise, rising threshold at code 16 | at most 1 mV | 0.075 mV | ff_hot | 0.019 mV | 0.075 mV |
| model_delay, reset delay against the delay cell | at most 5 % | 0.33 % | ff_hot | 0.31 % | 0.33 % |
| model_assert, assertion after the dip bench's step against the whole macro | at most 20 % | 11.9 % | ff_hot | 5.0 % | 12.7 % |
| logic_bench, failed cases of the trim logic around the model | 0 | 0 | no corner | 0 | 0 |
| logic_reset, output bits unknown after reset | 0 | 0 | no corner | 0 | 0 |
| reset_idle, changes of the logic's outputs in normal mode with the clock running | 0 | 0 | no corner | 0 | 0 |
| flow_routed, flow_setup, flow_hold | 0 violations, slack at least 0 ns | 0 violations, 8.233 ns setup, 0.083 ns hold | slow and fast Liberty corners |  | 0 violations, 8.233 ns setup, 0.083 ns hold |
| faults: brownout_detector, headroom_leg, output_hold, reference_guard, trim_bus_reversed, trim_inverted_decision, search_in_normal_mode (twice), trim_centre_held_low, done_without_reset; centroid_swap (signoff/core.toml) | each caught | brownout 6 missed at ss_cold, bias_loss_falls 8 missed at ss_cold, brownout 3 missed at tt and ff_hot, reference 4 missed at each corner, trim_order 0.032, logic_bench 142, reset_idle 173 and logic_bench 3, logic_bench 144, logic_reset 2; LVS mismatch |  |  | brownout_detector with the slip of MPL's gate on `vdd`: brownout 5 missed at ss_cold and 3 at tt and ff_hot; no headroom_leg |

The reset delay on the macro bench is 31.9 us at tt, 40.1 us at ss_cold and 26.2 us at ff_hot (same run), where it was 32.8, 49.2 and 22.9 us before the sense stage. The second sink unit loads `nbias` with one more 10/1 gate, and the assertion at tt moved from 0.731 to 0.767 us. The open items stand in signoff/pending, which CI prints. The run took 21 min 22 s of wall time, more than the 15 min allowed for CI, and stands there as ci_wall_time.

The core alone passes DRC (Magic and the kit's KLayout deck) and LVS, with 13 devices in the comparator (1654 um²) and 27 in the bias (6019 um²), and the planted centroid fault is caught by LVS (signoff run of signoff/core.toml in the same CI run).

### Errors before and after trim

`make mismatch` ran again on 44a6854, the circuits with the centring segment, the reference guard and the delay's sense stage, before its sense keeper (failure log), with doc/design_review.rst the only uncommitted change. Over signoff's seeds 1 to 30 at each corner and at −40, 27 and 85 C, the trimmed falling threshold lies between −2.20 and +2.33 mV of 1.620 V, where the search that kept the largest code at or below 1.620 V gave −4.01 to +0.13 mV over the same seeds on 5291393 (runs/mismatch.md, then and now). The seeds are the same, but the divider's new centring piece and switch take their own draws, so a seed does not give every device the draw it had on 5291393, and the untrimmed threshold now spreads from −4.98 to +7.83 mV (−2.39 to +7.44 mV before). Of the 90 samples, 89 end on the code whose falling threshold is nearest 1.620 V within the 0.3 mV of `trim.code_error`. At ff_hot seed 25 the search ends on code 16 at −2.2 mV while a neighbour lies more than 0.3 mV nearer. The centring offset runs from 0.43 to 0.57 of the local step over the codes (divider bench), which moves a decision boundary up to 0.27 mV from the step's midpoint on top of the search's resolution. That sample stands in signoff/pending as trim_code_seeds. The rows of CI, ten seeds a corner, are met.

### Mismatch of the divider and comparator

The trim step and range rows are judged without mismatch, as the specification states them. Under mismatch (same 30 seeds a corner, runs/mismatch.md on 44a6854) the largest step between adjacent codes is 3.99 to 4.12 mV and exceeds 4 mV in 29 of the 30 samples at every corner, because the largest of 31 steps, each moved by its own resistors' mismatch, lies above the nominal 3.941 mV. The half span stays at 60.83 to 61.31 mV. The comparator's offset has a sigma of 1.1 mV (−1.85 to +3.15 mV), which the trim takes out with the divider's own error.

### Reference guard

The reference guard in the delay block is an NMOS (1/1) with its gate on `vref` against one bias unit on `pbias`. While `vref` is below its presence level, the guard sets the discharge latch and holds `vdd_ok` low, so reset is asserted and the full delay is counted from the reference's arrival. It loads `vref` with that one gate. The `reference` bench holds `vref` at 0 V through a power-up and releases it 5, 50 and 500 us after the supply is up, drops it to 0 V in 1 us for 20 us once reset has been released, and sweeps it down and up slowly with the supply at the corner's value to read the presence level. It takes steps of at most 20 ns, because at 100 ns Gear once set and cleared the discharge latch on the 10 us fall of a power cycle (failure log). In the CI run of 53c0d0d no event was missed at any corner, and the presence level lies between 0.533 V (ff_hot) and 0.649 V (ss_cold), with 2 to 4 mV between the falling and rising sweeps.

The guard tells only a missing reference from a present one. A reference that is present but low moves the falling threshold by 1.62 mV per mV of `vref` (1.624 mV/mV at tt and ss_cold and 1.625 mV/mV at ff_hot, from bisections of the falling threshold at `vref` of 1.000 and 0.990 V on 60cf59a, in decks written for the purpose and not kept as a bench), so a reference 10 mV low puts the threshold 16 mV low, outside the ±15 mV window.

### Reset delay and release

The delay charges the capacitor from a copy of the Widlar current until a sense stage, an lvt PMOS with its gate on the ramp against a sink on `nbias`, trips once the ramp is a Vsg below the supply. That Vsg is largest at ss, −40 C, where the current is least, so the corners' delays draw together. A keeper gate then holds the sense output until the discharge latch is set, so that reset is only ever asserted through the latch and every assertion waits the full delay. The `release` bench steps the supply in 10 ns and ramps it over 1 ms to 1.71 and to 1.98 V at code 16, and each case must release exactly once, 15 to 60 us after the rising trip, with `vdd_ok` high at the release. In the CI run of 53c0d0d the release lies between 22.62 us (ff_hot, 1 ms ramp to 1.71 V) and 48.48 us (ss_cold, step to 1.98 V), which leaves 7.62 us and 11.52 us to the ends of the window.

Under mismatch (`make mismatch` on 44a6854, before the keeper, 30 seeds at ss_cold and ff_hot, runs/mismatch.md) the release lies between 21.3 and 55.3 us, and the mean ± 3 sigma of every case lies inside the window with at least 4.72 us to spare (ss_cold, step to 1.98 V, mean + 3 sigma 55.28 us). The charging mirror's two 5/2 devices in series, each of multiplicity 2, bring the charging current's sigma at ss_cold from 5.8 % to 4.5 % (30 seeds of a deck written for the purpose on the schematic delay with the extracted bias, on c17f2c9 and its parent, not kept as a bench). On 100 ms ramps (`release_slow`, runs/release_slow.md on c17f2c9, before the output hold, the reference guard and the keeper, and not run again since) the release came 38.8 us after the trip at ss_cold and 21.96 us at ff_hot, the smallest margin of any nominal case, 6.96 us.

### Supply moves inside the range

Reset stays released while the supply moves anywhere inside 1.71 to 1.98 V. The `ride` bench (benches/ride.sp, row `ride_through`) powers the macro up to 1.98 V at code 16 in mission mode, lets it release, and then drops the supply to 1.71 V with edges of 10, 30, 100 and 300 ns and 1 us, holds it there for 20 us and returns it with the same edge. It also steps the supply from 1.98 to 1.80 V and from 1.80 to 1.71 V in 10 ns. Every fall of `rst_n` or `vdd_ok` below half the supply from the first event to the end of the run counts, an output that is low when the first event starts counts as a fall, and a run whose supply leaves 1.705 to 1.985 V in that time fails. The row runs at every corner at −40 and at 85 C. In the CI run of 53c0d0d no output fell in any of the six runs. Five mismatch samples at ff and five at tt, both at −40 C, gave no fall either, and the detector's node `lost` peaked at 0.071 V (runs/ride.md, on the circuits of 1f45fe7, which are those of 53c0d0d).

The bias-loss detector's sink is two bias units. With one unit, its lvt pull-up carried 0.62 of the sink at ff, −40 C against 0.23 at tt, 85 C, because the lvt device's current rises at cold while the Widlar current falls, and a fall from 1.98 to 1.71 V in 10 to 300 ns starved the Widlar mirror for about 200 ns and asserted reset for the full delay (failure log). The pull-up now carries 0.09 (ss, 85 C) to 0.31 (ff, −40 C) of the sink. These shares are nominal, from decks written for the purpose on the extracted bias, and not a bench of the project.

On a fall below the bias-loss level the Widlar loop stops within about 1 us and `pbias` reaches 0 V, but only M1's own subthreshold current discharges `nbias`, which keeps the two sink units on for several microseconds. A headroom leg therefore also drives `lost`. MPU, a regular 5/2 PMOS with its gate on `vss`, works against MNU, one bias unit on `nbias`, and their node `headroom` falls once the supply can no longer carry a bias unit through a regular PMOS, below which the loop cannot run. It then turns on MPB, an lvt 0.42/1 pull-up on `lost`. Inside the supply range `headroom` sits at the supply and MPB is off. On a slow fall the detector trips below 0.907 V (ff_hot), 1.000 V (tt) and 1.113 V (ss_cold), set by the headroom leg (model bench on the delay schematic and the extracted bias, CI run of 53c0d0d). The leg draws about one bias unit, and the quiescent current at tt is 3.776 uA (`iq` bench, same run).

The `bias_loss` bench (benches/bias_loss.sp, row `bias_loss_falls`) drops the supply at code 16 to 0.85 and 0.80 V in 1.2, 1.6 and 2.2 us, holds it 20 us and returns it in 1 us, once from the corner's supply and once from 1.98 V (1.71 V at ff_hot), each run with its own power-up and full delay. Reset and `vdd_ok` must be held from 5 us after the supply passes the threshold less 50 mV until it is back, judged down to 0.75 V so that the plateau at 0.80 V counts, and released once after the full delay. In the CI run of 53c0d0d (schematic divider and delay, extracted comparator and bias) the bench held every fall at every corner. The planted fault headroom_leg puts MPB's gate on `vdd`, and the bench then misses 8 of the 12 falls at ss_cold. The `brownout` bench also holds falls of 1.5 and 2 us to 0.9 V.

### Threshold noise

The `noise` bench runs `.noise` on the divider, comparator and bias at the falling threshold (code 16, test mode) and refers the first stage's output noise, integrated from 1 Hz to 1 GHz, to the supply through its low-frequency gain. The kit's res_high_po pieces are noisy in ngspice (a 100/1 piece gives the 23 nV/√Hz of its 32 kohm), and the bench uses the sparse solver, since KLU has no noise analysis. On the extracted core (runs of c131dfb, one each, not run again on the divider with its centring switch) the rms threshold noise is 0.113 mV at tt, 0.103 mV at ss_cold and 0.130 mV at ff_hot, shared about equally between the divider and the comparator. That is a third of the 0.3 mV resolution of `trim.code_error` and a quarter of the 0.5 mV levels of the settle row, and 3 % of the 3.94 mV trim step. On a tester, a sample whose threshold lies within a few tenths of a millivolt of a code boundary can therefore take either code, which moves its trimmed threshold by one step inside the ±15 mV window. Transient runs are noiseless. The noise bench is not run by CI, since no row uses it.

### Crossings

`make crossings` ran the short benches at twelve crossings of the specification's ranges outside the sign-off corners: ss and ff at both temperature ends, sf and fs at both ends, fast and hot at 1.71 V, slow and cold at 1.98 V, tt at 1.71 and 1.98 V, and passives against transistors. Every row held (runs/crossings.md, on acfcbfe, whose circuits are those of c131dfb). The crossings were not run again on the circuits since c131dfb, and sweeps/crossings.tcl does not yet list the reference and release benches. The first run found two misses at fs, −40 C, both fixed in the circuit (failure log): a start-up of 10 us and a reset only half asserted after a loss of bias.

### CPU time at tt

One run of each bench at tt on 696fd07, user time including ngspice, four benches at a time on the 8 cores with nothing else running (trim alone, one sample without mismatch). The flow, waveforms, noise, delay, comparator, bias and temperature benches were not timed again; their figures from the earlier README (flow 67.8 s, waveforms 14.1 s, noise 5.3 s, delay 67.7 s, comparator 8.8 s, bias 2.3 s, temperature about 220 s a seed) are of the circuits of c131dfb and the commits up to ce4383c.

| bench | CPU | bench | CPU |
|---|---|---|---|
| divider | 12.2 s | brownout | 145.9 s |
| hyst | 29.9 s | trapezoid | 87.8 s |
| dip | 12.9 s | trim (one sample) | 84.0 s |
| ramp | 16.8 s | macro | 70.9 s |
| iq | 16.6 s | release | 54.3 s |
| startup | 7.3 s | reference | 47.9 s |
| settle | 11.6 s | model | 315.6 s |
| reset | 1.2 s | logic (Verilator build included) | 51.7 s |
| ride (192973d, one temperature) | 33.6 s | | |

The reference bench has taken steps of at most 20 ns since 53c0d0d. In the CI run of 53c0d0d its runs took 181 to 191 s of wall time and the bias_loss bench's 46 to 61 s, both under the CI's load, against the reference bench's 47.9 s of CPU time at 100 ns above.

The model bench grew from 50 s to 316 s, of which the comparator's resolve steps through the divider take about 150 s and the dip at steps of at most 5 ns about 75 s. The brownout bench grew from 52 s to 146 s with its grid, and one trim sample from 50 s to 84 s.

## Model

model/tafmon_model.sv is a real-number model of the macro with its pins, in SystemVerilog that both Icarus and Verilator run. The divider's falling, rising and centred ratios k_f(code), k_r(code) and k_c(code) are parameters, one 32-bit word a code in parts per billion, and `centre` selects k_c in test mode. The tap follows k·vdd through a first-order lag. The comparator sees the tap against vref plus its offset and is a first-order stage clipped at its input-referred swing, so that from saturation an overdrive resolves in τ·ln(1 + swing/|overdrive|). A fall of the supply adds a kick to its decision, held outside the clipped state and decaying with τ. Reset falls a propagation delay after the decision, counted from the decision's own instant. The delay charges C from I_ch after the last rising trip and releases reset at the sense level V_ST, so the delay is C·V_ST/I_ch, and a fall of `vdd_ok` empties it at once. Below the bias-loss level reset is asserted whatever the comparator's inputs. The model steps in 10 ns. Its parameter defaults are the typical corner's package, so the model alone behaves like the macro at tt, and model/tafmon_model_corner.sv binds another corner's package.

The `model` bench (benches/model.tcl) measures the parameters on the blocks at its corner, through the netlists that signoff gives (comparator and bias extracted): k_f and k_r at all 32 codes from the divider bench's own deck, the comparator's offset at 1.62 V, its resolve time at seven overdrives from 0.5 to 32 mV on steps that the divider itself makes at code 16 (to which τ and the swing are fitted with the model's own tap lag in front), the delay's capacitor from the kit's model at its drawn size, the ramp's slope and V_ST from a release, and the bias-loss level from a slow fall of the supply. It writes the parameters as a package (tafmon_corner), runs the model's falling thresholds at codes 0, 16 and 31, rising threshold, delay and assertion after the dip bench's step in Icarus, measures the same on the whole macro, and prints each error (rows model_vth, model_vth0, model_vth16, model_vth31, model_rise, model_delay and model_assert). The typical corner's package is committed as model/tafmon_corner_tt.sv, written by `make model-params`, for the logic bench.

| figure, model bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| falling threshold at codes 0, 16 and 31, model against transistors | 0.024, 0.021, 0.001 mV | 0.013, 0.016, 0.014 mV | 0.081, 0.073, 0.057 mV |
| rising threshold at code 16, model against transistors | 0.019 mV | 0.010 mV | 0.075 mV |
| comparator offset | 0.275 mV | 0.275 mV | 0.328 mV |
| resolve τ and swing, worst fit error | 0.627 us, 31.6 mV, 2.5 % | 0.689 us, 27.5 mV, 2.7 % | 0.551 us, 38.0 mV, 1.8 % |
| divider tap's lag, supply kick | 0.185 us, 12.5 mV/V | 0.228 us, −0.58 mV/V | 0.152 us, 15.6 mV/V |
| I_ch, C, V_ST | 235 nA, 5.44 pF, 1.378 V | 166 nA, 6.09 pF, 1.092 V | 319 nA, 4.82 pF, 1.731 V |
| propagation from `ok` to `rst_n` | 2.7 ns | 3.3 ns | 2.2 ns |
| delay, model against delay block | 31.87 against 31.97 us | 40.09 against 40.21 us | 26.19 against 26.28 us |
| assertion after the dip bench's step, model against macro | 0.835 against 0.795 us | 0.835 against 0.825 us | 0.845 against 0.755 us |
| bias-loss level, slow fall | 1.000 V | 1.113 V | 0.907 V |
| CPU time of the bench (run_s, under the CI's load) | 382 s | 372 s | 324 s |

The figures are those of the model bench in the CI run of 53c0d0d. The comparator's resolve time is measured on steps that the divider makes at code 16, and τ and the swing are fitted with the model's tap lag in front, because on the tap's slow approach the comparator leaves its saturated state sooner than on a step from an ideal source. The supply kick is measured on the comparator alone, with a steady supply and with the supply falling to the dip's level in 100 ns. The model's assertion is still 11.9 % late at ff_hot, where the dip starts with the tap about 220 mV above the trip while the resolve steps start 100 mV above it. The planted fault trim_bus_reversed wires the top level's trim bus to the divider in reverse bit order, so code 16 on the pins selects the divider's code 1 and lies one thirty-first of the way from code 0 to code 31, and the trim_order row of the hysteresis bench fails on it. The model bench runs under Gear, as the macro's harness does, because trapezoidal steps of 20 ns flipped the delay's discharge latch (failure log).

## Temperature and yield

The temperature and yield records below were made on the circuits of 9f9f3d4, before the centred search and the delay's sense stage, and were not run again. `make sweeps` runs the `temperature` bench (tester/temperature.tcl) at tt, ss_cold and ff_hot with three seeds each. The tester's search runs at 27 C, and the found code is held while the falling and rising thresholds at that code and at code 16 and the reset delay are measured from −40 to 85 C in 15 C steps (runs/temperature.md and runs/temperature.csv, on e9745cc with the comparator and bias extracted, 11.5 min wall on three cores). No figure missed its limit. The trimmed falling threshold lies between −2.39 and −0.20 mV of 1.620 V over every corner, seed and temperature, and the delay between 22.3 and 49.4 us.

`make yield` runs the model bench at each corner and then the trim search on the model (rtl/tafmon_trim.sv in Verilator) for 2000 draws a corner of comparator offset and divider ratio errors, with the spreads of runs/mismatch.md (runs/yield.md, 1.5 min wall on three cores). None of the 6000 draws lies outside ±10 mV of 1.620 V, before or after trim. The model has no temperature term, so each corner's draws are trimmed and read at that corner's own temperature.

`make plots` draws the datasheet's curves (doc/plots.py, with matplotlib from PyPI in build/plot-venv) from runs/temperature.csv, runs/codes.csv and a run of the `waveforms` bench at tt, and the core's layout picture.

## Trim logic: reset test and flow

The `reset` bench (benches/reset/) simulates rtl/tafmon_trim.sv in Icarus 13 from a power-up with every input unknown, the clock included. One copy of the logic is then reset from `test_rst_n` in test mode and another is held in reset by `test_mode` low, each with the clock running and the other inputs known. Every output bit (`trim`, `fuse_code`, `centre`, `done`) is checked for x or z after four cycles of reset and on each of the 20 cycles after release, and the bench prints the number of bits found unknown. The normal-mode copy then runs 120 cycles with `test_rst_n` released, `vdd_ok` toggling and the fuse word changed, and the bench prints the clock edges and changes at which `done`, `fuse_code` or `centre` leave their reset values or `trim` differs from the fuse word (row reset_idle). The planted fault done_without_reset leaves `done` out of the search's reset, and the bench then finds `done` unknown in both modes. The fault search_in_normal_mode lets the search's reset follow `test_rst_n` alone, and the normal-mode copy then counts 173 changes.

The `flow` bench (benches/flow.tcl with flow/config.mk and flow/constraint.sdc) runs the stock OpenROAD-flow-scripts on sky130hd and keeps all that the flow writes in the run's own folder (build/flow for `make flow`). Timing is repaired and reported at two Liberty corners, ss at 100 C and 1.60 V, which is below the 1.620 V of the search, and ff at −40 C and 1.95 V. The SDC sets a 1000 ns clock and derates of 0.95 early and 1.05 late. `vdd_ok`, both resets and `test_mode` change with no relation to `clk`, so they are bounded to 10 ns with no hold check. The fuse bits are static, `trim` is bounded to 20 ns, and `fuse_code` and `done` have a 200 ns output delay. The bench reads the detailed router's violation count and the final worst setup and hold slack from the flow's metrics, once it has checked that the final report read both corners and the derated SDC.

| row | limit | figure | CPU (user + sys) |
|---|---|---|---|
| logic_reset, output bits unknown after reset | 0 | 0 | 1.0 s |
| flow_routed, violations after detailed routing | 0 | 0 | 68 s for the three flow rows |
| flow_setup, worst setup slack over both corners | at least 0 ns | 8.21 ns | |
| flow_hold, worst hold slack over both corners | at least 0 ns | 0.079 ns | |

The figures come from one run of each bench by `signoff sim` on commit b7d2cbf. The reset figure is an RTL simulation, and the slacks are timed on the routed layout with the parasitics that OpenRCX extracts in the flow. The worst setup path is the 10 ns bound from `test_mode` to `trim[4]`, and the worst hold check is the removal of the search's reset at the fast corner. The routed block has 113 cells, of which 19 are flip-flops and 21 are buffers added by timing repair, on a die of 2993 um².

## Use

`make trim` runs the tester procedure at the typical corner: it powers the macro, enters test mode, resets the logic from the test pin, holds vdd at 1.620 V at 27 C, clocks the search with the logic co-simulated in ngspice through d_cosim and Verilator, reads `fuse_code`, applies the code, and measures the trimmed falling and rising thresholds at −40, 27 and 85 C, and the untrimmed one (code 16) at the same temperatures. `tclsh tester/trim.tcl --process ss` runs it on another process corner.

`make check` is the test command. It builds the xschem netlists, the co-simulation library and the core's GDS (`make layout`), runs the extraction tests and the flow report tests (each closing on a line `N passed, N failed`), and runs `signoff run` on each configuration in signoff/: signoff/tafmon.toml for the whole macro, with the comparator and bias extracted, and signoff/core.toml for the drawn core alone. It ends by printing signoff/pending.

`make logic`, `make flow` and `make model-params` run the logic bench, the flow and the typical model bench by hand. Four sweeps run outside CI and write reports that are committed. `make sweeps` and `make -j3 yield` are described under Temperature and yield. `make -j8 crossings` runs the short benches at the crossings of the specification's ranges that the sign-off corners leave out (runs/crossings.md, with the extra corners in sweeps/crossings.toml), and `make mismatch` runs 30 mismatch samples of the trim, comparator and divider benches at each sign-off corner and of the release bench at ss_cold and ff_hot (runs/mismatch.md). The `release_slow` bench (100 ms ramps, one run a corner, about 5 min each) is run by hand with `signoff sim` (runs/release_slow.md).

## Trim logic bench

The `logic` bench (benches/logic.sh, `make logic`) builds rtl/tafmon_trim.sv with the real-number model and its typical corner's parameters (model/tafmon_corner_tt.sv) under Verilator, and plays the tester: power-up, test mode, the supply held at 1.620 V, the logic's reset released from `test_rst_n`, and a 1 MHz clock. Each case sets the model's offset or resolve time and computes its own answer from the corner's centred ratios, which is the code whose falling threshold is nearest 1.620 V. A found code whose threshold is no more than 0.3 mV farther from 1.620 V than the answer's is taken, as `trim.code_error` takes it. The bench prints a line for each case and ends with `failures = N`, which the logic_bench row holds at 0.

| cases | set up | must hold |
|---|---|---|
| corner_offset | the corner's own offset | the answer |
| near_c16 | code 16's centred threshold at 0, 0.1, 0.2, 0.3, 0.6 and 1.0 mV on either side of 1.620 V | the answer, or its neighbour within 0.3 mV |
| boundary | each code's centred threshold 0.5 mV above and below 1.620 V | the answer, so that every code 0 to 31 is found |
| slow | comparator slowed until 1 mV takes 85 % of its window, each code's centred threshold 1 mV above and below | the answer |
| too_slow | comparator four times slower than its window, code 24 1 mV above and code 20 1 mV below | a wrong code |
| reset_in_search | `test_rst_n` pulsed in the third trial, with a new offset | `done` low, then the new answer |
| test_mode_dropped | `test_mode` low in the third trial and the fuse word changed, the clock running, then test mode and a reset | `trim = fuse ^ 5'b10000` at once and through the idle cycles, then the new answer |
| fuse_blank, fuse_full | normal mode with fuse words 0 and 31 | trim 16 and 15, and the model falls within 0.5 mV of that code's threshold |
| idle_blank, idle_word | normal mode, clock running, `test_rst_n` released and pulsed, the fuse word changed, and the supply dipped across the code's threshold so that `vdd_ok` moves | `done` low, `fuse_code` at its reset value, `centre` low and `trim = fuse ^ 5'b10000` at every clock edge and every change |

Every search case also checks that `centre` is high in test mode. The synchroniser leaves the comparator 14 of the 16 cycles of each trial. A comparator that resolves 1 mV of supply in its 4 us budget resolves 0.3 mV in that window, so a threshold closer than 0.3 mV to a decision boundary may give either neighbour. The too_slow cases show that the model's resolve time reaches the logic. Every search must also raise `done` exactly 82 clock edges after the reset is released (two for the reset synchroniser, then five trials of 16), with `fuse_code = code ^ 5'b10000` and both held afterwards. The planted faults trim_inverted_decision (a bit kept when the synchronised `vdd_ok` is low), search_in_normal_mode (the search's reset follows `test_rst_n` alone) and trim_centre_held_low (`centre` held low in test mode) each fail the bench.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification over corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. It also needs ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, for the layout picture only), OpenROAD with Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`), tclsh 8.6 and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages and checks for the rest. `make plots` alone installs matplotlib from PyPI into build/plot-venv, because no Python on the machine has it; CI does not draw plots.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the scripts that type out the regular ones |
| spice/ | the top level |
| rtl/ | the trim logic |
| model/ | the real-number model and its typical corner's parameters |
| flow/ | the OpenROAD flow's configuration and constraints for the trim logic |
| benches/ | ngspice decks, the threshold scripts they share, the macro and model benches, the co-simulation wrapper, the logic and reset testbenches and the flow script |
| tester/ | the tester procedure and the temperature bench |
| layout/ | the Magic scripts of the drawn core |
| sweeps/ | the crossing, mismatch, temperature and yield sweeps, run outside CI |
| runs/ | the sweeps' reports and the CSV files beside them, generated |
| tcl/ | raw-file reading, crossing and delay extraction, trim figures and the tester's deck writer |
| tests/ | tests of the extraction and of the flow's report reading, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the datasheet, the design review, the failure log, and the datasheet's pictures with their scripts |
