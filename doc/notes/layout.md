# Layout notes

The comparator and the ladder are drawn by the Magic Tcl scripts in `layout/`, which `make layout-draw`
runs in batch to write `build/layout/comparator.gds` and `build/layout/ladder.gds`. Every device comes from
the kit's generators, and every position and wire is a coordinate of the scripts. `doc/quantizer_layout.png`
is drawn from the two GDS files by `scripts/plot_layout.py`.

| Cell | Size (um) | Area (um2) | Devices in LVS |
|---|---|---|---|
| `comparator` | 38.36 x 107.88 | 4,138 | 94 |
| `ladder` | 137.60 x 84.40 | 11,613 | 82 |

## Comparator

Each transistor is a single finger with its own guard ring, and the devices of a row abut so that their
rings merge. Sources and drains leave upwards on metal1 and gates downwards, to metal2 tracks in the
channel between two rows, and a net that spans channels has its own metal3 spine. The fa and fb halves of
every row are mirror images, and mirrored nets share a track in each channel.

| Row, from the bottom | Devices |
|---|---|
| 0, nfet | cal buffer, trim drivers, SR latch and output |
| 1, pfet | the same gates, shifted by half a device pitch |
| 2, nfet | latch nmos, the two tail switches, latch output buffers |
| 3, nfet_lvt | ladder switches, both input pairs with a dummy at each end |
| 4, pfet_lvt | ladder switches, the step-flattening capacitors and the latch pmos |
| 5, pfet | reset devices and the pmos of the latch output buffers |
| 6 to 8, nfet | trim units, fa side left and fb side right |
| top | the two 400 fF hold capacitors |

The eight input fingers are placed as S+ S- L+ L- L- L+ S- S+ between two dummies, so each pair has its
centroid on the axis. The signal pair's tail switch (`tail`, spine at x = 2.2 um) and the ladder pair's
(`tailr`, x = -2.2 um) sit side by side in the middle of row 2. The step-flattening capacitors of fa and fb
are four 7.5/0.5 fingers each, interleaved as fa fb fa fb on the left of the latch pmos and fb fa fb fa on
the right, so both centroids lie on the axis.

## Ladder

The 78 units and four end dummies are one generator array of 41 columns in two rows. The upper row runs from
`vrefp` to the centre and the lower row back to `vrefn`, so `tp1` faces `tn1` and `tp3` faces `tn3` across
the middle. The dummies are tied to the guard ring. The tap capacitors sit above and below the array as
mirror images.

## Sign-off

`signoff run signoff/quantizer.toml` ended SIGNOFF PASS on the present cells: no violation in KLayout's
deck or in Magic's rules, LVS matched 94 devices and 15 ports of the comparator and 82 devices and 7 ports
of the ladder, and the planted fault `tests/faults/layout_open_trim_via.patch`, which removes the via from
the `t4b` spine to the track below the second trim row, failed LVS as it must.

| Row | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| `decision_time`, one comparator, 5 mV (ns) | 2.02 | 2.60 | 2.67 | 1.73 | at most 3 |
| `tap_ratio` | 0.025641 | 0.025641 | 0.025641 | 0.025641 | 0.025385 to 0.025897 |

## Drawing failures and their fixes

### Step-flattening capacitors far from the axis

The two capacitors sat at the two ends of row 4, about 30 um apart. A gradient across the cell would give
them different capacitance, and the offset from that difference would appear only at the corners where
they turn on, after calibration has set the code at another. They are now interleaved about the axis.

### Gate stubs over the stubs of the row below

Rows of devices with the same pitch put the gate stubs of the upper row within the metal1 spacing of the
source and drain stubs of the lower row. The script's stub check reports every clash and stops. The pfet
row of the digital gates is shifted by half a pitch, and row 4 has a gap of 1.1 um on each side of the
latch pmos, which moves the capacitor gates past the tail and dummy stubs of row 3 (gaps of 0.1 to 0.9 um
and 1.3 to 1.9 um clashed).

### Guard rings of unequal height

Magic reported "This layer can't abut or partially overlap between subcells" where devices of different
widths shared a ring edge. The comparator is flattened before it is written, so the check sees the merged
rings.

### Stubs of one net closer than the metal1 spacing

Two stubs of one net that end close together left a notch. Such stubs are joined.

### Well gap in a split pfet row

Two wells 1.05 um apart broke the 1.27 um rule. The gap of a pfet row is filled with nwell.

### Spacing of the MIM capacitors to other metal3

The ladder's capacitors stood 0.84 um from the metal3 of their neighbours (capm.11). They are spaced apart
and away from the via stacks of the taps.

### Contact enclosure

A Magic contact holds only the cut and its least enclosure, so vias painted alone failed the one-direction
enclosure rules. Every via is drawn with pads of both metals.

## Extracted wiring

Extraction puts about 45 fF of wiring on each of fa and fb, which lowers the trim step in proportion, so the
trim and the step-flattening capacitors are sized on the extraction (quantizer notes). The wiring on fa, fb,
outa and outb also sets the decision time, so the latch output buffers sit next to the latch. The 200 ohm
sources of the benches form sub-picosecond poles with the extracted coupling capacitors, which multiplied
the Newton iterations, so every comparator bench loads each input with the adder's nine 150 fF units
(1.35 pF).
