# The step deck kept 10 uA under a cut bias

model_mc takes its parameters from block runs at the run's own bias current (ibias_ua, set by a
row's `at` or `--at ibias_ua=X`). The loop, noise and tracking decks are written by
betapipe/loops.py, which includes the bench bias and sets ibias_ua to the run's value after it.
The step deck is a file, benches/mdac1_step.sp, and the block runs included it as it stands. It
includes benches/ibias.sp, which sets ibias_ua to 10, so with the bias cut to 5 uA stage 1's step
response, and with it t_amp, the slew rate and stage 1's offset, would still have come from 10 uA
while the loop figures came from 5 uA. Nothing checked the current that the step deck's pin
received.

The block runs now set `.param ibias_ua=X` after the step deck's include, where ngspice takes the
later value (a one-line deck with the two definitions gives 4.99995 uA on the pin for 5). The step
deck already prints the current that its pin received (ibias_ua, averaged over the run), and the
block runs now hold it to the run's current within 1 %, as the loop decks do, and print it as
step_ibias_ua beside loop_s1_ibias_ua to loop_s6_ibias_ua and noise_ibias_ua. The comparator
bench has no bias pin, and the tracking deck runs .op and .ac on the same included source.
