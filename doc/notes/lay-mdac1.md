# Stage-1 layout (mdac1)

Stage 1's core is drawn by one Magic script, layout/mdac1.tcl, which places every MOS and resistor with the kit's device generators and draws every wire. `make layout` writes build/gds/mdac1.gds, and signoff/mdac1.toml holds it to both DRC decks, to LVS against cells/mdac1.sp with its ota and sccmfb, and extracts it with capacitance only. Every device size is a variable at the top of the script. Row heights, finger counts, resistor segments and capacitor positions follow from those sizes, so a resize in the netlists is a one-line change there. `make layout-plot` draws doc/img/mdac1_layout.png from the GDS.

## Floorplan

There are three bands, with the vdda and vssa spines on met3 along the left edge.

| Band | Contents |
|---|---|
| Amplifier (bottom) | Four transistor rows: N2 (output sinks and tail), N1 (input pair, cascodes, summing-node NMOS), P1 (loads, cascodes, summing-node PMOS), P2 (output sources). The averaging resistors lie to their left. To their right are the Miller capacitors with the nulling resistors above them, then the CMFB and bypass capacitors. |
| Switches (middle) | One row of 21 transmission gates: the 13 bottom-plate and reset gates of the MDAC, mirrored about the output reset, then the 8 CMFB gates, mirrored about their middle. PMOS above a source/drain channel, NMOS below it, gate tracks outside both. |
| Array (top) | The 4 x 4 C1/C2 array inside its ring of 20 dummies, centred on the output reset. |

Each transistor row has a channel of horizontal met2 tracks on its source/drain side and one on its gate side, with its tap strip between the devices and the gate tracks. Where two rows face each other across a channel, each lands on its own half of the tracks, and a net that both use (vssa, tail, vdda) has a track in each half. Stubs from the two rows then never overlap, whatever their finger pitch. Met3 risers join the channels.

The summing-node switches sit in rows N1 and P1 next to the input pair rather than in the switch row. Their tracks there are a few microns long, where in the switch row they ran 25 um and 38 um to reach the summing lines.

## Matching

The array is placed exactly as the schematic names its units (XCA_R1C1 is row 1, column 1, counted from the top left inside the ring). A and B are C1 and C2 of the positive side, C and D those of the negative side, and every letter has its centroid at the array centre. The dummies have both plates on vssa. The summing nodes go only to top plates. In each row a met4 strap joins the two same-side units across a band of contacts in the middle of each unit. sump runs down the centre gap. sumn runs down the two outer gaps, which are joined above the ring, and leaves through the right one. Each bottom plate reaches a met2 column track under the array through a via2 on a 1.2 um tab below its unit, four tracks per column. The outermost track of each column is chosen so that a summing trunk in a gap faces the other side's C1 and C2 alike (sump faces b1n and b2n, sumn faces b1p and b2p).

In the amplifier every pair is a one-dimensional ABBA with a dummy at each end: M1/M2, M1C/M2C, M3/M4, M3C/M4C and M6/M7, and M8/M9 on either side of the tail M5. Dummies have gate, source and drain on their row's supply. Each PMOS device takes as many fingers as keep it near 5 um: 4 um for the loads (l = 1 um), 5 um for their cascodes and 5.5 um for the output sources.

The negative half of the switch row is the mirror image of the positive half, with NMOS and PMOS swapped within each gate, so each bottom plate has the same neighbours as its partner on the other side. sump comes down over the output reset, on the mirror axis. sumn comes down in the gap between the negative input and flip switches, where its nearest plates are b2n and fbn.

## Layers

| Layer | Use |
|---|---|
| li | device contacts, tap strips |
| met1 | device terminals and their stubs to the tracks, gate bars, resistor head jumpers |
| met2 | horizontal tracks, bottom-plate column tracks under the array |
| met3 | MIM bottom plates, risers between channels, bottom-plate drops to the switch channel, supply spines |
| met4 | MIM top plates, summing-node straps and drops |
| met5 | the balance plate on sump over the top row of dummies |

A MIM top plate is contacted through a small patch of via3 (a band across each array unit, a 1 um patch below the top edge of every other capacitor) and is not covered with met4. Magic counts met4 over the met3 plate as capacitance on top of the capacitor itself, about 0.08 fF/um2 on the top-plate net.

## Results

DRC is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches every device, the nulling resistors at their kit width of 0.69 um included (`signoff run signoff/mdac1.toml`, SIGNOFF PASS, 2026-12-24, with the tail at 14 / 1 in four fingers and the sinks at 48 / 1 in twelve, C2/C1 0.094 % at ff_cold). The drawn stage covers 20,436 um2. The layout fault in tests/faults/c2_unit_on_c1.patch, one C2 unit typed as C1, is caught by LVS.

The table compares the extracted stage with its schematic in the loop bench and in the ratio bench of the drawn array (layout/mdac1_ratio.sp), from `signoff sim signoff/mdac1.toml mdac1_loop mdac1_ratio --corner tt,ss_cold,ff_cold`, and with `--schematic` at tt (2026-12-23). The loop bench runs the bias block as a schematic, so it holds no row in this configuration; signoff/betapipe.toml holds it to the locked rows. The ratio bench drives the two copies of the stage differentially with the amplifier off, and beta is the summing-node swing per volt at fb.

| Figure | Schematic, tt | Extracted, tt | Extracted, ss_cold | Extracted, ff_cold |
|---|---|---|---|---|
| main loop DC gain, dB | 73.2 | 72.9 | 74.0 | 73.6 |
| main loop phase margin, deg | 84.4 | 77.0 | 84.5 | 77.4 |
| main loop unity-gain frequency, MHz | 78.0 | 60.5 | 66.3 | 80.4 |
| CMFB loop phase margin (lower of the two loops), deg | 89.7 | 90.2 | 90.6 | 87.3 |
| stage-1 power, uW | 575 | 514 | 418 | 671 |
| beta, positive / negative side | 0.427 / 0.427 | 0.396 / 0.396 | 0.405 / 0.405 | 0.377 / 0.378 |
| C2/C1 against 1, worse side, % | 0.000 | 0.079 | 0.068 | 0.094 |

The summing nodes carry 43.6 fF (sump) and 44.0 fF (sumn) of wiring, which lowers beta by 7 % and the unity-gain frequency by 22 % at tt. The table is from before the tail and sinks were redrawn (doc/notes/amp-tail-sinks.md). The extracted stage then drew 11 % less than its schematic at tt, because the schematic gave the load M3 and the output source M6 one device each while the layout drew M3 in 4 um fingers and M6 in 5.5 um fingers, and the kit bins its models by finger width. cells/ota.sp now gives every amplifier device the finger count that the layout draws, and the two agree in power within 0.2 %: 524.0 uW on the schematic and 524.7 uW extracted at tt (`signoff sim signoff/betapipe.toml mdac1_loop --corner tt`, with and without `--schematic`, on a2a3aae, 2026-12-24). Gain, margins and settling were read on the extracted stage, so the sign-off figures include it.

The switches of cells/mdac1.sp were still written as one finger each, while the layout draws them in fingers of at most 6 um: six for the PMOS of the input gates, two for the other PMOS and the summing-node PMOS, and two separate one-finger devices for each 12 um input NMOS. They now carry those finger counts and the diffusion of their drawn strips, so their area and perimeter equal the extraction's. On the schematic at tt the stage-1 loop bench moved little: power from 524.51 uW to 524.55 uW, phase margin from 80.06 deg to 80.29 deg, unity-gain frequency from 70.93 MHz to 71.07 MHz, and the DC gain stayed at 72.26 dB (`signoff sim signoff/betapipe.toml mdac1_loop --corner tt --schematic` on 8b11300 and on 0569293, 2026-12-24). The extracted stage draws 525.09 uW in the same bench on 0569293, 0.1 % above its schematic. The CMFB switches are drawn as one finger each, as cells/sccmfb.sp writes them. LVS still matches, and the extracted netlist does not change, since the layout does not.

## Failures met on the way

- **Contacts painted alone.** The first switch rows had 1608 Magic DRC errors, almost all via and metal enclosures. A Magic contact type covers only the cut and its minimum surround, so the script paints metal pads around every contact. Stacked via2 and via3 also broke the met3 minimum area (0.24 um2), which a 0.5 um met3 pad fixes.
- **Averaging resistor chain.** The first chain joined the second resistor's segments at the wrong ends, and LVS found six resistors where the schematic has four. Segment k now joins k+1 at the bottom for even k and at the top for odd k, with an even number of segments per resistor so that both ends come out at the top. A top jumper also left a 0.09 um met1 notch against the c1o via, so the top jumpers sit 1.5 um below the resistor ends.
- **Finger width and current ratio.** With the loads in 2.5 um fingers and the output sources in 7.5 um fingers, the extracted stage drew 502 uW against 614 uW on the schematic at tt, with 66.2 dB of gain. The narrow load fingers have a different threshold, so the output stage ran below the current the schematic gives it. With 5 um fingers for both, it draws 606 uW.
- **Stubs from facing rows.** P1 and P2 stubs that both landed on the one vdda track came 0.055 um apart and broke met1 spacing. Each row now has its own half of the channel.
- **Top plates under met4.** With met4 over the whole of every top plate, the extraction put 15.4 fF between outp and z1 (the Miller capacitor's own plates) and about 11 fF between each summing node and each of its two bottom-plate nets. The contact patches brought sump from 50 fF to 36 fF and sumn from 65 fF to 49 fF. The output tracks were also reordered so that outp and outn no longer run side by side, which took their coupling from 18.8 fF to 5.6 fF.
- **Bottom-plate wiring beside a summing line.** In the first switch channel sumn ran next to b1n for 37 um, which added 2.5 fF to C1 of the negative side alone, so C2/C1 was 1.0 % low there. The summing tracks were put between quiet nets and the negative half of the switch row was mirrored. The ratio bench then showed that a common-mode drive hides coupling between the sides, so it now drives differentially, and that showed 0.25 % on the positive side from sump's trunk facing b2n but not b1n. Reordering the column tracks and moving the summing switches beside the input pair gave the figures above.
- **Two-finger NMOS at l = 0.15.** When the input gates were widened to 12 um and 36 um, their NMOS drawn with two fingers broke met1 spacing in the channel. Below l = 0.26 the generator puts every other gate contact on the far side of the device, here among the source/drain stubs. A wide switch NMOS is now a row of single-finger devices, and every switch takes as many fingers as keep each one at most 6 um tall.
- **Nulling resistors.** cells/ota.sp gave XRZ1 and XRZ2 w = 1 um, which res_high_po is not drawn at, and LVS reported the difference while they were drawn at 1.41 um. The amplifier now uses 0.69 um (l = 6/k + 4/ko), and LVS matches them.
- **Unequal summing-node wiring.** sumn carried 9 fF more than sump, which turned the output common mode's start-up into a differential residue; a met5 plate on sump over the top dummy row now balances them (doc/notes/lay-sum-balance.md).
