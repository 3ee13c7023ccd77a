# Loop swing sweep under KLU

The chain's post and model_mc run the loop benches of every stage with a DC sweep of each closure's
level shift, which gives the model the output swing. With KLU among the configuration's spice
options, the sweep down from 0 V to -1.6 V of stages 2 to 6 took about 17 minutes at ss_cold in the
chain's post (`signoff sim signoff/betapipe.toml chain --corner ss_cold`, 2026-12-23), against
39 s for the same deck with `.options sparse` after the corner header. The chain still finished, in
59 min 23 s with its post, and gave the same figures as CI with Sparse (SNDR 48.884 dB, model gap
0.148 dB), but a chain or model_mc run that long would not fit its minutes on a slower machine.
At tt the sweep was not slow.

## Fix

The block runs write a copy of the corner header that ends with `.options sparse`, as the noise
bench does, and run both loop decks on it. The loop benches of the sign-off (mdac1_loop and
stage_loops) sweep nothing and stay on KLU.
