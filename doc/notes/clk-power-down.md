# Power-down

A burst receiver lets the converter sleep between bursts. The pd pin (1.8 V logic, active high) cuts
the bias mirror, parks the clock phases and stops the comparators, and the correction logic holds its
outputs. Nothing else is switched, so the drawn stage 1 keeps its pins and its layout.

## Bias

pd shorts ibias to vssa through XMPD3. A reference current that is still on returns through it to
vssa at about 4 mV (10 uA at tt), draws nothing from vdda and leaves both mirror gates at vssa. A
reference that is switched off or left floating finds the pin held as well. Each bias line is then
pulled to the rail that turns its devices off, with one exception:

| Line | Power-down level | Effect |
|---|---|---|
| vbp | vdda | every PMOS mirror off |
| vbn, vbnc, vbo | vssa | tails, input cascodes, CMFB sinks' reference and the output-stage copy off |
| vcmi | vssa | summing nodes and OTA input gates at vssa |
| vbpc | vssa | load cascodes fully on |

vbpc goes low on purpose. With the load cascodes on, each OTA's loads act as a diode through the
1 Mohm common-mode resistors and pull the first-stage outputs x1, x2 to within a few mV of vdda, so
the output stages (M6, M7) are off although none of their devices is switched. Pulling vbpc low
would short vdda through XMRB and XMR3, so XMRB's gate is taken from vbpc through a pass gate, which
carries no current when on, and tied to vdda in power-down.

## Clock generator

In power-down ckn is held high as if clk were low, so the generator settles in phase 1 through its
own non-overlap logic, and pe2 is held high. The phases park at:

| ph1 | ph1e | ph2 | ph2e |
|---|---|---|---|
| high | high | low | high |

Both early phases are high, so every summing node in every stage is tied to vcmi (0 V), and every
comparator clock (ph1eb or ph2eb) is low, which holds every comparator in reset. Stage 1 and the
other odd stages track their input, so the input pins see the sampling capacitors only, as while
tracking in normal operation, and never a path to another pin. A state with ph1 and ph2 both high
would also tie the CMFB nodes, but it shorts vinp to vinn and both to vcm through the switches.
clk may run, stop at either level or float: the input NAND's pull-down is cut by pdb.

By the generator's logic, power-down entered in phase 2 ends ph2 through the usual non-overlap
before ph1 rises, and ph2e stays high, so the even stages take no extra decision. When pd falls
while clk is low, the next rising edge of clk starts a normal sample.

## What holds each node

Levels are from the operating point in power-down of benches/power_down.sp at tt (`signoff sim
signoff/betapipe.toml power_down --corner tt` on the deck of beb6f39).

| Kind | Nodes | Level | Held by |
|---|---|---|---|
| Switch gates | ph1, ph1b, ph1e, ph1eb, ph2, ph2b, ph2e, ph2eb | rails | clock drivers |
| Bias lines | vbn, vbnc, vbp, vbpc, vbo, vcmi | rails | XMPD4 to XMPD9 |
| Summing nodes | sump, sumn of every stage | 0 V | ph1e or ph2e switches to vcmi |
| Odd-stage capacitor bottom plates | b1p, b1n, b2p, b2n | input | input switches (ph1) |
| Even-stage C1 bottom plates | b1p, b1n | stage output | C1 flip switches (local ph2) |
| OTA first stage | x1, x2, y1, y2, c1 | 1.795 V | loads through the load cascodes |
| OTA outputs | outp, outn | 0 V | CMFB sinks (while cm is above threshold) |
| Comparators | outa, outb, xa, xb | vddd | reset devices |
| Comparator tails | tail1, tail2 | 0.63 V to 0.87 V | input devices as followers of their gates |
| Decisions, selects | dp, dn, sel* | rails | static CMOS, every select off |
| Sub-ADC latches | q, qb, b1, b0 | last decision | NOR latch feedback |
| References | vrefp, vrefn, vcm, ladder taps | external | the reference pins |

Nodes left on nothing but off devices:

- Even-stage C2 bottom plates (b2p, b2n). Their DAC switches and input switches are off. They drive
  no gate, stay within the rails through their junctions (0.48 V at tt) and are tied to the input
  at the first tracking phase after wake-up.
- The CMFB node cm of every stage (with rbp, rbn in even stages). It holds its charge and drifts by
  switch leakage (0.73 V in stage 1 and 0.84 V in stage 2 at the tt operating point). The sinks it
  drives may conduct, but the output stage above them is off, so no current flows. The refresh
  capacitors set it again from vbo within a few cycles of wake-up.
- The OTA tail and input-pair drains (tail, d1, d2), between the off tail and the off cascodes. No
  gate is on them.
- The OTA outputs once cm has leaked below threshold. Then only off devices hold them, and the
  odd stages' output reset switch ties each pair together. They drive switch channels and the next
  stage's comparator gates, whose tails are off.
- In the bias block, sb (between XMRB, off, and XMR3) and the output-stage copy's tail node. No gate
  is on either.

## Entering power-down

The rows are taken after a long sleep. Entering from conversion, the supply current falls within a
few hundred nanoseconds but then creeps down, because the loads pull the first-stage outputs toward
vdda with a subthreshold current that shrinks as they approach, and the output stages pass a
fraction of it until then. benches/power_down_entry.sp raises pd in phase 2 after 14 periods of
conversion (`signoff sim signoff/records/power_down_entry.toml power_down_entry --corner tt`, on
30bc607, 2026-12-24, 2 min 56 s):

| Window | vdda and vddd |
|---|---|
| converting | 603 uA |
| 130 ns to 230 ns after pd rises | 13.1 uA |
| 1.73 us to 2.03 us after pd rises | 2.44 uA |
| operating point in power-down (power_down bench) | 0.036 uA |

x1 of stage 1 was at 1.567 V and that of stage 2 at 1.551 V 1.9 us after entry, against 1.795 V at
the operating point. How long the tail takes to reach the operating point's current was not
simulated, and the entry record was run at tt alone. Tying each CMFB node to vbo would cut the tail
at once, but the only phases that reach it (ph1 and ph2 both high) short the input pins together.

## Correction logic

pd clears valid at once, without a clock edge, and holds d. The fill count restarts when pd falls,
so valid returns with the first sample whose codes were all taken after pd fell, on the fifth rising
edge after the fall. The flow's constraints time pd within 5 ns after a falling edge of clk. The logic
does not wait for the analog wake-up: samples within the wake-up time of pd falling are flagged
valid but are not yet accurate, and the system discards them.

## Results

From `signoff sim signoff/betapipe.toml power_down --corner CORNER --out build/pd/final_CORNER`, one
corner at a time on the deck of beb6f39 (unchanged through e58917d), 2026-12-24. The supply current
is vdda and vddd together, the reference current is what flows from vrefp to vrefn through the
ladder, and the last column is the line or residue that took longest to settle.

| Corner | Supply current | of which vddd | Reference current | Wake-up | Residue back | Bias back | Last | Run time |
|---|---|---|---|---|---|---|---|---|
| tt | 0.036 uA | 0.027 uA | 26.8 uA | 597 ns | 497 ns | 597 ns | vcmi | 3 min 57 s |
| ss_cold | 0.0006 uA | 0.0001 uA | 24.5 uA | 697 ns | 597 ns | 697 ns | vcmi | 4 min 21 s |
| ss_hot | 0.087 uA | 0.053 uA | 23.2 uA | 697 ns | 597 ns | 697 ns | vcmi | 3 min 29 s |
| ff_cold | 0.010 uA | 0.008 uA | 31.8 uA | 497 ns | 397 ns | 497 ns | vcmi | 4 min 08 s |
| ff_hot | 4.67 uA | 4.10 uA | 30.1 uA | 597 ns | 597 ns | 297 ns | residue | 4 min 09 s |

The wake-up figures are counted in whole clock periods from pd falling 3 ns after a clock edge, so
97 ns is the shortest that the bench can give. Over the last microsecond of each run the residue
moves by less than 0.001 mV, so the last edge is a fair settled value. vcmi is last at most corners
because its 0.8 pF decoupling and every summing node start from 0 V and charge from the 10 uA of
its replica branch.

At ff_hot leakage sets the current, and vddd, which feeds the clock generator, the comparators and
the decoders, takes nine tenths of it. The phase drivers are the widest devices that sit off on
vddd, but the current was not split by device. The ladder is not switched, so the reference pins
keep drawing (vrefp - vrefn) over its 18.7 kohm (tt) while their sources are on. vcm draws under
0.2 uA at every corner, and the ibias pin sits at 2.6 mV to 5.8 mV with the 10 uA still flowing.

## Measurement

benches/power_down.sp holds the bias, stage 1 with its sub-ADC, stage 2 as its load, the ladder and
the clock generator. It starts from the operating point in power-down, which is the state after a
long sleep, with the bench bias current still on. The supply current is the larger of the operating
point's (clk stopped low) and the mean over seven whole periods with clk running. pd falls 3 ns
after a falling clock edge with a constant 0.45 V differential input. Stage 1's residue and the six
bias lines are sampled at every falling clock edge, where stage 2 samples the residue, and compared
with their values at the last edge, 3 us after pd fell.

The first runs averaged the supply current over 6.97 periods, and at ss_cold the clock's gate charge
left the mean at -5.6 nA. It is now taken over whole periods, and the operating point stands beside
it. With trapezoidal integration the run at ff_cold stopped on a time step too small at a clock edge in
power-down, so the bench uses Gear integration.
