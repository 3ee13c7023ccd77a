# Where the power goes

benches/power_blocks.sp runs the converter on the chain's stimulus (a -1 dBFS tone at 29/64 of 10 MS/s) and averages every block's power over the 12 clock periods from 650 ns to 1850 ns. `make power-blocks` runs it at tt. It is a record for the datasheet and lives in signoff/records/power_blocks.toml, so CI does not run it.

## Testbench

The deck holds two copies of the converter on one stimulus. The first is the top level's betapipe cell and gives the total. The second is the same blocks instantiated in the deck, with the stage scales and wire loads of top/betapipe.sp, and each block draws its supply through a current sense of its own. Each stage's analog supply is split by device currents: the first stage is vdda times the OTA's tail current, the output stage vdda times the two output sinks, and what is left of the stage's vdda current is the CMFB and the switches. The sub-ADC of each stage, the flash and the clock generator are on vddd, the bias is on vdda plus its 10 uA input counted at vdda, and the ladder with the reference decoupling is the three reference pins, each counted as the magnitude of V times I.

The blocks must sum to the total within 1 %. The two copies only agree while the deck's blocks follow the top level, so a change of a stage's k or ko, or a new block in top/betapipe.sp, shows up there until the deck is updated too.

The split reads device currents, which an extracted block renumbers, so every block including stage 1 runs on its schematic (`--schematic`). The extracted stage 1 draws about 11 % less than its schematic, and the chain counts vrefn with its sign, so this total is above the chain's power row.

## Results at tt

From `make power-blocks` (`signoff sim signoff/records/power_blocks.toml power_blocks --corner tt --schematic -j 1`), 2026-12-23, with the comparator input pairs at 2.5 / 0.4 um (tried and not taken, notes/cmp-input-load.md) and the stages at k of 0.5 and 0.405 with the earlier ko of 0.747, 0.718 and 0.303, before stages 2 to 6 carried their own estimated wiring. A run of the design with the wiring ran out of 70 minutes beside a whole CI run. The run took 32 minutes beside other simulations. Figures are in uW.

| Stage | OTA first stage | OTA output stage | CMFB and switches | Sub-ADC | Stage total | Share |
|---|---|---|---|---|---|---|
| 1 | 56.0 | 468.7 | 0.0 | 5.6 | 530.3 | 22.2 % |
| 2 | 27.7 | 342.9 | 0.0 | 5.6 | 376.2 | 15.8 % |
| 3 | 22.4 | 325.5 | -0.1 | 5.2 | 353.0 | 14.8 % |
| 4 | 22.4 | 324.2 | 0.1 | 5.3 | 352.0 | 14.7 % |
| 5 | 22.3 | 324.7 | 0.0 | 5.3 | 352.3 | 14.8 % |
| 6 | 22.4 | 137.4 | 0.0 | 5.3 | 165.1 | 6.9 % |

| Block | Power | Share |
|---|---|---|
| flash | 3.1 | 0.1 % |
| clock generator | 89.6 | 3.8 % |
| bias, with the 10 uA input | 121.0 | 5.1 % |
| ladder and references (vrefp 28.7, vrefn 15.1, vcm 0.1) | 43.8 | 1.8 % |
| sum of the blocks | 2386.4 | |
| total of the whole converter | 2386.4 | |

The blocks meet the total to 1e-5 %. The OTA output stages take 81 % of the converter (1.92 mW) and the first stages 7 %. The CMFB and the switches draw nothing of their own from vdda, because the charge they move comes from vcm, vbn, the references and the clock lines, and is counted there.

## Runs that did not finish

`make power-blocks` on a clean clone of commit 1b8a886 (2026-12-24, from 03:11 UTC) stopped when
ngspice had not finished after the bench's 120 minutes (rc 2 after 7,202 s). For its first 37
minutes it shared the 8 cores with a whole CI run and `make crossings`, and from then on it ran
alone, one thread, with 1 h 42 min of CPU at the stop. Its earlier run of 32 minutes was made on a
design with smaller output stages and no wiring estimates on stages 2 to 6; why the deck now takes
more than three times as long was not found, so the minutes were not changed, and the breakdown
above is still that of the earlier design.
