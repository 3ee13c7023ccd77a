# Block runs for the model's parameters

The model_mc bench runs the loop, step, comparator and noise benches at its own corner and writes
model_parameters.txt from them (betapipe/blocks.py). A few things did not behave as expected on the
way.

## A second seed option is ignored

Each comparator mismatch sample was first drawn by adding `.param MC_MM_SWITCH=1` and
`.option seed=K` after the corner header. The mismatch came on, but every sample came out as seed 1:
ngspice keeps the first `.option seed` of a deck and only warns "Multiple 'option seed=val|random'
found!" for the later ones, and the header already holds `.option seed=1`. The block runs now write
a copy of the header with MC_MM_SWITCH set to 1 and the seed changed in the header's own option
line. That copy is line for line the header that signoff writes for its own mismatch sample.
Seeds 1 and 2 give exactly signoff's samples 1 and 2 of comparator_offset at tt (all five offsets
and every tap, to the printed digit).

## ngspice has no sgn()

The step deck's slew measure first used sgn() to turn the slope toward the final value, and
ngspice stopped with "no such function as sgn". It now multiplies by x/abs(x).

## The residue does not start from zero

The step bench shows the stage-1 residue at tt, first sample read (final value +475 mV):

| Instant | Residue | Slope |
|---|---|---|
| ph1 falls, outputs released | -0.37 V | -390 V/us |
| ph2 rises | -0.59 V | |
| 0.1 ns later, C1 flipped onto the output | -0.20 V | up to 6.5 V/ns |
| 2 ns later | -0.39 V | 0 |
| slewing, 357 ns to 366 ns | -0.3 V to +0.24 V | 62 to 66 V/us |
| then linear settling | | |

In the non-overlap time the OTA runs open loop with its summing nodes floating, so its output
leaves the ph1 short and drifts toward a rail. The flip of C1 onto the output then moves the
residue by charge sharing through the switches at several V/ns. The slew measure therefore skips
the first nanosecond after ph2 rises and takes the steepest slope toward the final value after
it. The plateau that remains is the OTA's slew, 66 V/us at tt and 57 V/us at ss_cold. The model
starts each residue from 0 V, so at tt it slews over about 0.3 V where the circuit slews over
about 0.5 V. Both are settled long before the window ends.

The first sample read falls about 300 ns after the supplies are up. At ss_cold the output common
mode is still settling there (see amp-step-start-up.md), so the slew and window come from a stage
that has not fully started.

## Stage 1 has a few mV of residue offset

Half the sum of the two slow-clock residues is -4.7 mV at tt and -3.6 mV at ss_cold, about 2 mV
at the stage input. The symmetric schematic of stages 2 to 6 gives none. We have not traced the
cause in the drawn stage. Its summing nodes have unequal wiring to vcmi (3.5 fF on sump, 2.4 fF on
sumn), which would inject unequal charge when the summing-node switches open, and that is the
first suspect. The offset is well within the redundancy, and the model carries it as s1_offset.

## The swing is a soft knee

The OTA's incremental gain in its loop falls gradually with the differential output: at tt it is
within 3 dB of its zero-output value up to 1.05 V, 6 dB down near 1.2 V and 20 dB down at 1.42 V.
The model clips at the 20 dB point. The residue spans +/-0.5 V in normal operation, so the clip
only acts on overrange.
