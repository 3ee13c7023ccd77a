# False operating point of the loop bench

The first loop bench found a second .op solution at ss_cold, ss_hot and ff_cold, with the input pair off and both outputs at vssa. Two causes were found. The first was the bench's own. The output common mode was left open at DC (cmi came from a fixed source through 10 Gohm), so the output common mode moved about 30 mV for each mV on cmi and a bisection of the cmi source could walk onto the wrong solution. The bench now starts .op from the transient's node voltages and closes the common mode at DC through a source holding the transient's cmo offset, which leaves one nearby solution.

The second was the circuit's. With the tail at l = 1 the first-stage common-mode loop (c1) had a loop gain near -136 at DC, that is positive feedback. The path runs from the first-stage outputs through the output stage and C1 (or the 10 Gohm closure) to the summing nodes, up the tail's drain and back into the first stage, and the tail's output resistance set its gain. An ideal tail restored a negative c1 loop, and so did a tail at l = 4. The tail is now w = 32k, l = 4 at about 40 uA. The same run showed the input pair at 0.16 V of drain-source voltage, so vbnc was raised (replica resistor 153 to 190 squares) and the pair and its cascodes widened to 20k.

The tail has since become w = 18k, l = 2 at 34 uA to 38 uA, and vcmi holds it only 70 mV to 120 mV above its saturation voltage. The c1 loop broken at its port now reads negative at low frequency again, but the closed loop is stable, the operating point lies within 12 mV of the transient at every corner, and no second solution was seen. Gain and margins of the scaled stages explains the reading.
