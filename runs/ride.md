# Falls inside the supply range under mismatch

Run once outside CI on the circuits of commit 1f45fe7, with the divider and the delay as schematics with estimated wire loads and the comparator and the bias as their extracted layouts, as signoff/tafmon.toml gives them. The `ride` bench (benches/ride.sp) powers the macro up to 1.98 V at code 16 in mission mode and moves the supply inside 1.71 to 1.98 V: falls to 1.71 V with edges of 10, 30, 100 and 300 ns and 1 us, each held 20 us and returned with the same edge, and falls of 10 ns from 1.98 to 1.80 V and from 1.80 to 1.71 V. Its verdict counts every fall of `rst_n` and `vdd_ok` below half the supply from the first event to the end of the run. Each corner keeps its own process and passives, at −40 C, once without mismatch and with signoff's seeds 1 to 5.

    signoff sim signoff/tafmon.toml ride --corner ff_hot --at temp=-40 --samples 5 -j 3 --out build/ride_mm_ff
    signoff sim signoff/tafmon.toml ride --corner tt --at temp=-40 --samples 5 -j 3 --out build/ride_mm_tt

The peak of the detector's node `lost` is not a figure of the bench, which reads only the macro's pins. It was read from copies of the same run decks with `v(xdut.xdelay.lost)` saved and measured from the first event to the end; each copy ran with its sample's seed and netlist.

| corner | sample | falls | least rst_n share | least vdd_ok share | lost peak |
|---|---|---|---|---|---|
| ff, −40 C | none | 0 | 0.9858 | 0.9859 | 0.040 V |
| ff, −40 C | 1 | 0 | 0.9858 | 0.9859 | 0.050 V |
| ff, −40 C | 2 | 0 | 0.9858 | 0.9860 | 0.071 V |
| ff, −40 C | 3 | 0 | 0.9858 | 0.9858 | 0.033 V |
| ff, −40 C | 4 | 0 | 0.9859 | 0.9858 | 0.052 V |
| ff, −40 C | 5 | 0 | 0.9858 | 0.9860 | 0.037 V |
| tt, −40 C | none | 0 | 0.9846 | 0.9844 | 0.026 V |
| tt, −40 C | 1 | 0 | 0.9846 | 0.9844 | 0.031 V |
| tt, −40 C | 2 | 0 | 0.9846 | 0.9845 | 0.038 V |
| tt, −40 C | 3 | 0 | 0.9845 | 0.9843 | 0.023 V |
| tt, −40 C | 4 | 0 | 0.9846 | 0.9843 | 0.032 V |
| tt, −40 C | 5 | 0 | 0.9845 | 0.9845 | 0.025 V |

The least shares are set by the supply's own steps, through the 1 ohm source. On the circuits of 8a0b8ad, with the detector's sink of one bias unit, the same bench counted 5 falls at ff, −40 C without mismatch (`rst_n` on the falls of 10 to 300 ns, `vdd_ok` also on the 300 ns fall), and `lost` reached 0.77 V on the 10 ns fall.

The copy of the ff run without mismatch, with `lost` saved, took 27 s of CPU time on one thread.
