# Clock generator non-overlap too long at ss_cold

The first clockgen netlist delayed each phase enable with four inverters at l=1 um. That gave 1.75 ns of non-overlap at ff_cold but 3.81 ns at ss_cold, above the 3 ns that the stage timing allows. The cause is the delay ratio of about 2.2 between ss at 1.62 V, -40 C and ff at 1.98 V, -40 C, which leaves a window of only about 1.2 ns to 1.4 ns at ff_cold for a 1 ns to 3 ns range. We shortened the four enable inverters to l=0.65 um, which brings the gap to 1.11 ns at ff_cold and 2.59 ns at ss_cold in the clockgen_timing bench. Both ends keep a margin of 0.1 ns to 0.4 ns, so a further change of the output load or of the driver sizes must be followed by a rerun at both corners.
