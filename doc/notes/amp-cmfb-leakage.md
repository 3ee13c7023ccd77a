# Common-mode closure and junction leakage

With the output common mode closed onto cmo through 20 Gohm in total, the static deck's output common mode sat 21 mV to 38 mV below the transient's at tt and ff_cold, while cmo itself matched within 1 mV. The drain junctions of the CMFB switches on cmo leak about 1 pA from the n-well, and 20 Gohm turns that into tens of mV. The common-mode closure now uses 200 Mohm from each output and 100 Mohm into cmo, which puts its pole near 3 kHz, far below the CMFB crossover of 12 MHz to 18 MHz, and the error is below 16 mV at every corner.
