# Sampling instant ahead of the clock's midpoint

The chain's post finds each sample's instant as the fall of ph1e after a rising edge of clk, the
edge being where clk crosses vdd/2. Adding pd to the clock generator turned its input inverter into
a nand with pdb, whose two series n-devices were made 2 um wide for the same pull-down. That gate
now switches below vdd/2, and at ff_cold ph1e falls 9 to 10 ps before clk reaches its midpoint. In
CI on 27543ec the post found no fall after the edge at 650.5 ns and stopped, so the sndr row had no
value at ff_cold. The chain itself had converted normally (SNDR 48.44 dB in the post's log).

The instant is a fixed delay after the clock and moves no code, so the circuit stays as it is. The
post now takes the first ph1e fall from 1 ns ahead of the midpoint to 20 ns after it. The previous
fall is a whole period earlier, so no edge can take a neighbour's fall. On the saved waveforms of
that run all 64 instants are found, 8.9 to 10.0 ps ahead of the midpoint.
