# Layout of integrator 1

Integrator 1 is drawn in Magic by layout/integrator1.tcl (`make layout`). The cell holds OTA1 with its SC CMFB, the fourteen transmission gates, and the Cs, C_CDS and Cf units in one common-centroid array. It measures 264.7 × 223.8 um (59,238 um²). OTA1 measures 127.7 × 62.0 um (7,921 um²). It was 7,283 um² with source fingers of W = 5, and 7,021 um² before the sink mirrors got their own place in row 1A. The areas are those printed by `signoff run signoff/integrator1.toml --only drc,lvs` on the working copy of branch layout2.

## OTA1 matched rows

Each matched row is drawn from one order list (`ota1_orders` in the script), one letter a unit, at one pitch. The strips of every unit follow from its letter, so a change of order stays LVS-clean by construction, and tests/test_layout.py checks the centroids instead. Places are counted from 1 at the left.

| Row | Devices (A, B, C) | Order | Unit | Centroids |
|---|---|---|---|---|
| 2 | XM1, XM2 | A B B A | two fingers about a shared drain | 2.5, 2.5 |
| 6 | XM3, XM4, XMB3 | A B B A B C A A B A B | two fingers about a shared drain | 6, 6, 6 |
| 5 | XM5, XM6 | A B B A A B B A | a two-finger device about its drain | 4.5, 4.5 |
| 2 | XM7, XM8 | A B B A | a one-finger device, all facing one way | 2.5, 2.5 |
| 1A | XM9, XM10 | A B B A | one finger, strips drain and source in turn | 2.5, 2.5 |
| 1B | XM11, XM12 | A B B A | two fingers about a shared drain | 2.5, 2.5 |

Row 6 was A B B A A C B B A A B, which put XM3 at unit 5.8 and XM4 at 6.2, about 1 um apart. Every unit of the rows with two fingers about a drain has one finger each way, so each device of those pairs carries as much current one way as the other.

Row 6 has fingers of W = 10 since XM3 and XM4 went to W = 100 and XMB3 to W = 20, so it is 5 um taller than with W = 5. The row's lower edge, and with it the gate bars and the vbp track below, stay where they were. The row's top edge, the n-well's top edge, the vdda ring and tie, the upper MIM bus, the input shields and the pads all rise by `ota1_rise` (5 um) in the script, and the row's centre by half of it. The load capacitors stay in place and their spines to the upper bus are 5 um longer. Integrator 1 places OTA1 3 um under its channel from OTA1's own height, so OTA1 now sits 5 um lower and the cell grew by 5 um at the bottom, while the array, the channel and the switch banks did not move.

XM9 and XM10 were single fingers of W = 4, side by side and facing opposite ways, and XM11 and XM12 (three fingers of W = 4) split their fingers 2 : 1 and 1 : 2. Neither pair can share a centroid with those fingers in one row, so they are now drawn with other finger widths and the same W and L:

- XM9 and XM10 as two fingers of W = 2 each, in row 1A to the right of the tail source, which has the same L, gate and source. Each device has one finger each way.
- XM11 and XM12 as four fingers of W = 3 each, in row 1B where the sinks were. Each has two fingers each way.

The schematic now gives XM9 and XM10 two fingers and XM11 and XM12 four, as drawn, so its junction areas follow the drawing. The OTA's tap ring and the load capacitors moved 4.6 um to the right to make room in row 1A.

## Capacitor array

The 9 × 5 core sits in a ring of dummies (`pattern` in the script, top row first). S, C and F are Cs, C_CDS and Cf of the positive side, lower case the negative side, D a dummy. Each negative unit is a positive unit turned by 180 degrees about the centre, and every capacitor has its centroid on the centre unit.

    D F s f D S F f D
    f F f C D c F f F
    F S c f D F C s f
    f F f C D c F f F
    D F f s D F S f D

| Capacitor | Top plate (met4, met5 track) | Bottom plate (met3, met2 track) |
|---|---|---|
| Cs | xp, xn | ap, an |
| C_CDS | xp, xn | gp, gn |
| Cf | yp, yn | outp, outn |

Cs was turned so that its bottom plate is on ap and an, which S1 and the DAC switches drive, and its top plate on the summing side. The met2 tracks under each row run gp, outp, ap, vss, an, outn, gn, so each OTA input runs at the outer edge beside its own output and away from the switched input nodes. In the extraction (capacitance only) of this working copy, xp to vss fell from 79.2 fF to 53.5 fF and ap to vss rose from 50.2 fF to 64.4 fF. The coupling from ap to yp, where ap's met5 track used to run over the Cf top plates, fell from 47.1 fF to 2.2 fF, and ap to outp rose from 3.5 fF to 27.9 fF.

## Effect of the redraw

| Figure | Before (57a6cc6) | OTA1 redrawn, Cs as before | Cs turned | With OTA1 at its new bias | Sources at W = 100 |
|---|---|---|---|---|---|
| Integrator 1 settling error at 400 ns, ss_cold | 2.2e-05 % | 0 % | 0 % | 0 % | 0 % |
| Integrator 1 step for 0.5 FS (ideal 0.45 V), ss_cold | 0.45012 V | 0.45010 V | 0.44409 V | 0.44397 V | 0.44408 V |
| Integrator 1 static error against 0.45 V, ss_cold | 0.027 % | 0.022 % | 1.31 % | 1.34 % | 1.32 % |
| Integrator 1 gate and output common mode, ss_cold | 0.903 V, 0.905 V | 0.916 V, 0.915 V | 0.916 V, 0.915 V | 0.916 V, 0.915 V | 0.917 V, 0.916 V |
| OTA1 bench beta_int, tt | 0.76589 | | 0.76833 | 0.76595 | 0.78882 |
| OTA1 bench phase margin (worst network), tt | 81.86 deg | | 80.50 deg | 83.05 deg | 82.69 deg |
| OTA1 bench DC gain, tt | 69.88 dB | | 69.22 dB | 67.30 dB | 69.93 dB |

The integrator figures are from `signoff sim signoff/integrator1.toml integrator1 --corner ss_cold` and the OTA1 figures from `signoff sim signoff/drivermonitor.toml ota1 --corner tt`, both on the extracted layout. The column before the last is this design after OTA1's bias and diode branches changed (2026-12-23), the one before it the layout work alone. The last column is XM3 and XM4 at W = 100, XMB3 at W = 20 and XMB5, XMB6 at W = 1.6 (commit 898582b) with the taller row 6, on the working copy of branch layout2. The second column is a scratch copy with the Cs turn alone undone, in the script and in spice/integrator1.spice. So the common-mode shift of 13 mV comes from the redrawn CMFB sinks, and the change of step from the Cs turn. The integrator bench gives no β. The OTA1 bench closes its loop through a network of its own (its Cs already has the bottom plate on the input side, with 10 fF wire estimates), so it does not see the Cs turn, and its small changes come from the OTA1 redraw alone.

The step fell by 1.3%. The coupling from ap to yp acted as about 45 fF of extra sampling capacitance in the old drawing, about 3% of Cs. With that gone the charge per step falls, so b1 of integrator 1 is now about 1.3% below 1/4. The loop's model reads b1 from its transfer bench, so it follows. A b1 that is low by a few percent scales v1 and v2, and with them the k1 and k2 paths into the comparator, together. A 1-bit quantizer absorbs such a gain, so the NTF is unchanged, and only the direct path of x is 1.3% heavier than the rest, which moves the STF slightly out of band.

## Centroid test

tests/test_layout.py reads `ota1_orders` and `pattern` from the script and checks that every letter of an order has its centroid on the row's middle, that A and B have equal unit counts, that XM9 and XM10 have as many fingers each way, and that the capacitor map turns onto itself with every capacitor centred. Centroids are in unit pitches. A device of n units can only be off by a multiple of 1/n of a pitch, at least 1/12 here, so a tolerance of 0.01 pitch separates any real offset from rounding. The test also checks a hand-made map whose centroids are known, the old row 6 order, two swapped units of the positive side (still LVS-clean) and the planted fault's map, which must fail, and it refuses a missing or garbled list.

## Bias devices

The single-finger bias devices are each one `ota1_single` call in the script (generator, W, L, x, row). The strip and pad offsets follow from W, so a change of W or L is an edit of that call.

| Device | Where | Size | What a change takes |
|---|---|---|---|
| XMB5 | row 4, x0 + 29.6 | W 1.6, L 1 | W up to 4 in place was DRC-clean in Magic and KLayout (trial below). A longer L moves the device right by half the change and XMB6 by the whole of it: the x pitch of two single devices is (L1 + L2) / 2 + 1.0 um. |
| XMB6 | row 4, x0 + 31.6 | W 1.6, L 1 | As XMB5. About 5 um is free to its right, up to the tap ring. |
| XMB7 | row 3, x0 + 24.19 | W 0.5, L 2 | Its gate stub shares a via with the third XM7/XM8 unit below. W 1.5 in place was clean. Its diffusion rises towards the vss tap ring, so a W above about 1.7 needs the device drawn elsewhere. A longer L needs room from XMP3 on its left. |
| XMB3 | row 6, letter C of `source` | W 20, nf 2, L 1 | The same finger as XM3 and XM4 (W 10, L 1). A change of W in steps of 20 adds C units to the order, placed so that A and B stay centred. Another L needs a row of its own. |
| XMB4 | row 1B, first `ota1_mos` call | W 4, nf 1, L 2 | The bank of XMB1, XMB2 (two fingers each) and XMB4, strips {vss ib vss nb2 vss vbpc}. Its finger is W 4, L 2. More fingers add strips and move the bank's centre by the added width. |
| XM3, XM4 | row 6, letters A and B of `source` | W 100, nf 10, L 1 | W or L of the finger is the `ota1_mos` call's; a change of finger count is a change of the order. |

A finger count other than 1 for XMB5, XMB6 or XMB7 needs the device drawn with `ota1_mos` instead, which the script does for every multi-finger device.

The sizes above are those of OTA1 at its new bias (doc/sizing.md) with the wider sources of commit 898582b, drawn in place and clean in DRC and LVS (`signoff run signoff/integrator1.toml --only drc,lvs` on the working copy of branch layout2). XMB5 and XMB6 at W 1.6 kept their places. The trial was a copy of this script with XMB5 at W 4, L 1.5 and x0 + 29.9, XMB6 at W 4, L 1 and x0 + 32.15, and XMB7 at W 1.5, L 2, checked with `signoff run signoff/integrator1.toml --only drc` (LVS not run, since the schematic differs). XMB5 at L 1.5 in its old place broke the diffusion spacing to XMP5.
