# Release after 100 ms ramps

Run once outside CI on commit c17f2c9, with the divider and the delay as schematics with estimated wire loads and the comparator and the bias as their extracted layouts, as signoff/tafmon.toml gives them. The `release_slow` bench (benches/release_slow.sp) ramps the supply from 0 V to 1.71 V and to 1.98 V over 100 ms at code 16, without mismatch, in steps of at most 1 us, which read the delay up to 0.24 us short. The verdict is the release bench's: rst_n held once the supply reaches 0.9 V, released exactly once, vdd_ok high at the release and never falling after the trip.

    signoff sim signoff/tafmon.toml release_slow --corner ss_cold -j 1 --out build/timing-slow-ss_cold
    signoff sim signoff/tafmon.toml release_slow --corner ff_hot -j 1 --out build/timing-slow-ff_hot

| corner | ramp to | trip | supply at the trip | release after the trip | margin to 15 and 60 us |
|---|---|---|---|---|---|
| ss_cold | 1.71 V | 97.499 ms | 1.667 V | 38.84 us | 21.16 us |
| ss_cold | 1.98 V | 84.204 ms | 1.667 V | 38.78 us | 21.22 us |
| ff_hot | 1.71 V | 97.505 ms | 1.667 V | 21.96 us | 6.96 us |
| ff_hot | 1.98 V | 84.209 ms | 1.667 V | 21.96 us | 6.96 us |

Each run took 5.1 min (ss_cold) and 5.4 min (ff_hot) of wall time for both ramps on one thread.
