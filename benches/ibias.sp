* Bench bias current for the ibias pin, the only definition that benches and block runs use
* A precision reference with 100 Mohm and 1 pF of output impedance: the pin receives 10 uA less
* V/100 Mohm, within 0.1 % at every corner. The current is there from t = 0, in .op and in
* transients, so a supply ramp starts every bench from the same bias. vsense reads what the pin
* receives (i(v.xibias.vsense) for an instance xibias).
.subckt bench_ibias pin
isource 0 source DC 10u
rsource source 0 100meg
csource source 0 1p
vsense source pin 0
.ends bench_ibias
