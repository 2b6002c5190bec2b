# tafmon

tafmon is a brown-out and power-on-reset hard macro for the 1.8 V domain of a SKY130 image-sensor readout chip. It compares a trimmed fraction of its own supply with the chip's 1.000 V reference, holds `rst_n` low while the supply is below a falling threshold of 1.620 V, and releases it a fixed delay after the supply has risen past the threshold plus its hysteresis.

A 5-bit code moves the threshold in steps of 3.94 mV. On the tester, a successive-approximation search in the trim logic finds the code at 27 C with the supply held at 1.620 V, and the code is kept in fuses.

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
   │  │  │         │ trim[4:0]    └─────┼──────────────┤     │ pbias      │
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
| tafmon_bias | xschem/tafmon_bias.sch | Self-biased Widlar pair in weak inversion: M1 one unit of nfet_01v8 10/1, M2 eight units, Rs of 8 × 58/1 um res_high_po (153 kohm), 1:1 pfet_01v8 mirror, start-up branch and a 1:1 copy on `imon` |
| tafmon_divider | xschem/tafmon_divider.sch | 1.2 Mohm res_high_po string of 1 um pieces, 31 graded segments, a 5-level transmission-gate tree with lvt PMOS, and a 50 kohm hysteresis segment shorted while neither `ok` nor `test_mode` is high |
| tafmon_comparator | xschem/tafmon_comparator.sch | nfet_01v8_lvt pair (two 6/4 halves a side) with an nbias tail, pfet_01v8_lvt self-cascoded mirror load, lvt common-source second stage with an nbias sink, and an inverter |
| tafmon_delay | xschem/tafmon_delay.sch | Half the Widlar current into a 6.1 pF cap_mim_m3_1, a latched discharge that holds until the capacitor is empty, a CMOS Schmitt trigger, output inverters, and a collapse guard that runs from its own reservoir |
| tafmon | spice/tafmon.spice | The four leaves with the estimated wire loads between them |
| tafmon_trim | rtl/tafmon_trim.sv | Successive-approximation search, two-flop synchroniser on `vdd_ok`, 16 cycles a bit, fuse map |

The divider schematic is typed out by xschem/tafmon_divider.tcl, and the bias and delay schematics by the scripts in xschem/generate/. The comparator schematic is drawn by hand.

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

RESULTS

## Use

`make trim` runs the tester procedure at the typical corner: it powers the macro, enters test mode, resets the logic from the test pin, holds vdd at 1.620 V at 27 C, clocks the search with the logic co-simulated in ngspice through d_cosim and Verilator, reads `fuse_code`, applies the code, and measures the trimmed falling and rising thresholds at −40, 27 and 85 C. `tclsh tester/trim.tcl --process ss` runs it on another process corner.

`make check` is the test command. It builds the xschem netlists and the co-simulation library, runs the extraction tests (closing on a line `N passed, N failed`), and runs `signoff run` on each configuration in signoff/.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, which judges every row of the specification over corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending. It also needs ngspice 45 with d_cosim, xschem, Verilator, tclsh 8.6 and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages and checks for the rest.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, and the scripts that type out the regular ones |
| spice/ | the top level |
| rtl/ | the trim logic |
| benches/ | ngspice decks, the threshold scripts they share, the macro bench and the co-simulation wrapper |
| tester/ | the tester procedure |
| tcl/ | raw-file reading, crossing and delay extraction, trim figures and the tester's deck writer |
| tests/ | tests of the extraction, with the inputs they use in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review and the failure log |
