# Correction testbench rejected by Icarus

The first correct_tb declared automatic variables inside its always blocks for the sample index and the clock-to-code delay. Icarus 13 stops with "Overriding the default variable lifetime is not yet supported". We moved these variables to module scope. This is safe because each driver block finishes its delay (at most 5.1 ns) well before its next clock edge, and the checker takes its sample index from the simulation time rather than from a counter shared with the driver blocks, which also removes a race between two blocks on the same edge.
