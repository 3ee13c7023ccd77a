# Gain and margins of the scaled stages

Stages 2 to 6 are stage 1 with the first stage scaled by k and the output stage by ko. Three parts of the OTA did not follow that rule, and each showed up once the cascodes were fixed.

## Averaging resistors

The c1 averaging resistors sat at 500 um (about 0.5 Mohm) in every stage. They load the first-stage outputs differentially, so at k = 0.3, where the first stage's own output resistance is 3.3 times higher, they set the gain. With good cascodes stage 1 reached 65.1 dB at ff_hot while stages 4 to 6 stayed at 56.4 dB (`signoff sim signoff/betapipe.toml stage_loops --corner ff_hot`). The resistors are now 1000/k um, about 1 Mohm at k = 1, and every stage gets 68 dB or more at ff_hot.

## Bypass capacitors

With the longer resistors the c1 loop's phase margin at ff_hot was 61 degrees. The pole that the resistors make with the M3/M4 gate capacitance, and the zero of the bypass capacitors, sat either side of the c1 crossover. Bypass capacitors of 4 by 4 um gave 61 degrees and of 6 by 6 um gave 82 degrees, but fixed capacitors of that size cost the small stages 4 degrees of main-loop margin, because they load the first-stage outputs. They are now 4 by 9k um, so that the resistor and capacitor time constant is the same in every stage.

## Nulling resistor

The nulling resistor was 4.6/ko um at w = 1 um. The kit draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, so it moved to w = 0.69 um. Its length was then swept at ff_hot, where the margins are least. A length in 1/ko alone gave stage 4 the least margin, and a length in 1/k alone gave stage 6 the least (ko = 0.245 against k = 0.3). The resistor must exceed 1/gm of M6, which goes as 1/ko, by an amount that places the zero against the crossover, which goes as 1/k. The length is now 6/k + 4/ko um. At ff_hot this gives 74.8 degrees at stage 1 and 72.4, 67.9, 65.4, 65.4 and 63.4 degrees at stages 2 to 6, with a gain margin of 19 dB to 20 dB.

## Open-loop c1 response

Broken at c1, the first stage's common mode is held only by the tail and by the path from the outputs through C1 and the summing nodes back to the pair. With the present bias and loads that path makes the broken loop unstable on its own at low frequency. It first appeared when vcmi came down, and raising vcmi back near 1 V with the new loads does not remove it. Middlebrook's loop gain at tt reads about -70 between 1 kHz and 100 kHz and turns to the usual -90 degrees toward its crossover near 10 MHz. The closed loop encircles -1 once in the positive sense, which is what one open-loop right-half-plane pole needs for stability. The clocked transients of the loop and step benches settle from start-up at every corner, and the operating points lie within 12 mV of them. The bench's c1 margin (64 to 92 degrees over stages and corners) is read at the crossover and stays the right measure.
