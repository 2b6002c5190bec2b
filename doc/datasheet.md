# tafmon datasheet

tafmon is a brown-out and power-on-reset hard macro for the 1.8 V domain of a SKY130 image-sensor readout chip. It holds `rst_n` low while its supply is below a falling threshold of 1.620 V and releases it a fixed delay after the supply has risen past the threshold plus its hysteresis. The threshold is set by a 5-bit trim code, which the trim logic finds on the tester at 27 C and which is then kept in fuses. The macro draws 3.8 uA at 1.8 V.

A self-biased Widlar current source in weak inversion biases the comparator and the reset delay. A res_high_po divider puts a trimmed fraction of the supply on the comparator's input, and a hysteresis segment at the bottom of the string is shorted while the supply is low, which gives the rising threshold. The comparator has an nfet_01v8_lvt input pair against the chip's 1.000 V reference. The delay charges a 5.4 pF MIM capacitor from a copy of the Widlar current until it is a PMOS Vsg below the supply, where a sense stage drives a Schmitt trigger, and any trip of the comparator empties the capacitor at once, so every recovery waits the full delay. A bias-loss detector asserts reset directly on falls that take the supply below the bias-loss level in the table below, where the Widlar bias collapses and the comparator can no longer decide. Its headroom leg acts as soon as the supply can no longer carry a bias unit through a regular PMOS, without waiting for `nbias` to decay, so that falls of 1.2 to 2.2 us to 0.80 and 0.85 V hold reset from 5 us after the supply passes the threshold less 50 mV. It does not act on falls that stay inside 1.71 to 1.98 V, down to edges of 10 ns.

## Block diagram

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
 │ SAR search, fuse map, test mux ├──► fuse_code[4:0], done, centre
 └────────────────────────────────┘
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | monitored 1.8 V supply |
| vss | ground | single ground |
| vref | input | 1.000 V reference, 10 kohm source, follows vdd until it settles |
| trim4 … trim0 | input | tap code, 0 lowest threshold, 16 untrimmed, 31 highest |
| test_mode | input | high holds the falling ratio, so the comparator has no hysteresis |
| centre | input | high adds the centring segment, which puts the threshold half a step below the falling threshold of the same code; driven by the trim logic in test mode, low in mission mode |
| rst_n | output | reset, low while asserted, load 0.5 pF |
| vdd_ok | output | comparator decision after a gate, high above the threshold, held low while the bias is lost or the reference is absent, load one flip-flop input and 50 fF |
| imon | output | sinks a 1:1 copy of the Widlar current, tied to vss when unused |

The trim logic (rtl/tafmon_trim.sv) sits in the digital domain beside the macro.

| pin | direction | description |
|---|---|---|
| clk | input | tester clock, 1 MHz at most |
| test_rst_n | input | the search's reset in test mode, low active |
| test_mode | input | high selects the search; low holds the search in reset whatever `clk` and `test_rst_n` do, and selects the fuse word |
| vdd_ok | input | the macro's decision, through a two-flop synchroniser |
| fuse[4:0] | input | fuse word |
| trim[4:0] | output | code to the macro's trim pins |
| centre | output | to the macro's `centre` pin, high in test mode |
| fuse_code[4:0] | output | the word to blow, valid when `done` is high, 5'b10000 outside test mode |
| done | output | high when the search has ended, low outside test mode |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd, monitored | 0 | 1.8 | 1.98 | V |
| supply at which reset stays released | 1.71 | | 1.98 | V |
| temperature | −40 | 27 | 85 | C |
| reference vref, through 10 kohm | | 1.000 | | V |
| tester clock clk | | | 1 | MHz |
| rst_n load | | | 0.5 | pF |

Transient runs of the macro need Gear integration (`.option method=gear`) with steps of at most 100 ns, the settings of the tester procedure and of most macro benches that CI runs, and of at most 20 ns where the supply falls slowly through the threshold: at 50 and 100 ns steps Gear set the discharge latch up to 80 ns before the comparator tripped on a 10 us fall at ss, −40 C, and once cleared it again, a runt of about 15 ns on `rst_n` (`reference` bench). Under trapezoidal integration the delay's discharge latch flipped and moved the release at steps of 100 ns and of 20 ns and held at 5 ns (`trapezoid` bench), and under Gear at 250 ns steps the sense keeper jumped to its held state (Design failures).

## Electrical characteristics

The thresholds are the macro's transistors with the comparator and the Widlar bias **extracted** from their layouts (Magic, capacitance only) and the divider and the delay as **schematics** with estimated wire loads. Each figure names its run, and each run is listed below the table. Minimum and maximum are taken over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, −40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors), over mismatch seeds, and over temperature where the run swept it. Typical is tt without mismatch, or the mean where the run has seeds.

| parameter | condition | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| falling threshold, untrimmed | code 16, −40, 27 and 85 C, 30 seeds a corner | 1.6176 | 1.6223 | 1.6274 | V | mismatch |
| falling threshold, trimmed | trimmed at 27 C, −40, 27 and 85 C, 30 seeds a corner | 1.6160 | 1.6182 | 1.6201 | V | mismatch |
| falling threshold, trimmed | −40 to 85 C in 15 C steps, 3 seeds a corner | 1.6176 | 1.6185 | 1.6198 | V | temperature |
| rising threshold, trimmed | −40, 27 and 85 C, 30 seeds a corner | 1.6602 | 1.6626 | 1.6649 | V | mismatch |
| hysteresis | codes 0, 16 and 31, no mismatch | 38.64 | | 51.06 | mV | CI |
| hysteresis, trimmed | −40 to 85 C, 3 seeds a corner | 44.57 | 44.67 | 44.76 | mV | temperature |
| hysteresis, code 16 | −40 to 85 C, 3 seeds a corner | 44.66 | 44.94 | 45.14 | mV | temperature |
| trim step | largest between adjacent codes, no mismatch | | | 3.941 | mV | CI |
| trim step under mismatch | largest of 31 steps, 30 seeds a corner | 3.99 | 4.05 | 4.12 | mV | mismatch |
| trim range | half the span from code 0 to code 31 | 61.045 | 61.045 | | mV | CI |
| reset assertion | supply steps 50 mV below the falling threshold | | 0.826 | 0.832 | us | CI |
| reset delay | after the rising trip, 0 to 1.8 V in 100 us | 21.5 | 32.9 | 50.9 | us | CI |
| reset delay | supply step to the corner's supply, −40 to 85 C, 3 seeds a corner | 22.3 | 33.0 | 49.4 | us | temperature |
| reset held | 0 to 1.8 V in 100 us, from | | | 0.5 | V | CI |
| bias-loss level | slow fall, the detector trips below, delay schematic | 0.907 | 1.000 | 1.113 | V | detector CI (model bench) |
| reset and vdd_ok falls | supply from 1.98 to 1.71 V in 10 ns to 1 us and back, and 1.98 to 1.80 and 1.80 to 1.71 V in 10 ns, −40 and 85 C | | 0 | 0 | | detector CI |
| Widlar current settling | 10 us after a 100 us ramp, error | | 0.0035 | 0.0052 | % | CI |
| quiescent current | 1.8 V, 27 C, released | | 3.776 | | uA | detector CI |
| threshold noise | rms, 1 Hz to 1 GHz, referred to the supply | 0.103 | 0.113 | 0.130 | mV | noise |
| comparator offset | at its input, 30 seeds a corner, sigma 1.1 mV | −1.85 | 0.33 | 3.15 | mV | mismatch |
| model against transistors | falling threshold at code 16, no mismatch | 0.005 | 0.015 | 0.074 | mV | yield (model bench) |

The falling threshold does not move with process: at every code the three corners lie within 0.11 mV of each other (runs/codes.csv). Over the temperature record's three seeds a corner, the trimmed threshold moves by at most 0.39 mV from −40 to 85 C, because the reference is external and the divider is a ratio of one resistor type. The reset delay follows the Widlar current and falls with temperature at every corner, from 39.4 us at −40 C to 27.9 us at 85 C at tt (mean over three seeds, runs/temperature.md, extracted core).

![Falling threshold against temperature, before and after trim](temperature.png)

![Thresholds against code](codes.png)

![Reset timing on a power-up and on a dip](reset_timing.png)

The runs:

| run | what | netlists | record |
|---|---|---|---|
| CI | `.ci/run` on a clean clone of 9f9f3d4, `signoff run` of every row at the three corners, ten seeds a corner for the trim rows | extracted core | README, Results |
| detector CI | `.ci/run` on a clean clone of 53c0d0d, with the bias-loss detector's headroom leg, the model, `ride` (each corner at −40 and 85 C), `bias_loss` and `iq` benches | extracted core | README, Results |
| mismatch | `make mismatch` on 44a6854, 30 seeds a corner of the trim, comparator and divider benches and of the release bench at ss_cold and ff_hot | extracted core | runs/mismatch.md |
| temperature | `make sweeps` on e9745cc, −40 to 85 C in 15 C steps, three seeds a corner, trim at 27 C held | extracted core | runs/temperature.md, runs/temperature.csv |
| yield | `make yield` on 8cda2ff, the model bench at each corner, then 2000 model samples a corner | model, parameters from the extracted core | runs/yield.md, runs/codes.csv |
| noise | `.noise` at the falling threshold, one run a corner on c131dfb | extracted core | README, Threshold noise |
| plots | `make plots`, the waveforms bench at tt for the reset timing | extracted core | doc/reset_timing.png |

The circuits of 5291393, e9745cc and c131dfb are those of 9f9f3d4: the commits between them changed benches, the model, the logic's benches and the documents, not a device. The mismatch record of 44a6854 is on the circuits that added the centring segment, the reference guard and the sense stage, before the sense keeper of 479e1a3. The rows that name the detector CI run are on the present circuits and those that name the mismatch run on the circuits of 44a6854. The other rows, the curves and the temperature and yield records are on the circuits of 9f9f3d4, before those changes, and are not yet remade on the present circuits; the README's Results give the CI run of 53c0d0d on them.

## Errors before and after trim

| error against 1.620 V | samples | least | mean | greatest | sigma | source |
|---|---|---|---|---|---|---|
| untrimmed, code 16 | 30 seeds × 3 corners × 3 temperatures | −4.98 mV | +1.8 mV | +7.83 mV | 2.8 mV | transistors, mismatch |
| trimmed at 27 C | the same | −2.20 mV | −0.11 mV | +2.33 mV | 1.3 mV | transistors, mismatch |
| untrimmed, code 16 | 2000 draws a corner | | +2.34 to +2.44 mV | | 1.78 to 1.83 mV | model, yield |
| trimmed | 2000 draws a corner | −4.04 mV | | 0.00 mV | | model, yield |

During the search the trim logic drives `centre` high, which lowers every code's threshold by about half a step, so the search ends on the code whose falling threshold is nearest 1.620 V and the trimmed error lies within about half a step of the target. The transistor rows come from `make mismatch` on 44a6854, the model rows from the yield record of 8cda2ff, made with the earlier search that kept the largest code at or below 1.620 V (−4.04 to 0.00 mV), which is remade with the next datasheet. Of the 6000 model draws none lies outside ±10 mV before or after trim (runs/yield.md), and no transistor sample lies outside ±15 mV after trim at any temperature. The ±15 mV window leaves about 11 mV for the drift and the tester's own error after the trim's 4 mV.

## Tester procedure and fuse map

The tester procedure is tester/trim.tcl (`make trim`). It runs at 27 C:

1. Power the macro and the logic at 1.8 V with `test_mode` and `test_rst_n` low.
2. Raise `test_mode`, which holds the divider at its falling ratio, hands the logic's reset to `test_rst_n` and lets the logic drive `centre` high.
3. Set the supply to 1.620 V and let it settle for 10 us.
4. Start the clock at 1 MHz at most and release `test_rst_n`.
5. Wait for `done`, 82 clock edges after the release, and read `fuse_code`.
6. Blow the fuses with `fuse_code`, drop `test_mode`, and check the falling threshold at the blown code.

Each trial holds one bit for 16 cycles, so that the comparator resolves 1 mV of supply from either saturated state before the synchronised decision is taken. The logic keeps a bit when `vdd_ok` is high, that is when the threshold at the trial code is at or below the held supply.

| word | value |
|---|---|
| fuse_code | code ^ 5'b10000 |
| trim in normal mode | fuse ^ 5'b10000 |
| blank fuse word | code 16, the untrimmed threshold |

## Trim logic timing

| parameter | value |
|---|---|
| clock | 1 MHz at most (constrained at 1000 ns) |
| search | 82 clock edges from the release of `test_rst_n` to `done`: 2 for the reset synchroniser, then 5 trials of 16 (81.0 us at 1 MHz in the trim bench at tt, CI of 9f9f3d4, extracted core) |
| cells | 113 on sky130hd, 19 of them flip-flops, on a die of 2993 um² |
| worst setup slack | 8.21 ns, ss at 100 C and 1.60 V, derated 1.05 late |
| worst hold slack | 0.079 ns, ff at −40 C and 1.95 V, derated 0.95 early |
| routing | no violation after detailed routing |

The slacks come from the stock OpenROAD flow (the `flow` bench in the CI of 9f9f3d4, routed, with OpenRCX parasitics). The cell count and die are those of the flow's run on b7d2cbf, whose logic and constraints are the release's. `vdd_ok`, both resets and `test_mode` are asynchronous to `clk` and are bounded to 10 ns with no hold check, and `trim` is bounded to 20 ns because the divider's tap is given a whole trial to settle.

## Layout

| cell | size | devices | checks |
|---|---|---|---|
| tafmon_comparator | 44.0 × 37.2 um, 1654 um² | 13 | DRC (Magic and KLayout) and LVS clean, signoff/core.toml in the CI of 9f9f3d4 |
| tafmon_bias | 6019 um² | 27 | DRC (Magic and KLayout) and LVS clean, signoff/core.toml in the CI of 9f9f3d4 |

The comparator's input pair is drawn as a 2 × 2 common centroid with dummies at the row ends inside a guard ring. The bias has its nine Widlar units in a 3 × 3 array round M1, inside a ring of 16 dummies, with the mirror row interdigitated.

![Core layout: comparator (left) and Widlar bias (right)](core_layout.png)

## Open items

- The divider and the delay are not drawn. Their figures are schematic figures with estimated wire loads.
- Under mismatch the largest trim step exceeds 4 mV in 29 of 30 seeds at every corner (at most 4.12 mV). The trim step row is judged without mismatch, as the specification states it.
- Transient runs are noiseless. The threshold noise is estimated by `.noise`, and near a code boundary a tester may take either neighbouring code.
- The model has no temperature term. Its parameters are those of one corner and temperature.
