# Where the power goes

benches/power_blocks.sp runs the converter on the chain's stimulus (a -1 dBFS tone at 29/64 of 10 MS/s) and averages every block's power over the 12 clock periods from 650 ns to 1850 ns. `make power-blocks` runs it at tt. It is a record for the datasheet and lives in signoff/records/power_blocks.toml, so CI does not run it.

## Testbench

The deck holds two copies of the converter on one stimulus. The first is the top level's betapipe cell and gives the total. The second is the same blocks instantiated in the deck, with the stage scales and wire loads of top/betapipe.sp, and each block draws its supply through a current sense of its own. Each stage's analog supply is split by device currents: the first stage is vdda times the OTA's tail current, the output stage vdda times the two output sinks, and what is left of the stage's vdda current is the CMFB and the switches. The sub-ADC of each stage, the flash and the clock generator are on vddd, the bias is on vdda plus its 10 uA input counted at vdda, and the ladder with the reference decoupling is the three reference pins, each counted as the magnitude of V times I.

The blocks must sum to the total within 1 %. The two copies only agree while the deck's blocks follow the top level, so a change of a stage's k or ko, or a new block in top/betapipe.sp, shows up there until the deck is updated too.

The split reads device currents, which an extracted block renumbers, so every block including stage 1 runs on its schematic (`--schematic`). The extracted stage 1 draws within 0.2 % of its schematic since its devices carry the layout's fingers, so this total is close to the chain's power row, which takes stage 1 extracted.

## Results at tt

From `make power-blocks` (`signoff sim signoff/records/power_blocks.toml power_blocks --corner tt --schematic -j 1`) on 5cc2ef4, 2026-12-24, with the output sinks referred to vbo and the stages at k = 0.299. The run took 17 minutes (15:46 to 16:04 UTC), one thread, beside a whole CI run on the other cores. Figures are in uW.

| Stage | OTA first stage | OTA output stage | CMFB and switches | Sub-ADC | Stage total | Share |
|---|---|---|---|---|---|---|
| 1 | 62.1 | 475.4 | -0.1 | 6.5 | 543.9 | 25.0 % |
| 2 | 30.9 | 287.6 | -0.1 | 6.5 | 325.0 | 14.9 % |
| 3 | 18.7 | 263.1 | -0.1 | 6.1 | 287.8 | 13.2 % |
| 4 | 18.4 | 250.0 | 0.2 | 6.2 | 274.9 | 12.6 % |
| 5 | 18.4 | 250.5 | -0.1 | 6.3 | 275.1 | 12.6 % |
| 6 | 18.6 | 140.6 | -0.1 | 6.3 | 165.4 | 7.6 % |

| Block | Power | Share |
|---|---|---|
| flash | 4.8 | 0.2 % |
| clock generator | 88.1 | 4.0 % |
| bias, with the 10 uA input | 165.9 | 7.6 % |
| ladder and references (vrefp 28.7, vrefn 15.2, vcm 0.2) | 44.1 | 2.0 % |
| sum of the blocks | 2175.1 | |
| total of the whole converter | 2175.1 | |

The blocks meet the total to 2e-5 %. The OTA output stages take 77 % of the converter (1.67 mW) and the first stages 8 % (0.17 mW). The bias block draws 166 uW, of which about 57 uW is the copy of the output stage that gives vbo (doc/notes/amp-tail-sinks.md). The CMFB and the switches draw nothing of their own from vdda, because the charge they move comes from vcm, vbo, the references and the clock lines, and is counted there. Stage 3 drives a stage at its own k, like stages 4 and 5, but its output stage draws 5 % more; it was not looked into.

## The run that did not finish

`make power-blocks` on a clean clone of 1b8a886 (2026-12-24) ran out of the bench's 120 minutes. Its two converter copies shared the clock and input nodes, so the latches of both copies regenerated in one Newton system at the same instants, and 250 ns of the run took 85,787 Newton iterations against 5,297 with a source for each copy. Each copy now has sources of its own, and the run takes 7.5 minutes alone (449 s at tt on 5baa24f) and 17 minutes beside CI.
