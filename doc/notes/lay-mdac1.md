# Stage-1 layout (mdac1)

Stage 1's core is drawn by one Magic script, layout/mdac1.tcl, with the kit's device generators for every MOS and resistor. `make layout` writes build/gds/mdac1.gds, and signoff/mdac1.toml holds it to both DRC decks, LVS against cells/mdac1.sp with its ota and sccmfb, and capacitance extraction. Every device size is a variable at the top of the script, and the row heights, resistor segmentation and capacitor positions follow from those sizes, so a resize in the netlists is a one-line change here. The picture in doc/img/mdac1_layout.png comes from `make layout-plot`.

## Floorplan

From the bottom up there are three bands, with the vdda and vssa spines on met3 along the left edge.

| Band | Contents |
|---|---|
| Amplifier | Four transistor rows (N2: output sinks and tail; N1: input pair and cascodes; P1: loads and cascodes; P2: output sources). The averaging resistors lie to their left, the Miller capacitors with the nulling resistors above them and the CMFB and bypass capacitors to their right. |
| Switches | One row of 23 transmission gates: the 15 of the MDAC, mirrored about the output reset, then the 8 of the CMFB. PMOS above a shared source/drain channel, NMOS below it, gate tracks outside both. |
| Array | The 4 x 4 C1/C2 array inside its ring of 20 dummies. |

Each transistor row sits between a channel of horizontal met2 tracks on its source/drain side and one on its gate side, with a tap strip between the row and its gate tracks. A row that shares a channel with the row across it lands on its own half of the tracks, and a net that both rows use (vssa, tail, vdda) gets one track in each half. Stubs from the two rows therefore never overlap, whatever their finger pitch. Risers on met3 join the channels.

## Matching

The array is placed exactly as the schematic names its units (XCA_R1C1 is row 1, column 1, counted from the top left inside the ring). A and B are C1 and C2 of the positive side, C and D those of the negative side, and every letter has its centroid at the array centre. The dummies have both plates on vssa. The summing nodes go only to top plates. Each row joins its two same-side units with a met4 strap across a contact band in the middle of each unit: sump comes down the centre gap and sumn down the two outer gaps, which are joined above the ring. The bottom plates reach met2 column tracks under the array through via2 on a 1.2 um tab below each unit, four tracks per column.

In the amplifier every pair is a one-dimensional ABBA with a dummy at each end: M1/M2, M1C/M2C, M3/M4, M3C/M4C and M6/M7, and M8/M9 on either side of the tail M5. Dummies have gate, source and drain on their row's supply. The loads and output sources use one finger width (5 um), because with 2.5 um load fingers the ratio of the output current to the load current was not the one simulated (see below).

The negative half of the switch row is the mirror image of the positive half, NMOS and PMOS swapped within each gate, so every bottom plate and summing node sees the same neighbours on both sides.

## Layers

| Layer | Use |
|---|---|
| li | device contacts, tap strips |
| met1 | device terminals and their stubs to the tracks, gate bars, resistor head jumpers |
| met2 | horizontal tracks, bottom-plate column tracks under the array |
| met3 | MIM bottom plates, risers between channels, bottom-plate drops to the switch channel, supply spines |
| met4 | MIM top plates, summing-node straps and drops |

A MIM top plate is contacted through a small patch of via3 (a band across each array unit, a 1 um patch below the top edge of every other capacitor), not covered with met4. Magic counts met4 over the met3 plate as capacitance on top of the capacitor itself, about 0.08 fF/um2 on the top-plate net.

## Results

FIGURES

## Failures met on the way

- **Contacts painted alone.** The first switch rows had 1608 Magic DRC errors, almost all via and metal enclosures. A Magic contact type covers only the cut and its minimum surround, so the script now paints metal pads around every contact. Stacked via2 and via3 also broke the met3 minimum area (0.24 um2), which a 0.5 um met3 pad fixes.
- **Averaging resistor chain.** The first chain joined the second resistor's segments at the wrong ends, and LVS found six resistors where the schematic has four. The rule is now that segment k joins k+1 at the bottom for even k and at the top for odd k, with an even number of segments per resistor so that both ends come out at the top. A top jumper left a met1 notch of 0.09 um against the c1o via, so the top jumpers sit 1.5 um below the resistor ends.
- **Finger width and current ratio.** With the loads in 2.5 um fingers and the output sources in 7.5 um fingers, the extracted stage drew 502 uW against 614 uW on the schematic. The narrow load fingers have a different threshold, so the output stage ran at less than the current the schematic gives it. With 5 um fingers for both, the extracted stage draws 604 uW (loop bench at tt).
- **Stubs from facing rows.** P1 and P2 stubs that both landed on the one vdda track came 0.055 um apart and broke met1 spacing. Each row now has its own half of the channel.
- **Top plates under met4.** With met4 over the whole of every top plate, the extraction put 15.4 fF between outp and z1 (the Miller capacitor's own plates) and about 11 fF between each summing node and its bottom plates. The contact patches brought sump from 50 fF to 36 fF and sumn from 65 fF to 49 fF, and the first-stage output tracks were reordered so that outp and outn no longer run side by side (18.8 fF to 5.6 fF of coupling).
- **A bottom-plate track beside a summing track.** In the first switch channel sumn ran next to b1n for 37 um, which added 2.5 fF to C1 of the negative side alone: C2/C1 was 1.0 % low there. The summing tracks now sit between quiet nets (vcm, vcmi, refp). The remaining 0.2 % came from the switch row, where the negative summing switch had an input switch's inn beside it and the positive one did not, and mirroring the negative half brought both sides under 0.02 %.
- **Nulling resistors.** cells/ota.sp gives XRZ1 and XRZ2 w = 1 um, which res_high_po is not drawn at. They are drawn at w = 1.41 um and l = 6.5 um, which keeps their resistance, and LVS reports the width until the netlist takes a kit width.
