# tafmon

tafmon is a brown-out and power-on-reset hard macro for the 1.8 V domain of a SKY130 image-sensor readout chip. It compares a trimmed fraction of its own supply with the chip's 1.000 V reference, holds `rst_n` low while the supply is below a falling threshold of 1.620 V, and releases it a fixed delay after the supply has risen past the threshold plus its hysteresis.

A 5-bit code moves the threshold in steps of 3.941 mV (schematic, CI run of 141cddb; see Results). On the tester, a successive-approximation search in the trim logic finds the code at 27 C with the supply held at 1.620 V, and the code is kept in fuses.

```
 vref (1.000 V, 10 kohm) ────────────────────────┐
                                                 │
 vdd ─┬──────────────┬────────────────────┬──────┼─────────────┬──────────┐
      │              │                    │      │             │          │
 ┌────┴─────┐   ┌────┴─────────┐     ┌────┴──────┴──┐     ┌────┴──────┐   │
 │ bias     │   │ divider      │ tap │ comparator   │ ok  │ delay     │   │
 │ Widlar   │   │ res_high_po  ├────►│ lvt pair     ├──┬─►│ I into C, ├───┼─► rst_n
 │ weak inv.│   │ 5-bit TG tap │     │ casc. load   │  │  │ Schmitt,  │   │
 │ start-up │   │ hyst. tap    │◄─┐  │ 2nd stage    │  │  │ discharge │   │
 └─┬──┬──┬──┘   └──▲───────────┘  │  └──▲───────────┘  │  └──▲────────┘   │
   │  │  │         │ trim[4:0]    └─────┼──────────────┤     │ p/nbias    │
   │  │  └─ imon   │ test_mode          │ nbias        └─────┼────────────┴─► vdd_ok
   │  └────────────┼────────────────────┘                    │
   └───────────────┼─────────────────────────────────────────┘
                   │
 ┌─────────────────┴──────────────┐
 │ trim logic (SystemVerilog)     │◄── clk, test_rst_n, test_mode, fuse[4:0]
 │ SAR search, fuse map, test mux ├──► fuse_code[4:0], done
 └────────────────────────────────┘
```

## Blocks

| block | file | circuit |
|---|---|---|
| tafmon_bias | xschem/tafmon_bias.sch, layout/tafmon_bias.tcl | Self-biased Widlar pair in weak inversion: M1 one unit of nfet_01v8 10/1, M2 eight units, Rs of 8 × 82.3 um res_high_po_1p41 pieces (154 kohm), 1:1 pfet_01v8 mirror, a start-up branch that returns through its own diode, and a 1:1 copy on `imon`. Drawn with the nine Widlar units in a 3 × 3 array round M1 inside a ring of dummies, and the mirror row interdigitated |
| tafmon_divider | xschem/tafmon_divider.sch | 1.2 Mohm res_high_po string of 1 um pieces, 31 graded segments, a 5-level transmission-gate tree with lvt PMOS, and a 50 kohm hysteresis segment shorted while neither `ok` nor `test_mode` is high |
| tafmon_comparator | xschem/tafmon_comparator.sch, layout/tafmon_comparator.tcl | nfet_01v8_lvt pair (two 6/4 halves a side) with an nbias tail, pfet_01v8_lvt self-cascoded mirror load, lvt common-source second stage with an nbias sink, and an inverter. Drawn with the pair's halves in a 2 × 2 common centroid with dummies at the row ends inside a guard ring |
| tafmon_delay | xschem/tafmon_delay.sch | Half the Widlar current into a 55 × 55 um (6.05 pF) cap_mim_m3_1, a latched discharge that holds until the capacitor is empty, a CMOS Schmitt trigger, output inverters, a collapse guard that runs from its own reservoir, and a bias-loss detector (one bias unit against an lvt pull-up gated by `pbias`) that sets the discharge and pulls `rst_n` low once the bias is gone |
| tafmon | spice/tafmon.spice | The four leaves with the estimated wire loads of the routes between them |
| tafmon_trim | rtl/tafmon_trim.sv | Successive-approximation search, two-flop synchroniser on `vdd_ok`, 16 cycles a bit, fuse map |

The divider's regular string and tap tree are typed out by xschem/tafmon_divider.tcl; the other three schematics are drawn by hand. The comparator and the bias are drawn in Magic by layout/core.tcl, which `make` runs, and every bench that includes them simulates their extracted netlists.

![Core layout: comparator (left) and Widlar bias (right)](doc/core_layout.png)

The picture is drawn from the GDS of `make layout` by doc/core_layout.py. The comparator is 44.0 × 37.2 um (1654 um²) and the bias 6019 um² (signoff run of signoff/core.toml).

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | monitored 1.8 V supply, 0 to 1.98 V |
| vss | ground | single ground |
| vref | input | 1.000 V reference, 10 kohm source, follows vdd until it settles |
| trim4 … trim0 | input | tap code, 0 lowest threshold, 16 untrimmed, 31 highest |
| test_mode | input | high holds the falling ratio |
| rst_n | output | reset, low while asserted, load 0.5 pF |
| vdd_ok | output | comparator decision, high above threshold, load one flip-flop input and 50 fF |
| imon | output | sinks a 1:1 copy of the Widlar current, tied to vss when unused |

The trim logic has the pins clk (1 MHz at most), test_rst_n, test_mode, rst_n, vdd_ok, fuse[4:0], trim[4:0], fuse_code[4:0] and done. In normal mode it drives `trim = fuse ^ 5'b10000`, so a blank fuse word gives the untrimmed code 16. In test mode it takes its reset from `test_rst_n`, tries each bit from the MSB down for 16 cycles, keeps a bit when the synchronised `vdd_ok` is high, and ends with `fuse_code = code ^ 5'b10000` and `done` high after 81 cycles.

## Results

All figures below are from the **schematic** (xschem netlists of the four leaves, no layout extracted), made by the CI run of commit 141cddb (`.ci/run` on a clean clone with an empty HOME, 2026-12-25, the same figures as the run of a927d87, `signoff run signoff/tafmon.toml`, SIGNOFF OPEN). Each row is the worst over the corners tt, ss_cold and ff_hot that the specification names, with ten mismatch samples at each corner for the trim rows; "tt" is the figure at the typical corner. No figure here comes from the real-number model or an extracted layout: neither is built yet. Two rows name the extracted core; they are met on the schematic only.

| row | limit | worst | at | tt | status |
|---|---|---|---|---|---|
| vth_trimmed, falling threshold after trim at −40, 27 and 85 C | 1.605 to 1.635 V | 1.6163 V | tt, sample 2 | 1.6163 to 1.6201 V | met on the schematic |
| vth_trimmed_stretch | 1.610 to 1.630 V | 1.6163 V | tt, sample 2 | 1.6163 to 1.6201 V | met on the schematic |
| trim_spare, untrimmed threshold inside the trim range | at least 20 mV | 55 mV | tt, sample 2 | 55 to 61.08 mV | met on the schematic |
| release_window, rising threshold after trim | at most 1.71 V | 1.6648 V | tt, sample 6 | 1.6602 to 1.6648 V | met on the schematic |
| trim_step | at most 4 mV | 3.941 mV | tt | 3.941 mV | met on the schematic |
| trim_range, half the span of codes 0 to 31 | at least 60 mV | 61.045 mV | tt | 61.045 mV | met on the schematic |
| hysteresis at codes 0, 16 and 31 | 30 to 60 mV | 38.64 mV | tt | 38.64 to 51.06 mV | met on the schematic |
| assert_time, 50 mV below the threshold | at most 5 us | 0.763 us | ss_cold | 0.722 us | met on the schematic |
| ramp_hold, 0 to 1.8 V in 100 us | at most 0.9 V | 0.500 V | tt | 0.500 V | met on the schematic |
| ramp_release | 15 to 60 us | 21.5 us (least), 50.8 us (greatest) | ff_hot, ss_cold | 32.8 us | met on the schematic |
| ramp_bias | at most 5 % | 0.0105 % | ss_cold | 0.0076 % | met on the schematic |
| iq at 1.8 V, 27 C | at most 16 uA (stretch 8 uA) | 2.857 uA | tt | 2.857 uA | met on the schematic |
| startup, ramps of 1 us and 10 ms | at most 5 % | 0.0326 % | ss_cold | 0.0233 % | met on the schematic |
| function_tt, whole macro with the trim logic | 0 missed steps | 0 | tt | 0 | met on the schematic |
| function | 0 missed steps | 0 | all three | 0 | met on the schematic |
| trim_code, found code against its neighbours | 0 | 0 | all 30 samples | 0 | met on the schematic |
| collapse_recovery, collapses to 0.9, 0.5 and 0 V | 0 missed | 0 | all three | 0 | met on the schematic |
| settle, vdd_ok held 0.5 mV on either side of the trip | 0 changes | 0 | all three | 0 | met on the schematic |
| settle_side, the side vdd_ok ends on at those two levels | 0 wrong | 0 | all three | 0 | met on the schematic |
| model_vth | at most 5 mV | — | — | — | open: the model is not built yet |
| logic_bench, logic_reset | 0 | — | — | — | open: not built yet |
| flow_routed, flow_setup, flow_hold | 0 violations, slack at least 0 ns | — | — | — | open: the flow script is not built yet |

The trim search at tt finds codes 13 to 16 over the ten samples, and the untrimmed error at 27 C spans −2.7 to +8.2 mV (same run). The reset delay at tt is 32.8 us (macro bench, same run). The open items stand in signoff/pending, which CI prints.

## Use

`make trim` runs the tester procedure at the typical corner: it powers the macro, enters test mode, resets the logic from the test pin, holds vdd at 1.620 V at 27 C, clocks the search with the logic co-simulated in ngspice through d_cosim and Verilator, reads `fuse_code`, applies the code, and measures the trimmed falling and rising thresholds at −40, 27 and 85 C, and the untrimmed one (code 16) at the same temperatures. `tclsh tester/trim.tcl --process ss` runs it on another process corner.

`make check` is the test command. It builds the xschem netlists, the co-simulation library and the core's GDS (`make layout`), runs the extraction tests (closing on a line `N passed, N failed`), and runs `signoff run` on each configuration in signoff/: signoff/tafmon.toml for the whole macro, with the comparator and bias extracted, and signoff/core.toml for the drawn core alone.

Two sweeps run outside CI and write reports that are committed: `make -j8 crossings` runs the short benches at the crossings of the specification's ranges that the sign-off corners leave out (runs/crossings.md, with the extra corners in sweeps/crossings.toml), and `make mismatch` runs 30 mismatch samples of the trim, comparator and divider benches at each sign-off corner (runs/mismatch.md).

## Tools

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification over corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. It also needs ngspice 45 with d_cosim, xschem, Verilator, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, for the layout picture only), tclsh 8.6 and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages and checks for the rest.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the scripts that type out the regular ones |
| spice/ | the top level |
| rtl/ | the trim logic |
| benches/ | ngspice decks, the threshold scripts they share, the macro bench and the co-simulation wrapper |
| tester/ | the tester procedure |
| layout/ | the Magic scripts of the drawn core |
| sweeps/ | the crossing and mismatch sweeps, run outside CI |
| runs/ | the sweeps' reports, generated |
| tcl/ | raw-file reading, crossing and delay extraction, trim figures and the tester's deck writer |
| tests/ | tests of the extraction, with the inputs they use in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, the failure log and the core layout's picture with its script |
