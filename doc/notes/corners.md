# Crossed corners

The four locked corners pair the slow process with low supply and the fast process with high supply, and the
passives follow the process. The specification's ranges also allow the crossings below. `make crossed
BENCH=name` runs one bench once at each of them from `benches/crossed.toml`, a configuration kept outside
`signoff/`, with the cells and layout of `signoff/cresmo.toml`. The comparator is the drawn cell, extracted;
the other blocks are schematics. None of these runs has mismatch.

| Name | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| `ff_hot_low` | ff | 1.62 | 85 | low |
| `ss_cold_high` | ss | 1.98 | -40 | high |
| `ff_cold_low` | ff | 1.62 | -40 | low |
| `ss_cold_rc_low` | ss | 1.62 | -40 | low |
| `ff_hot_rc_high` | ff | 1.98 | 85 | high |

## Results

Each block's shortest bench was run once at every crossing, on the present cells: `ota2`, `trim` and
`decision` with `make crossed BENCH=name` on 2026-12-20, and `ota1` and `int1` with `signoff sim` on the
same configuration on 2026-12-21. `cal` and `mod` were never run at the crossings.
In those runs every figure held its limit. The worst of each
row is in bold.

| Figure | Limit | `ff_hot_low` | `ss_cold_high` | `ff_cold_low` | `ss_cold_rc_low` | `ff_hot_rc_high` |
|---|---|---|---|---|---|---|
| `ota1` differential margin (deg) | at least 60 | 75.6 | 74.2 | 74.3 | **63.2** | 75.4 |
| `ota1` common-mode margin (deg) | at least 45 | 98.7 | 99.6 | 98.1 | 100.6 | **97.9** |
| `ota1` gain at +-0.2 V per side (dB) | | **49.2** | 61.5 | 55.8 | 57.7 | 56.9 |
| `ota2` differential margin (deg) | at least 60 | 82.9 | 79.3 | 83.5 | **74.6** | 80.4 |
| `ota2` common-mode margin (deg) | at least 45 | 87.0 | 86.9 | 88.9 | 96.3 | **84.9** |
| `int1` settling to 0.2 % of the settled step (ns) | at most 10 | 7.15 | 7.74 | 6.70 | 7.42 | **8.30** |
| `int1` window (ns) | | 11.52 | 11.68 | 11.73 | **11.51** | 11.68 |
| `trim` range (mV) | at least 25 | 36.5 | 36.5 | 33.0 | **29.0** | 43.0 |
| `trim` step (mV) | | 2.44 | 2.42 | 2.18 | 1.92 | **2.86** |
| decision time at 5 mV (ns) | at most 3 | 1.79 | 1.94 | 1.70 | **2.42** | 1.57 |

Nothing failed at a crossing, so no crossing became a row of its own. The `ss_cold_rc_low` crossing, slow
devices with fast passives, is the weakest for the first amplifier's holding loop, whose margin falls from
64.4 degrees at ss_cold to 63.2, and for the decision time. `ff_hot_low`, fast devices at the low supply, gives
the lowest gain at full swing, because the p cascode of `ota1` runs close to the edge of saturation at the
high output there, as it does at ss_hot.
