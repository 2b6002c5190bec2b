# tafmon

tafmon is a brown-out and power-on-reset hard macro for the 1.8 V domain of a SKY130 image-sensor readout chip. It compares a trimmed fraction of its own supply with the chip's 1.000 V reference, holds `rst_n` low while the supply is below a falling threshold of 1.620 V, and releases it a fixed delay after the supply has risen past the threshold plus its hysteresis. While the reference is absent, reset is held and the delay is counted from its arrival. `vdd_ok` gives the comparator's decision without the delay, and is held low whenever reset is held by a loss of bias or of the reference.

A 5-bit code moves the threshold in steps of 3.941 mV (CI run of 9f9f3d4; see Results). On the tester, a successive-approximation search in the trim logic finds the code at 27 C with the supply held at 1.620 V, and the code is kept in fuses. During the search the logic drives `centre` high, which adds a centring segment at the bottom of the divider and lowers every code's threshold by half a step, so that the search ends on the code whose falling threshold is nearest 1.620 V. Outside test mode the search is held in reset and `trim` follows the fuse word.

The datasheet (doc/datasheet.md) gives the block diagram, the pins, the operating conditions, the electrical characteristics over corners, seeds and temperature, the errors before and after trim, the tester procedure and fuse map, the trim logic's timing and the layout.

## Blocks

| block | file | circuit |
|---|---|---|
| tafmon_bias | xschem/tafmon_bias.sch, layout/tafmon_bias.tcl | Self-biased Widlar pair in weak inversion: M1 one unit of nfet_01v8 10/1, M2 eight units, Rs of 8 × 82.3 um res_high_po_1p41 pieces (154 kohm), 1:1 pfet_01v8 mirror, a start-up branch that returns through its own diode, and a 1:1 copy on `imon`. Drawn with the nine Widlar units in a 3 × 3 array round M1 inside a ring of dummies, and the mirror row interdigitated |
| tafmon_divider | xschem/tafmon_divider.sch | 1.2 Mohm res_high_po string of 1 um pieces, 31 graded segments, a 5-level transmission-gate tree with lvt PMOS, a 50 kohm hysteresis segment shorted while neither `ok` nor `test_mode` is high, and a 2.46 kohm centring piece at the bottom of the string shorted by an NMOS while `centre` is low |
| tafmon_comparator | xschem/tafmon_comparator.sch, layout/tafmon_comparator.tcl | nfet_01v8_lvt pair (two 6/4 halves a side) with an nbias tail, pfet_01v8_lvt self-cascoded mirror load, lvt common-source second stage with an nbias sink, and an inverter. Drawn with the pair's halves in a 2 × 2 common centroid with dummies at the row ends inside a guard ring |
| tafmon_delay | xschem/tafmon_delay.sch | Half the Widlar current, from four mirror units, into a 52 × 52 um (5.4 pF) cap_mim_m3_1, a latched discharge that holds until the capacitor is empty, a sense stage that trips once the capacitor is a PMOS Vsg below the supply, a CMOS Schmitt trigger, output inverters, an output stage held asserted while the discharge latch is set, a collapse guard that runs from its own reservoir, a bias-loss detector (one bias unit against an lvt pull-up gated by `pbias`) and a reference guard (an NMOS with its gate on `vref` against one bias unit), either of which sets the discharge, and a NOR gate after the comparator that drives `vdd_ok` |
| tafmon | spice/tafmon.spice | The four leaves with the estimated wire loads of the routes between them |
| tafmon_trim | rtl/tafmon_trim.sv | Successive-approximation search, held in reset outside test mode, two-flop synchroniser on `vdd_ok`, 16 cycles a bit, fuse map, `centre` high in test mode |

The divider's regular string and tap tree are typed out with their wires by xschem/tafmon_divider.tcl, which also holds the string's sizing; its hysteresis short and trim complements are drawn by hand in xschem/tafmon_divider_control.sch, which the script copies into the sheet. The other three schematics are drawn by hand. The comparator and the bias are drawn in Magic by layout/core.tcl, which `make` runs, and every bench that includes them simulates their extracted netlists.

![Core layout: comparator (left) and Widlar bias (right)](doc/core_layout.png)

The picture is drawn from the GDS of `make layout` by doc/core_layout.py. The comparator is 44.0 × 37.2 um (1654 um²) and the bias 6019 um² (signoff run of signoff/core.toml).

## Results

The figures below were made by the CI run of commit 9f9f3d4 (`.ci/run` on a clean clone with an empty HOME, 2026-12-25, 6 min 56 s wall and 43.4 CPU-min on 8 cores). `signoff run` ended in SIGNOFF PASS for both signoff/tafmon.toml and signoff/core.toml. In both, the comparator and the bias are their **extracted layouts** (Magic, capacitance only: 156 fF of wiring in the comparator and 135 fF in the bias), while the divider and the delay are **schematics** with estimated wire loads, which is why signoff prints "met on the schematic". The run logs show the extracted netlist in every trim, dip and model run: for example build/signoff/tafmon/spec/trim/ss_cold_sample_2/trim.sp includes cells.spice beside it, whose lines 2 and 87 read `* tafmon_bias, extracted by Magic` and `* tafmon_comparator, extracted by Magic`, and build/signoff/tafmon/spec/dip/ss_cold/cells.spice and spec/model/ff_hot/cells.spice read the same. Each row is the worst over the corners tt, ss_cold and ff_hot, with ten mismatch samples at each corner for the trim rows. The model_vth figure is the **model** against the transistors. The logic rows are **RTL** simulations, and the flow rows are timed on the **routed layout** of the trim logic with the parasitics that OpenRCX extracts in the flow. The last column gives the schematic figure of the CI run of 141cddb, before the core was drawn and before the repairs of the third design review.

| row | limit | worst, 9f9f3d4 | at | tt | 141cddb, schematic |
|---|---|---|---|---|---|
| vth_trimmed, falling threshold after trim at −40, 27 and 85 C | 1.605 to 1.635 V | 1.6176 V | ss_cold, sample 2 | 1.6177 to 1.6196 V | 1.6163 V |
| vth_trimmed_stretch | 1.610 to 1.630 V | 1.6176 V | ss_cold, sample 2 | 1.6177 to 1.6196 V | 1.6163 V |
| trim_spare, untrimmed threshold inside the trim range | at least 20 mV | 56.03 mV | tt, sample 10 | 56.03 to 61.08 mV | 55 mV |
| release_window, rising threshold after trim | at most 1.71 V | 1.6645 V | ss_cold, sample 1 | 1.6622 to 1.6644 V | 1.6648 V |
| trim_step | at most 4 mV | 3.941 mV | every corner | 3.941 mV | 3.941 mV |
| trim_range, half the span of codes 0 to 31 | at least 60 mV | 61.045 mV | every corner | 61.045 mV | 61.045 mV |
| hysteresis at codes 0, 16 and 31 | 30 to 60 mV | 38.64 mV (least), 51.06 mV (greatest) | tt | 38.64 to 51.06 mV | 38.64 mV |
| assert_time, 50 mV below the threshold | at most 5 us | 0.832 us | ss_cold | 0.826 us | 0.763 us |
| ramp_hold, 0 to 1.8 V in 100 us | at most 0.9 V | 0.500 V (the bench's floor) | every corner | 0.500 V | 0.500 V |
| ramp_release | 15 to 60 us | 21.5 us (least), 50.9 us (greatest) | ff_hot, ss_cold | 32.9 us | 21.5 us, 50.8 us |
| ramp_bias | at most 5 % | 0.0052 % | ff_hot | 0.0035 % | 0.0105 % |
| iq at 1.8 V, 27 C | at most 16 uA (stretch 8 uA) | 3.008 uA | tt | 3.008 uA | 2.857 uA |
| startup, ramps of 1 us and 10 ms | at most 5 % | 0.0058 % | ss_cold | 0.00002 % | 0.0326 % |
| startup_leak, injector current after settling | at most 10 nA | 0.0019 nA | ff_hot | 0.0013 nA | new row (9.45 nA at ff_hot by review) |
| function_tt, whole macro with the trim logic | 0 missed steps | 0 | tt | 0 | 0 |
| function | 0 missed steps | 0 | all three | 0 | 0 |
| trim_code, found code against its neighbours | 0 | 0 | all 30 samples | 0 | 0 |
| collapse_recovery, collapses to 0.9, 0.5 and 0 V | 0 missed | 0 | all three | 0 | 0 |
| brownout, falls of 0.1 to 10 us to 1.5, 0.9, 0.5 and 0 V | 0 missed | 0 | all three | 0 | new row |
| settle, vdd_ok held 0.5 mV on either side of the trip | 0 changes | 0 | all three | 0 | 0 |
| settle_side, the side vdd_ok ends on at those two levels | 0 wrong | 0 | all three | 0 | 0 |
| trapezoid_release, 1 us dip under trapezoidal integration | 0.9 to 1.1 of the power-up delay | 0.99986 to 1.0039 | ss_cold, ff_hot | 1.0012 | new row |
| core response, comparator alone at 1.57 V, ±31 mV (signoff/core.toml) | at most 5 us | 0.461 us | ss_cold | 0.350 to 0.461 us | not built |
| model_vth, model's falling threshold at code 16 against the transistors' (model bench) | at most 5 mV | 0.074 mV | ff_hot | 0.015 mV | new row |
| logic_bench, failed cases of the trim logic around the model | 0 | 0 of 146 | no corner | 0 | new row |
| logic_reset, output bits unknown after reset | 0 | 0 | no corner | 0 | new row |
| flow_routed, flow_setup, flow_hold | 0 violations, slack at least 0 ns | 0 violations, 8.21 ns setup, 0.079 ns hold | slow and fast Liberty corners | | new rows |
| faults: brownout_detector, trim_bus_reversed, trim_inverted_decision, done_without_reset; centroid_swap (signoff/core.toml) | each caught | brownout 20 missed, model_vth 59.09 mV, logic_bench 142, logic_reset 2; LVS mismatch | | | |

The model benches that `make yield` ran at the three corners (runs/yield.md) give the same model_vth figures, 0.015, 0.005 and 0.074 mV.

The ramp bench counts the hold from the first point at which the supply is above 0.5 V, so its 0.500 V is the bench's floor and not a measured level: reset is held at least from 0.5 V. The reset delay is 32.8 us at tt, 49.2 us at ss_cold and 22.9 us at ff_hot (macro bench, same run). The shortest, 21.5 us at ff_hot on the 100 us ramp, is 6.5 us above the 15 us limit. The open items stand in signoff/pending, which CI prints.

The core alone passes DRC (Magic and the kit's KLayout deck) and LVS, with 13 devices in the comparator (1654 um²) and 27 in the bias (6019 um²), and the planted centroid fault is caught by LVS (signoff run of signoff/core.toml in the same CI run).

### Errors before and after trim

The errors before and after trim, on the transistors under mismatch and on the model over 2000 draws a corner, are tabulated in the datasheet. Over 30 seeds at each corner and at −40, 27 and 85 C, the untrimmed falling threshold lies between −2.39 and +7.44 mV of 1.620 V and the trimmed one between −4.01 and +0.13 mV (runs/mismatch.md).

### Mismatch of the divider and comparator

The trim step and range rows are judged without mismatch, as the specification states them. Under mismatch (same 30 samples a corner) the largest step between adjacent codes is 3.99 to 4.12 mV and exceeds 4 mV in 29 of the 30 samples at every corner, because the largest of 31 steps, each moved by its own resistors' mismatch, lies above the nominal 3.941 mV. The half span stays at 60.84 to 61.31 mV. The comparator's offset has a sigma of 1.1 mV (−1.85 to +3.15 mV), which the trim takes out with the divider's own error.

### Threshold noise

The `noise` bench runs `.noise` on the divider, comparator and bias at the falling threshold (code 16, test mode) and refers the first stage's output noise, integrated from 1 Hz to 1 GHz, to the supply through its low-frequency gain. The kit's res_high_po pieces are noisy in ngspice (a 100/1 piece gives the 23 nV/√Hz of its 32 kohm), and the bench uses the sparse solver, since KLU has no noise analysis. On the extracted core (runs of c131dfb, one each) the rms threshold noise is 0.113 mV at tt, 0.103 mV at ss_cold and 0.130 mV at ff_hot, shared about equally between the divider and the comparator. That is a third of the 0.3 mV resolution of `trim.code_error` and a quarter of the 0.5 mV levels of the settle row, and 3 % of the 3.94 mV trim step. On a tester, a sample whose threshold lies within a few tenths of a millivolt of a code boundary can therefore take either code, which moves its trimmed threshold by one step inside the ±15 mV window. Transient runs are noiseless. The noise bench is not run by CI, since no row uses it.

### Crossings

`make crossings` ran the short benches at twelve crossings of the specification's ranges outside the sign-off corners: ss and ff at both temperature ends, sf and fs at both ends, fast and hot at 1.71 V, slow and cold at 1.98 V, tt at 1.71 and 1.98 V, and passives against transistors. Every row held (runs/crossings.md, on acfcbfe, whose circuits are those of c131dfb). The first run found two misses at fs, −40 C, both fixed in the circuit (failure log): a start-up of 10 us and a reset only half asserted after a loss of bias.

### CPU time at tt

One run of each bench at tt, on the circuits of c131dfb, user time including ngspice. The model, logic, reset, flow, waveforms and temperature benches were timed by single runs on the commits from b7d2cbf to ce4383c, which changed none of their circuits; the temperature figure is the wall time of one seed's ngspice run on one core:

| bench | CPU | bench | CPU |
|---|---|---|---|
| divider | 8.1 s | brownout | 52.1 s |
| hyst | 21.1 s | trapezoid | 60.8 s |
| dip | 9.3 s | trim (one sample) | 49.7 s |
| ramp | 12.4 s | macro | 43.7 s |
| iq | 10.3 s | core | 4.1 s |
| startup | 6.8 s | noise | 5.3 s |
| settle | 8.6 s | delay | 67.7 s |
| bias | 2.3 s | comparator | 8.8 s |
| model | 50.4 s | logic (Verilator build included) | 25.4 s |
| reset | 1.0 s | flow | 67.8 s |
| waveforms | 14.1 s | temperature (one seed, ten temperatures) | about 220 s |

## Model

model/tafmon_model.sv is a real-number model of the macro with its pins, in SystemVerilog that both Icarus and Verilator run. The divider's falling and rising ratios k_f(code) and k_r(code) are parameters, one 32-bit word a code in parts per billion. The comparator sees k·vdd against vref plus its offset and is a first-order stage clipped at its input-referred swing, so that from saturation an overdrive resolves in τ·ln(1 + swing/|overdrive|). The delay charges C from I_ch after the last rising trip and releases reset at the Schmitt threshold V_ST, so the delay is C·V_ST/I_ch, and a fall of `vdd_ok` empties it at once. Below the bias-loss level reset is asserted whatever the comparator's inputs. The model steps in 10 ns.

The `model` bench (benches/model.tcl) measures the parameters on the blocks at its corner, through the netlists that signoff gives (comparator and bias extracted): k_f and k_r at all 32 codes from the divider bench's own deck, the comparator's offset at 1.62 V, its resolve time at seven overdrives from 0.5 to 32 mV on steps that the divider itself makes at code 16 (to which τ and the swing are fitted with the model's own tap lag in front), the delay's capacitor from the kit's model at its drawn size, the ramp's slope and V_ST from a release, and the bias-loss level from a slow fall of the supply. It writes the parameters as a package (tafmon_corner), runs the model's falling and rising thresholds and delay in Icarus, finds the transistors' thresholds at code 16 on the whole macro, and prints `model.vth_error_mv`. The typical corner's package is committed as model/tafmon_corner_tt.sv, written by `make model-params`, for the logic bench.

| figure, model bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| falling threshold at code 16, model against transistors | 0.015 mV | 0.005 mV | 0.074 mV |
| rising threshold at code 16, model against transistors | 0.021 mV | 0.030 mV | 0.005 mV |
| comparator offset | 0.275 mV | 0.275 mV | 0.328 mV |
| resolve τ and swing, worst fit error | 0.62 us, 44.7 mV, 4.3 % | 0.69 us, 39.4 mV, 6.0 % | 0.54 us, 53.7 mV, 2.7 % |
| I_ch, C, V_ST | 218 nA, 6.08 pF, 1.178 V | 154 nA, 6.81 pF, 1.117 V | 298 nA, 5.40 pF, 1.267 V |
| delay, model against delay block | 32.87 against 32.90 us | 49.22 against 49.25 us | 22.94 against 22.97 us |

The figures are those of runs/yield.md. The planted fault trim_bus_reversed wires the top level's trim bus to the divider in reverse bit order, so code 16 on the pins selects the divider's code 1. The transistors' threshold then falls 59 mV below the model's, and model_vth fails (one run at tt on the schematic, 59.08 mV).

## Temperature and yield

`make sweeps` runs the `temperature` bench (tester/temperature.tcl) at tt, ss_cold and ff_hot with three seeds each. The tester's search runs at 27 C, and the found code is held while the falling and rising thresholds at that code and at code 16 and the reset delay are measured from −40 to 85 C in 15 C steps (runs/temperature.md and runs/temperature.csv, on e9745cc with the comparator and bias extracted, 11.5 min wall on three cores). No figure missed its limit. The trimmed falling threshold lies between −2.39 and −0.20 mV of 1.620 V over every corner, seed and temperature, and the delay between 22.3 and 49.4 us.

`make yield` runs the model bench at each corner and then the trim search on the model (rtl/tafmon_trim.sv in Verilator) for 2000 draws a corner of comparator offset and divider ratio errors, with the spreads of runs/mismatch.md (runs/yield.md, 1.5 min wall on three cores). None of the 6000 draws lies outside ±10 mV of 1.620 V, before or after trim. The model has no temperature term, so each corner's draws are trimmed and read at that corner's own temperature.

`make plots` draws the datasheet's curves (doc/plots.py, with matplotlib from PyPI in build/plot-venv) from runs/temperature.csv, runs/codes.csv and a run of the `waveforms` bench at tt, and the core's layout picture.

## Trim logic: reset test and flow

The `reset` bench (benches/reset/) simulates rtl/tafmon_trim.sv in Icarus 13 from a power-up with every input unknown, the clock included. One copy of the logic is then reset from `test_rst_n` in test mode and another from the macro's `rst_n` in normal mode, each with the clock running and the other inputs known. Every output bit (`trim`, `fuse_code`, `done`) is checked for x or z after four cycles of reset and on each of the 20 cycles after release, and the bench prints the number of bits found unknown. The planted fault done_without_reset leaves `done` out of the search's reset, and the bench then finds `done` unknown in both modes.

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

`make logic`, `make flow` and `make model-params` run the logic bench, the flow and the typical model bench by hand. Four sweeps run outside CI and write reports that are committed. `make sweeps` and `make -j3 yield` are described under Temperature and yield. `make -j8 crossings` runs the short benches at the crossings of the specification's ranges that the sign-off corners leave out (runs/crossings.md, with the extra corners in sweeps/crossings.toml), and `make mismatch` runs 30 mismatch samples of the trim, comparator and divider benches at each sign-off corner (runs/mismatch.md).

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
