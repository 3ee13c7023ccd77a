Known loop gains for the loop bench's Middlebrook probes

* Each loop is two transconductance stages and a load, with the probes of stage 1 of the loop
* bench between the driving node and the driven node. Values are read by tests/test_loop_method.py.
.param gma=1m ra=1meg ca=1p gmb=1m ro=1k co=1p cf=0.2p cs=0.2p rdc=1g

* main loop, one half each side, C1 from the output back to the summing node
GAP ap 0 sump1 0 {gma}
RAP ap 0 {ra}
CAP ap 0 {ca}
GBP 0 outp1 ap 0 {gmb}
ROP outp1 0 {ro}
COP outp1 0 {co}
CFP fbp1 sump1 {cf}
CSP sump1 0 {cs}
RSP sump1 0 {rdc}
GAN an 0 sumn1 0 {gma}
RAN an 0 {ra}
CAN an 0 {ca}
GBN 0 outn1 an 0 {gmb}
RON outn1 0 {ro}
CON outn1 0 {co}
CFN fbn1 sumn1 {cf}
CSN sumn1 0 {cs}
RSN sumn1 0 {rdc}
VFBP1 fbp1 outp1 DC 0 AC 0
VFBN1 fbn1 outn1 DC 0 AC 0 180
IFBP1 0 fbp1 DC 0 AC 0
IFBN1 0 fbn1 DC 0 AC 0 180

* common-mode loop, the driven side loaded by a capacitor
GAC ac 0 cmi1 0 {gma}
RAC ac 0 {ra}
CAC ac 0 {ca}
GBC 0 cmo1 ac 0 {gmb}
ROC cmo1 0 {ro}
COC cmo1 0 {co}
CIC cmi1 0 {cs}
RIC cmi1 0 {rdc}
VCMB1 cmi1 cmo1 DC 0 AC 0
ICMB1 0 cmi1 DC 0 AC 0

* first-stage loop, a tenth of the gain
GA1 a1 0 c1i1 0 {gma/10}
RA1 a1 0 {ra}
CA1 a1 0 {ca}
GB1 0 c1o1 a1 0 {gmb}
RO1 c1o1 0 {ro}
CO1 c1o1 0 {co}
CI1 c1i1 0 {cs}
RI1 c1i1 0 {rdc}
VC1B1 c1i1 c1o1 DC 0 AC 0
IC1B1 0 c1i1 DC 0 AC 0
