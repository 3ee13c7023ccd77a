* Bench bias current for the ibias pin, the only definition that benches and block runs use
* A precision reference with 100 Mohm and 1 pF of output impedance: the pin receives ibias_ua (10 uA) less
* V/100 Mohm, within 0.1 % at every corner. The current is there from t = 0, in .op and in
* transients, so a supply ramp starts every bench from the same bias. vsense reads what the pin
* receives (i(v.xibias.vsense) for an instance xibias). A row or command bench sets ibias_ua to
* run the converter on a cut or rate-scaled bias.
.param ibias_ua=10
.subckt bench_ibias pin
isource 0 source DC {ibias_ua*1e-6}
rsource source 0 100meg
csource source 0 1p
vsense source pin 0
.ends bench_ibias
