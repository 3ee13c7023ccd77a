# Non-overlap at the real phase loads

The clock timing bench first loaded every phase with 1 pF, against about 0.3 pF on ph1 and 0.6 pF on ph1b counted from the chain (ph1b has since grown to about 1 pF with the wider stage-1 input gates). Once the bench carried the counted gates and wiring, the lighter lines switched faster and the non-overlap at ff_cold fell to 0.97 ns, below its 1 ns limit (`signoff sim signoff/betapipe.toml clockgen_timing --corner ff_cold`). The four feedback inverters of each phase enable went from l=0.65 um to l=0.75 um, which gives 1.12 ns at ff_cold and 2.48 ns at ss_hot, the largest. The bench's loads are now checked against the netlists by tests/test_clockgen_loads.py.
