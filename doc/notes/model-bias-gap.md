# The model reads high at a cut bias

At 10 uA the chain's post puts the model within 0.04 dB of the transistor chain at ss_cold
(`make chain_mc`, doc/crossings.md). With the bias cut, the two part:

| ibias | Chain SNDR | Model SNDR, same input | model_gap_db | Chain fit residual |
|---|---|---|---|---|
| 10 uA | 48.64 dB | 48.59 dB | 0.04 dB | 0.297 LSB |
| 4 uA | 45.65 dB | 49.62 dB | 3.97 dB | 0.420 LSB |
| 3 uA | 36.19 dB | 45.72 dB | 9.53 dB | 1.233 LSB |

So below about 5 uA the model's yield says more than the transistors support, and its bias margin
should be read as an upper bound there.

The chain's record shows what the model leaves out. At 3 uA the 64 samples come in pairs at almost
the same input, one on the rising half of the sine and one on the falling half, and the two codes
of a pair differ by up to three codes (inputs of 15.1 and 15.2 LSB give codes 16 and 19, inputs of
240.8 and 240.9 LSB give 236 and 238). A memoryless converter gives both the same code. The
residue of each sample therefore depends on the sample before it, which the model does not have:
it starts every residue from 0 V, where the circuit starts from wherever the non-overlap time and
the previous sample left it (doc/notes/model-blocks.md). At 10 uA both are settled long before the
window ends, but at 3 uA the block runs give stage 1 a tau of 8.5 ns and stage 6 one of 12.8 ns
against a 46 ns window, so the starting point is no longer forgotten. At 4 uA no pair
differs by more than one code and no code is a whole LSB off the fit, but the residual has already
grown from 0.30 to 0.42 LSB.

We have not yet changed the model. Giving it the residue's starting point from the previous sample
(the step bench's first-sample figures) is the next step, and until then the bias margin below
5 uA rests on the transistor chain rather than on the model.
