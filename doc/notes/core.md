# Clock generator, DAC unit, adder and core: design notes

The DAC unit is a pair of 15.5 x 15.5 um MIM capacitors (0.49 pF each) that sample the input on φ1d and take vrefp or vrefn on φ2d, with local gates that keep the two reference switches of a side from conducting together. `clkgen` makes φ1, φ1d, φ2 and φ2d with their complements and the latch clock `lat` from the 40 MHz clock.

## Supply power at tt

A scratch copy of the `int1` bench at tt with a 0 V source in the supply of each block read the mean currents below over 430 to 505 ns, where the bench steps through four input levels (run folder `exp/breakdown/tt`, 2026-12-21). The quantizer is not in that bench.

| Block | Current (mA) | Power (mW) |
|---|---|---|
| `ota1` with its cascode line | 1.667 | 3.00 |
| `ota2` | 0.381 | 0.69 |
| `clkgen` | 0.509 | 0.92 |
| `bias` | 0.097 | 0.17 |
| adder | 0.029 | 0.05 |
| DAC gates, reset inverters, bias current | 0.059 | 0.11 |
| all of vdd | 2.742 | 4.94 |
| references and vcm | | 0.04 |

The `mod` bench at tt, with the quantizer and the calibration logic, read 5.37 mW over its conversion window (`signoff sim signoff/cresmo.toml mod --corner tt`, run folder `mod_tt`, 2026-12-21), against 7.34 mW with 1 pF units in the CI run of commit f31f1b7. It was not run at the other corners.

## MIM bottom plates

The kit's `cap_mim_m3_1` model is a bare capacitor between its plates. Until the units are drawn, every MIM instance carries its bottom-plate capacitance to the node its bottom plate (the second terminal, met3) sits on, from Magic's met3 coefficients of 12.37 aF/um2 and 41 aF/um of perimeter. That is 5.51 fF under a DAC or Ci1 unit, 3.21 fF under a Cs2 or Ci2 unit, 2.29 fF under an adder unit and 39.1 fF under a 50 x 50 um decoupling unit. Ci1 puts 44 fF on each side of x1. The adder's units have their bottom plates on the switched side, so the scaling at the comparator does not move.

## Reference decoupling in the int1 bench

The `int1` bench carried an ideal 20 pF between the references, where `cresmo_core` has five 50 x 50 um MIM units (25 pF nominal). With the old 1 pF units the core's units read 0.1 ns slower at ss_hot on the step at code 4, where all four units draw charge from vrefp on one side and vrefn on the other. The bench now carries the core's units and the bottom plates of the reference pair. With the 0.5 pF units, ideal references (0.01 ohm) changed nothing at ss_cold (9.706 against 9.711 ns).

## Clock lines after the smaller DAC unit

The DAC units' switches and the φ1 top-plate gates were halved with the unit, so φ1, φ1b, φ1d, φ1db, φ2d and φ2db carry about 60 % of their former gate load. The drivers of `clkgen` were not resized. Lighter lines switch sooner, and with half the loads the smallest non-overlap gap at ff_hot was 0.50 ns against 0.45 ns in the scratch clock deck. The φ2 top-plate gates kept their 120/240 um (`doc/notes/amps.md`), so φ2 and φ2b, the heaviest lines, did not change, and `clkgen` still draws 0.92 mW.

## Complement skew in the clock generator

Phases and complements made in separate gates (a NOR for the phase, a NAND for the complement) skewed by up to 0.22 ns at tt. Each complement is now split from its phase's gate output by one inverter and driven by a copy of the phase's line driver.

## Phase timing and the window

φ1d is a buffered copy of φ1 that falls two short inverters later, and φ2d has its own predriver on the φ2 gate, so it rises within 10 ps of φ2. The gap before φ2 comes from the two inverters that feed φ1d back, and every picosecond of it is lost from the window, so the second of them (nfet L = 0.25 um) trims it to 0.45 ns at ff_hot. The gap before φ1 lies outside the window, and its feedback inverters have L = 0.5 um. The window from φ2d rising to φ2 falling to 90 % is 11.34 ns at ss_hot and 11.54 to 11.71 ns elsewhere (`int1` bench). The settling band is held against x1 at the end of the window, so a longer window reads a slow tail that a shorter one hides.

Every net of `clkgen` carries a wire estimate of about 0.15 fF/um of estimated length.

| Nets | Estimated length | Load |
|---|---|---|
| φ1, φ1b, φ1d, φ1db, φ2, φ2b, φ2d, φ2db | 500 um | 75 fF each |
| `lat` | 200 um | 30 fF |
| predriver outputs, feedback returns | 30 um | 5 fF |
| gate outputs, clock input nets, complement splits | 12 to 20 um | 2 to 3 fF |
| delay line, first feedback stages | 6 um | 1 fF |
| series nodes of the two gates | 3 um | 0.5 fF |

## Transmission gates at ss_cold

At ss_cold and 1.62 V the `nfet_01v8_lvt` half of a switch is nearly off from 0.8 V upwards, because body effect raises its threshold (a 10 um device measured 16 kohm at 0.9 V against 130 ohm at 0.5 V). The worst point of a gate is therefore near 0.85 V, not at mid-supply. The reference switches pass only 0.5 V (nfet side) or 1.3 V (pfet side), so each has one large and one small device.

## Cost of a whole-core transient

A whole-core run takes about 650 time points a clock and 14 to 17 s of CPU a clock at tt. Each kit transistor carries three internal body nodes, and the symbols' default `nrd` and `nrs` add two more. Setting both to 0 cut the time by 19 % (the series resistance they model is below 0.1 ohm). Neither `trtol`, `itl4` nor a maximum step changed the count of time points, and `method = gear` made it worse.

## Start-up file for ngspice

A deck copied out of a run folder and started with plain `ngspice -b` stops at the BSIM4 parameter check of a comparator device. The kit's models need `set ngbehavior=hsa`, which signoff writes into the `.spiceinit` of its run folder. Scratch runs copy that file beside the deck.

## Vector names in the mod deck

The `mod` deck first named the logic side of the decision bridge `dec0` to `dec3`. ngspice keeps a vector for every event node, so `linearize` took those event vectors and `wrdata` refused columns of unequal length. The event nodes are called `logic_d0` to `logic_d3`.
