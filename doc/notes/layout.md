# Layout notes

## Drawing the quantizer

The comparator and the ladder are drawn by Magic Tcl scripts in `layout/`, run in batch by `make layout-draw`, which writes `build/layout/comparator.gds` and `build/layout/ladder.gds`. Every device comes from the kit's generators (`magic::gencell`), and every position and wire is a coordinate of the scripts. `make layout` draws, runs `signoff run signoff/quantizer.toml` and then `make cal`. The figure `doc/quantizer_layout.png` is made by `scripts/plot_layout.py` from the two GDS files.

| Cell | Size (um) | Area (um2) | Devices after merging |
|---|---|---|---|
| `comparator` | 38.36 x 108.78 | 4,173 | 79 |
| `ladder` | 137.60 x 84.40 | 11,613 | 82 |

### Comparator

Each transistor is a single finger with its own guard ring, and the devices of a row abut so that their rings merge. A device of nf = 2 in the schematic (the tail, both input pairs and the pfet capacitors) is drawn as two fingers, which LVS merges back. Sources and drains leave each device upwards on metal1 and gates leave downwards, to horizontal metal2 tracks in the channel between two rows. A net that spans channels has its own vertical metal3 spine. The cell is written flat (see below).

| Row, from the bottom | Devices |
|---|---|
| 0, nfet | cal buffer, trim drivers, SR latch and output, the fa half left of the centre and the fb half right |
| 1, pfet | the same gates, shifted by half a device pitch |
| 2, nfet | latch nmos, tail, and the latch output buffers at the ends |
| 3, nfet_lvt | ladder switches, and both input pairs with a dummy at each end |
| 4, pfet_lvt | ladder switches and latch pmos, with the pfet capacitors of fa and fb at the ends |
| 5, pfet | reset devices and the pmos of the latch output buffers |
| 6 to 8, nfet | trim units, fa side left and fb side right |
| top | the two 400 fF hold capacitors, rn over the fa side and rp over the fb side |

The eight input fingers are placed as S+ S- L+ L- L- L+ S- S+ between two dummies, so each pair has its centroid on the axis of the cell. The fa and fb halves of every row are mirror images, and mirrored nets share a track in each channel. `lat`, `vss` and `vdd` run up the middle on one spine each. The wiring on fa and fb differs by 0.5 fF and that on outa and outb by 0.2 fF.

### Ladder

The 78 units and four end dummies are one generator array of 41 columns in two rows. The upper row runs from `vrefp` to the centre and the lower row back to `vrefn`, so `tp1` faces `tn1` and `tp3` faces `tn3` across the middle of the array. The dummies are tied to the guard ring. The tp capacitors sit above the array and the tn capacitors below, as mirror images.

## Sign-off results

`signoff run signoff/quantizer.toml` on 2026-12-20 passed every check, on the extracted netlists.

| Check | comparator | ladder |
|---|---|---|
| DRC, KLayout deck and Magic | no violation | no violation |
| LVS | 79 devices and 15 ports match | 82 devices and 7 ports match |
| Wiring capacitance (`wiring_fF`) | 568.8 fF | 479.7 fF |

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| `decision_time`, extracted (ns) | 1.824 | 2.387 | 1.543 | at most 3 |
| `decision_time`, schematic (ns) | 0.865 | 1.041 | 0.779 | |
| `tap_ratio` | 0.025641 | 0.025641 | 0.025641 | 0.025385 to 0.025897 |

These figures are for the comparator with the trim of the section below on the re-sized trim. The schematic figures are from `signoff sim signoff/quantizer.toml decision --schematic` on the same day. The schematic has no wire estimates.

The planted fault `tests/faults/layout_open_trim_via.patch` removes the via from the `t4b` spine to the track of the first trim row, and LVS catches it.

## Wiring load on the integration nodes

The schematic carried 2 fF wire estimates on fa and fb. Extraction gives about 45 fF on each node, 18 fF of it to `vss` and the rest to neighbouring nets, spread over the trim array's gate stubs, the tracks in seven channels and the spine. This lowers the trim step and the range in proportion. `signoff sim signoff/cresmo.toml trim` on 2026-12-20, without mismatch, gave the following figures.

| Corner | Netlist | Range (mV) | Step (mV) | Flip point at 10000 (mV) | CPU time |
|---|---|---|---|---|---|
| tt | schematic | 43.11 | 2.90 | +0.25 | 11 s |
| tt | extracted | 24.55 | 1.60 | -0.79 | 67 to 78 s |
| ss_cold | schematic | 29.58 | 1.99 | +0.25 | 10 s |
| ss_cold | extracted | 16.53 | 1.07 | -0.78 | 94 s |

With that trim the `trim_range` row was missed on the extracted netlist at both corners. In copies of the extracted decks, a fixed load of 3.5/0.5 in place of 8/0.5 gave a range of 29.05 mV at tt, and no fixed load gave 34.56 mV at tt and 23.04 mV at ss_cold. The wiring therefore cannot be absorbed by the fixed load alone. The trim units and the fixed load have to be sized against the extracted netlist. That sizing is described under "Trim step over corners on the extracted cell" in the quantizer and calibration notes, and its layout in the section below.

Moving the fa and fb spines away from their neighbours took the node from 45.2 to 42.0 fF, but that layout made the extracted `trim` run take 430 s of CPU instead of 78 s with the same bench, so it was not kept. Tracks of minimum width on a 0.8 um pitch changed the load by less than 3 %.

## Decision time on the extracted netlist

The decision time at tt rises from 0.68 ns on the schematic to 1.60 ns on the extracted cell. Removing all coupling capacitors from the extracted netlist gave 0.73 ns, so the wiring capacitance is the cause, mainly on fa, fb, outa and outb. Placing the latch output buffers next to the latch cut outa and outb from 30 to 18 fF and the decision time from 1.67 to 1.60 ns. The row still holds at ss_cold with 2.15 ns against 3 ns. With the re-sized trim the worst decision time is 2.39 ns at ss_cold and 2.41 ns at ss_hot (see the section below).

## Re-sized trim on the drawn comparator

The trim unit is 0.84/0.15 instead of 0.42/0.15, the 8/0.5 fixed loads are gone from row 2, and each integration node has a 20/0.5 `pfet_01v8_lvt` capacitor in row 4, drawn as two fingers of 10/0.5. The reasons for the sizes are given under "Trim step over corners on the extracted cell" in the quantizer and calibration notes. The fa capacitor sits at the left end of the row and the fb capacitor at the right end, as mirror images. The gate of the fa capacitor reaches fa in the channel below row 4, which already holds the fa track from the drains of the input pairs, so the capacitor lengthens that track and adds no other wiring. The fixed unit, the half-step unit and their dummies are the size of the trim unit, so that each still matches its partner on the other node.

The wider units and the 10 um capacitor fingers make the trim rows and row 4 taller, and row 2 is lower without the 4 um load fingers. The cell grew from 38.36 x 106.07 um to 38.36 x 106.78 um. Extraction gives 45.1 fF of wiring on fa and 44.6 fF on fb, about what the old cell had, and 568.8 fF for the whole cell (`comparator.wiring_fF`). LVS still counts 79 devices after merging, since two pfet capacitors replace the two fixed loads. `signoff run signoff/quantizer.toml` on 2026-12-20 ended SIGNOFF PASS.

## Simulation cost of the extracted netlist

The extracted cell has 140 transistors, because each trim unit and each finger is a device of its own, against 77 instances with `mult` in the schematic. The first `decision` deck drove the comparator inputs through 200 ohm only, as the `trim` deck then did. On the extracted netlist it took 11.1 s of analysis and 27,834 Newton iterations (18 a time point), against 0.6 s and 3,502 on the schematic. Without the coupling capacitors, or without those on `inp` and `inn` alone, the iterations fell to the schematic's count. The 200 ohm sources with a few femtofarads of coupling form poles far below a picosecond. The deck now loads each input with the adder's nine 150 fF units (1.35 pF), which leaves the decision time unchanged and brings the run to 3.0 to 3.8 s of CPU against 2.1 to 2.5 s on the schematic. The same change in a copy of the `trim` deck at tt took its extracted run from 78 s to 35 s, with a range of 24.50 mV against 24.55 mV, and the `trim` deck now carries the same load.

## Drawing faults and their fixes

### Guard rings of unequal height

Magic's DRC reported "This layer can't abut or partially overlap between subcells" where devices of different widths shared a guard ring edge, because the rings meet only part of the way. The comparator is drawn in a cell of its own and flattened into `comparator` before it is written, so the check sees the merged rings.

### Gates over the sources of the row below

Rows of devices with the same pitch put the gate stubs of the upper row 0.22 um from the source and drain stubs of the lower row, and the script's stub check reported clashes on `calb`, `calr` and the trim lines. The pfet row of the digital gates is shifted by half a device pitch. A clash of the same kind between `refn` and `outa`, after a buffer was added to the reset row, was reported by the stub check and by LVS as a short, and was removed by reordering that row.

### Stubs of one net closer than the metal1 spacing

Two stubs of `outa` that ended 0.125 um apart left a metal1 spacing error. Stubs of the same net that nearly touch are now joined.

### Capacitor gates over the tail stubs

With the pfet capacitors abutting the ladder switches in row 4, their gate stubs on fa and fb came down within the metal1 spacing of the `tail` and dummy `vss` stubs that leave row 3 upwards, and the stub check reported four clashes. A gap of 1.3 um on each side of the capacitors moves their gates past those stubs. A gap of 1.1 um still left the dummy stubs too close.

### Well gap in a split pfet row

The reset row has a gap in its middle that keeps its stubs clear of the trim gates above, and the two wells stood 1.05 um apart against the 1.27 um rule. The gap of a pfet row is filled with nwell.

### Spacing of the MIM capacitors to other metal3

The ladder's capacitors stood 0.84 um from the metal3 of the neighbouring capacitor (capm.11). They were moved apart and away from the via stacks of the taps.

### Contact enclosure

A Magic contact holds only the cut and its least enclosure, so vias painted alone failed the one-direction enclosure rules. Every via is drawn with pads of both metals around it.

## Wider precharge on fa and fb

The precharge devices of fa and fb are 3/0.15 um instead of 1/0.15 um, for the reason given in the quantizer notes (decisions that moved the adder output). Row 5 grew by the two wider fingers and the cell is now 38.36 x 108.78 um. `signoff run signoff/quantizer.toml --only drc,lvs` passed with it on 2026-12-20. The table above gives the new size; the wiring figures of the section before were not taken again.
