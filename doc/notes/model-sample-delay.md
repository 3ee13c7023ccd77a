# Stage-1 sampling delay

Stage 1 samples on its summing nodes. When ph1e opens the summing-node switch, the charge on each
summing node is frozen, and during ph1 that charge lags the source by the tracking network: the
50 ohm source, the input gates and C1 and C2, and in series with both capacitors the small
summing-node gate to vcmi. The model takes the source voltage at ph1e's mid-supply crossing, so
the block runs now measure that lag at the chain's tone (29/64 of 10 MHz) and print it as
`sample_delay_ns` with its magnitude `sample_gain`. Neither goes into the parameter file.

## How it is measured

The tracking deck (`loops.tracking_deck`, run by `blocks.run_tracking`) holds the extracted stage 1
in ph1 with its own bias block, drives it differentially from 50 ohm per side at 0.8 V common mode
and runs AC at the tone and at a thousandth of it. The sense caps of the CMFB leave cmo open at DC
in ph1, so a behavioural loop through 100 Mohm holds the output common mode at vcm. The deck fails
when a summing node sits more than 20 mV from vcmi or the output common mode more than 20 mV from
vcm. It takes about a second.

We read the held charge from the summing-node voltage. The switch is the node's only conductive
path, so the switch current is the node's charge times j omega, and the common vcmi carries none of
the differential part. The differential charge therefore follows v(sump) - v(sumn) divided by
j omega, for every capacitance on the node, and normalizing at the low frequency removes the
switch's conductance. Its phase at the tone gives the delay and its magnitude the gain. As a
cross-check the run also prints `sample_delay_plates_ns`, the charge of C1 and C2 alone (bottom
plates against the summing nodes, with the capacitors read from the netlist). The difference is the
node's own capacitance, mostly the OTA's input pair, charged through the summing-node gate.

For a single pole of time constant tau the delay is atan(omega tau)/omega, which is tau within 0.01 % at
0.4 ns. tests/test_blocks.py checks both readings on an RC network with a known Elmore delay.

## Results

From `signoff sim signoff/betapipe.toml model_mc --corner tt` and `--corner ss_cold`:

| Corner | vcmi | sample_delay_ns | sample_delay_plates_ns | sample_gain | Tracking deck |
|---|---|---|---|---|---|
| tt | 0.840 V | 0.431 | 0.361 | 0.99991 | 0.9 s |
| ss_cold | 0.831 V | 3.03 | 2.53 | 0.9962 | 0.5 s |

The whole model_mc bench took about 5 minutes at each corner.

At ss_cold vcmi sits near the resistance peak of the summing-node gate, where the note on stage-1
sampling at ss_cold found a lag of 2.8 ns in its own sampling deck. The delay costs no SNDR in the
chain, since it is the same for every sample, but the model must be given it to convert the same
input.

## What AC does not see

The AC figure counts the lag with every switch fully on. The switch really stops at its turn-off,
which need not fall on ph1e's mid-supply crossing. We wrote out ph1e and ph1eb from a copy of the
clockgen_timing deck (the clock generator into the chain's phase loads) at tt and ss_cold:

| Corner | ph1e, 90 % to 10 % | ph1eb, 10 % to 90 % |
|---|---|---|
| tt | -0.028 ns to +0.026 ns | -0.010 ns to +0.079 ns |
| ss_cold | -0.032 ns to +0.031 ns | -0.008 ns to +0.113 ns |

Times are from ph1e's mid-supply crossing. With the summing nodes near 0.83 V, the nfet half is off
once ph1e falls below about 1.3 V to 1.4 V and the pfet half once ph1eb rises above about 0.2 V to
0.3 V (thresholds estimated, not read from the models), so the switch opens up to 0.03 ns ahead of
the crossing. The AC figure may therefore read long by that much. This is under a tenth of the
delay at tt and about 1 % at ss_cold, so it is not measured in the block runs.

The chain has not been run again with the model's instants moved by this delay, so its effect on the
agreement row is still open.
