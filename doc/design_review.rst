Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and who
worked concrete cases by hand. A second reading of the plan later added cases R1 to R4. Each case
below held for the plan as it then stood, and the plan or the circuit now carries its fix. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - The loop and noise benches had no DC point. In the amplification phase the summing nodes and
       the CMFB node touch only capacitors and junctions, so gmin leakage parks them near 0.9 V to
       1.1 V and the gain would be read on a railed output.
     - serious
     - A short clocked transient at the same corner gives the settled summing-node, output
       common-mode and cmo levels. The loop is then closed at DC through 10 Gohm from each output,
       cmi is driven through 10 Gohm from the settled cmo level, and .op and .ac run. DC gain is read
       at 1 kHz to 10 kHz.
     - mdac1_loop and stage_loops print op_error_mv, held to 20 mV by the rows mdac1_op_check and
       stages_op_check. tests/test_loop_method.py runs the method on a loop of known gain.
   * - DR2
     - With one common-mode loop, a switched-capacitor sense acting on the first stage is positive
       feedback, and the first stage's common mode is set by current mismatch alone.
     - serious
     - The switched-capacitor CMFB acts on the output stage's current sources. The first stage has
       its own local common-mode loop with a break port.
     - mdac1_loop and stage_loops print the margin of both common-mode loops. The chain's supply
       ramp starts every loop from discharged capacitors.
   * - DR3
     - Transmission gates with a standard-threshold PMOS have a dead zone between 0.9 V and 1.05 V at
       1.62 V, ss, -40 C.
     - serious
     - Both halves of every signal and reference switch are low-threshold devices. Widths come from
       an on-resistance sweep from 0.45 V to 1.15 V at ss_cold and ff_cold.
     - The sizing script prints the sweep. The chain at ss_cold.
   * - DR4
     - Stages at the scaling floor drive a next stage of their own size plus unscaled comparators
       and wiring, and their phase margin falls below 60 degrees at ff_cold.
     - serious
     - Input pair, C1, Cc and first-stage current follow k. Each output stage follows its own ko,
       set from its real load.
     - stages_pm and stages_cmfb_pm at every corner. The sizing script prints each stage's load and
       second pole.
   * - DR5
     - The noise rule divided the amplification noise by 4^(i-1), though it is output-referred, and
       stage 1 alone then came to 0.59 mV.
     - serious
     - Sampled noise is divided by 4^(i-1) and amplification noise by 4^i.
     - input_noise at 85 C. tests/test_noise.py checks the combination on stage 1 alone.
   * - DR6
     - The power table did not follow the scaling rule, and the total came near 3.65 mW.
     - minor
     - Stage-1 OTA budgeted at 0.6 mW, the table built from the sizing script's currents.
     - power and power_stretch at tt.
   * - DR7
     - The chain's CPU time was optimistic for a 64-sample record at tight tolerances.
     - minor
     - The chain is timed before the record is run and the bench's minutes are set from that.
       Start-up takes six cycles. Planted faults aim at short benches only.
     - The recorded timing run in doc/chain_timing.md. CI's own time.
   * - DR8
     - A late comparator decision drives C2 with the previous sample's code, and selp and seln can
       overlap and short vrefp to vrefn.
     - minor
     - The DAC selects are gated by both comparators' raw decisions, so they stay off until both
       have resolved and never overlap.
     - subadc_timing prints select_ns and overlap_ns. mdac1_step with the real sub-ADC. The chain.
   * - DR9
     - The step bench read the residue too late and from too gentle a start.
     - minor
     - The OTA outputs are shorted in the sampling phase. The step bench reads at the instant stage
       2's early phase falls, with full-scale steps and stage 2 as load.
     - residue_settling at every corner.
   * - R1
     - With the signal pair and the threshold pair each on its own tail, the comparator's pairs are
       fully steered at a 0.25 V threshold and tail mismatch decides. A bench with its threshold
       inputs at vcm would not see it.
     - serious
     - One pair takes (vinp, thp) and the other (thn, vinn), each on its own tail, so each pair is
       near balance at the trip point for any threshold.
     - comparator_offset prints the offset at +0.25 V (the locked row) and at +/-0.125 V, 0 V and
       -0.25 V (the project's rows comparator_offset_*), 50 samples at ss_cold.
   * - R2
     - A PMOS switch with its n-well tied to vcm or vrefp is forward biased at start-up, or when an
       input beyond full scale drives a stage output near vdda.
     - serious
     - The n-well of every PMOS switch is tied to vdda, and width recovers the on-resistance.
     - Every switch in cells/ is written so. The chain and step benches ramp the supplies from 0 V.
   * - R3
     - The edge on which stage 1 samples was not defined, so the correction logic could capture each
       code just as it changes.
     - serious
     - Stage 1 samples on clk's rising edge. Odd-stage and flash codes are captured on the falling
       edge and even-stage codes on the rising edge, and the flow constrains the code inputs with
       clock-to-code delays.
     - The chain replays its recorded codes through the RTL. logic_bench and the flow's slack rows.
   * - R4
     - No row held the first-stage common-mode loop, whose margin can be near 35 degrees while the
       switched-capacitor loop passes.
     - serious
     - cmfb_pm_deg is the lower margin of the switched-capacitor and first-stage common-mode loops,
       and the c1 break is always present.
     - cmfb_pm and stages_cmfb_pm at every corner.

Review of the first cut
-----------------------

The landed first cut (every block as transistors on the schematic) was read as at a design review:
every file in cells/ and top/, the chain, step, offset and clock benches, the loop, noise, sizing
and chain scripts and the sign-off configuration, with runs at crossings that the benches did not
use. Each case below held for that cut, and the circuit now carries its fix. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - RV1
     - At ff, 1.62 V, 85 C the stage-1 loop read 56.6 dB of DC gain and stages 4 to 6 50.7 dB. vbpc
       sat a fixed drop below vdda through a poly resistor, so the load cascode had 0.14 V across it
       against 0.25 V of saturation voltage.
     - serious
     - Every cascode bias comes from a replica of the devices that it biases, with no resistor
       (bias block), and the loads and cascodes were resized for headroom at fast and hot corners
       (doc/notes/amp-load-headroom.md). The locked limits hold that crossing as the corner ff_hot.
     - opamp_gain, stages_pm and every other row at ff_hot. doc/crossings.md at ff with res and
       cap high, 1.62 V and 85 C.
   * - RV2
     - Settling had 6 % of margin on the schematic (1.87 mV of 2 mV at ss_hot), and the summing
       nodes sat on the bottom plate of every unit, which would add about 9 fF each once drawn.
     - serious
     - Summing nodes on the top plate (the first terminal of cap_mim_m3_1) in mdac1 and mdac. The
       amplifier's bias and CMFB start-up were made faster (doc/notes/amp-step-start-up.md). In the
       drawn stage the two summing nodes carry equal wiring (doc/notes/lay-sum-balance.md).
     - residue_settling at every corner on the extracted stage 1; opamp_pm and stages_pm.
   * - RV3
     - The model-agreement row could pass or fail by quantization luck on a 64-sample record.
     - serious
     - The chain's post converts the chain's own input with the model, noise and mismatch off: the
       source's differential voltage at the instants at which ph1e fell in the transistor run,
       with the parameters of block runs at the same corner (loops, step, nominal comparator,
       capacitors from the netlist). It prints the model's SNDR at eight start phases, an eighth
       of a clock period apart, beside the gap (doc/model.md).
     - model_agreement at tt, with model_sndr_phase_min_db and model_sndr_phase_max_db printed.
   * - RV4
     - Alpha and k_min were constants that nothing derived from the stage-1 noise budget.
     - serious
     - The sizing script solves for alpha from the stage-1 noise at 85 C and the rest of the
       0.6 mV, and sets k_min where two comparators and wiring reach a third of C1 + C2. Noise
       sets no lower bound, so alpha is the specification's 0.5 and k_min is 0.405
       (doc/notes/sw-alpha.md). top/betapipe.sp and the loop and noise benches take its k and ko.
     - ``make sizing`` prints the derivation and checks the netlists against it; input_noise and
       power.
   * - RV5
     - The chain lost 5.8 dB at ss_cold: vcmi, from a replica with a long poly resistor, was still
       rising during the first samples, and the input gates' resistance moved with the signal.
     - moderate
     - vcmi from a pair replica over a triode tail replica, and input gates of 12 um and 36 um sized
       from the part of the time constant that moves with the signal
       (doc/notes/sw-sampling-ss-cold.md).
     - sndr at ss_cold; the sizing script's tracking figure, which fails above half an LSB.
   * - RV6
     - Comments and the sizing script's currents disagreed with the operating point.
     - minor
     - The sizing script reads the currents of every stage from a settled transient, and the
       comments say what it shows.
     - ``make sizing``; power at tt.
   * - RV7
     - The nulling resistors were at w = 1 um, which the kit's res_high_po is not drawn at.
     - minor, blocked the layout
     - Every resistor of mdac1 and its amplifier at 0.35 um or 0.69 um.
     - lvs on the drawn stage 1 in signoff/mdac1.toml and signoff/betapipe.toml.
   * - RV8
     - clockgen_timing loaded each phase with 1 pF, about three times the chain's load.
     - minor
     - The bench loads each phase with the gate widths counted from the netlists, plus the
       wiring estimates of top/betapipe.sp (doc/notes/clk-phase-loads.md).
     - clock_nonoverlap_* and clock_early_lead_* at every corner; tests/test_clockgen_loads.py
       checks the bench against the netlists within 1 %.
   * - RV9
     - The chain's record is quantization-limited, and its SNDR showed no margin above an ideal
       quantizer's.
     - minor
     - The chain prints sndr_ideal_db, an ideal 8-bit quantizer on the same tone and instants.
     - chain at every corner; tests/test_chain.py.

Found while closing the review
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - RV10
     - Broken at c1, the first stage's common-mode loop has a right-half-plane pole of its own
       (loop gain about -70 at low frequency), so a margin read as if the broken loop were stable
       could mislead.
     - minor
     - None needed: the closed loop encircles -1 once in the positive sense, as one open-loop
       right-half-plane pole requires, and the clocked transients settle from start-up at every
       corner (doc/notes/amp-scaled-stage-margins.md). The margin is read at the crossover.
     - cmfb_pm and stages_cmfb_pm; the operating-point checks of mdac1_loop and stage_loops.
   * - RV11
     - In the first drawn stage 1, sumn carried 9 fF more wiring than sump, which turned the output
       common mode's start-up into a differential residue of up to 1.9 mV; and the step bench found
       its samples by counting clock edges that the supply ramp can add.
     - moderate
     - A met5 plate on sump over the top row of dummies balances the two nodes within 0.4 fF, and
       the bench reads the first two samples after 3.5 clock periods
       (doc/notes/lay-sum-balance.md).
     - residue_settling at every corner on the extracted stage 1.
   * - RV12
     - On the first agreement run (tt, the chain's record of the extracted stage 1) the model's codes
       differed from the transistors' by one LSB, alternating in sign from sample to sample, and
       the gap was 1.29 dB. The charge that stage 1 holds lags the source through the 50 ohm
       source, the input switches and the summing-node switch, by 0.43 ns at tt and 3.0 ns at
       ss_cold, so the instants at which ph1e fell are not the instants the circuit samples.
     - moderate
     - A block run measures the lag by AC on the extracted stage 1 held in its tracking phase, and
       the model's inputs are taken that much earlier, scaled by the measured gain
       (doc/notes/model-sample-delay.md). The gap on the same record fell to 0.26 dB.
     - model_agreement at tt; the chain prints model_sample_delay_ns at every corner.

Review of the specification as built
------------------------------------

The signed-off design (stage 1 drawn and extracted, the model and its Monte Carlo in place) was
read again as at a design review, CI was run on a clean clone on another machine of the project's
kind, and ``make convert`` was tried on a fresh clone. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - RV13
     - Stages 2 to 6 carried no estimated wiring on their own nodes, while stage 1's extraction
       carries 44 fF on each summing node, 58 fF on each first-stage output and 62 fF on each
       output. Their loop margins, the model's beta and tau and their sampled noise were read on
       an unloaded schematic.
     - moderate
     - cells/mdac.sp carries estimated wiring on the summing nodes, x1 and x2, the outputs and
       the bottom plates, half fixed and half following k (ko on the outputs), from stage 1's
       extraction. The OTA brings x1 and x2 out as ports for it. The sizing script counts the
       wiring in each output stage's load, which raised ko to 0.863, 0.867 and 0.37, because
       stage 6 fell to 59.7 deg at ff_hot with the old ko.
     - stages_pm and stages_cmfb_pm at every corner, input_noise, the model rows (their block
       runs read the same netlist); tests/test_sizing.py.
   * - RV14
     - The power expression added the vrefn and vcm terms with their sign, so the ladder's
       current flowing into vrefn counted as about -15 uW.
     - minor
     - The chain measures the mean V times I of each reference pin and adds its magnitude.
     - power and power_stretch at tt.
   * - RV15
     - The model's stages 2 to 6 took stage 1's slew rate and an offset of zero, not figures of
       their own.
     - minor
     - The rule is stated in doc/model.md with its bound. A slew rate ten times off either way
       moves no code of an 8,001-point ramp, and a 20 mV residue offset at a stage output only
       shifts the transfer by 20 mV / 2^i.
     - tests/test_model.py (the later-stage slew and offset cases).
   * - RV16
     - The noise bench and the datasheet said the held charge moves onto C2. In a flip-around
       stage it moves onto C1, the feedback capacitor.
     - minor
     - Reworded.
     - none needed
   * - RV17
     - CI on another machine of the project's kind stopped every chain at its 45 minutes.
       Machines of the kind differ by about two times in speed, and CI runs every bench at once.
     - serious
     - KLU for every transient (the chain's ngspice time at tt fell from 52 min 37 s to
       30 min 46 s on this machine under load), Sparse kept for .noise and for the block runs'
       swing sweep, which crawls under KLU (doc/notes/model-klu-swing.md). Every bench's minutes
       are twice its time under full load plus a tenth, the chain's 100. No cheaper setting than
       trtol = 1 was proven at every corner (doc/chain_timing.md), and CI does not fit 120 minutes
       on 2 cores.
     - CI's own time on a clean clone, and the timing record (doc/chain_timing.md).
   * - RV18
     - ``make convert`` on a fresh clone stopped at once, because it did not build the layout
       that the chain simulates.
     - serious for a new user
     - Every target that simulates stage 1 depends on build/gds/mdac1.gds, which is drawn when
       it is missing or older than the layout script.
     - ``make convert`` on a fresh clone with an empty HOME, recorded in the README.
   * - RV19
     - The output stage's current is the load's current multiplied through devices of different
       length and finger width, so it moves with threshold roll-off and mismatch (the extracted
       stage 1 draws 11 % less than its schematic), and the output stages draw about 81 % of the
       converter's power (make power-blocks).
     - moderate
     - Not fixed. Three matched output stages were tried and none kept the margins
       (doc/notes/amp-output-stage-matched.md): M6 at l = 1 in M3's finger lost stage 1's
       main-loop margin (47.8 deg at ss_cold) or, with a larger Cc, its settling (16.3 mV at
       ss_cold); the loads at M6's length (l = 0.5) missed the extracted step bench's 1.0 mV at
       ss_cold and ss_hot, lost 2.3 dB of gain at ff_hot, drew more and spread more under mismatch
       (7.1 % against 5.8 % sigma of stage-1 power). The power step was taken in stages 2 to 6
       instead: their Miller capacitor follows k^0.75, so they cross over lower and their output
       stages shrink (ko 0.71, 0.669 and 0.405 against 0.863, 0.867 and 0.37). With Cc following
       sqrt(k) their settling cost 0.8 dB of SNDR at ss_cold. The narrower comparator pair that
       would lower k_min to 0.272 waits for the matched redesign (doc/notes/cmp-input-load.md).
     - the chain's power at every corner in CI, and the chains of the note; the matched
       devices are still open (signoff/pending).
   * - RV20
     - The benches fed the bias pin two ways: the loop and noise benches 10 uA and 1 Mohm from
       vdda (11.0 uA delivered at tt), the chain, step and power benches 10 uA with 1 Mohm to
       ground (9.2 uA), so gain, margins and noise were read 19 % hotter than SNDR and power.
     - serious
     - One bench source, benches/ibias.sp (10 uA with 100 Mohm and 1 pF, 9.993 uA delivered at
       tt), used by every deck, the loop and noise scripts and the block runs. Every bench prints
       ibias_ua, and the loop bench fails beyond 1 % of 10 uA.
     - ibias_ua in every bench; tests/test_bias_input.py finds any second definition.
   * - RV21
     - The settling row read the residue 3.5 clock periods after the supply ramp, inside
       start-up, against a slow-clock reference that had the same start-up.
     - moderate
     - mdac1_step reads samples 22 and 23 against the same samples with their amplification
       phase stretched by 200 ns, and prints startup_ns. From those figures the CMFB refresh
       capacitor went from twice to once the sense capacitor and the vcmi replica from 20 uA to
       10 uA (doc/notes/amp-step-steady-state.md).
     - residue_settling at every corner; startup_ns; tests/test_step_bench.py.
   * - RV22
     - The scaling floor was derived from 12 fF per comparator input, an estimate, while the
       comparator load bench measures at most 4.934 fF over the corners in the amplification phase.
     - moderate
     - The sizing script takes the bench's worst figure (4.94 fF, rounded up) and derives
       k_min = 0.299. Stages 3 to 6 moved to it with ko of 0.617, 0.534 and 0.299 for stages 2,
       3 to 5 and 6, and every MIM side stays at 2.16 um or more. Stage 6 keeps 71.1 deg at
       ff_hot and 79.5 deg at ss_cold with the nulling resistor unchanged (6/k + 4/ko).
     - ``make sizing``; stages_pm and stages_cmfb_pm at every corner; input_noise.
   * - RV23
     - The tail (18k / 2) mirrored the 4 / 1 bias unit at another length, and the sinks were ten
       units against 13 units of output current, so the output common mode sat about 10 mV above
       vcm and moved with both ratios.
     - minor
     - Tail and sinks at the unit's length and in fingers near its width (the kit bins by finger
       width), the sinks at twelve units, and every amplifier device at the finger count of stage
       1's layout. That left -10.7 mV at ss_hot and 15.4 mV at ff_cold, where the unmatched M6
       to M3 ratio moves, so the CMFB now refers the sinks to vbo, the gate level at which a copy
       of the output stage in the bias block carries M6's current (doc/notes/amp-tail-sinks.md).
       Every stage is within -2.5 to 4.2 mV of vcm at every corner, for 57 uW.
     - cm_error_mv of mdac1_loop and stage_loops at every corner.
   * - RV24
     - Mismatch sample 23 of the -0.25 V flash comparator read -54.6 mV at ss_cold, five sigma of
       the other 49.
     - minor
     - The offset is real (both ramp directions agree within 0.7 mV). Its input pair devices
       drew 3.4 sigma on the steepest path, and the latch NMOS at 1 / 0.15 added 20 mV sigma of
       their own. The latch NMOS are now 2 / 0.3 (doc/notes/cmp-offset-sample.md).
     - comparator_offset rows at ss_cold; subadc_timing at every corner.
   * - RV25
     - The sizing script's noise estimate was 40 % below the noise bench it stands for.
     - minor
     - The script takes the noise bench's own stage figures on the extracted stage 1 at ff,
       85 C, and derives alpha from them (doc/notes/sw-alpha.md). Its noise margin went from 4,
       which stood for the devices the old estimate left out, to 2, for the comparators and the
       stages at a k that the bench did not simulate.
     - ``make sizing`` beside the noise bench at ff_cold (within 0.3 %).
   * - RV26
     - sndr_ideal_db was taken at ph1e's falls while stage 1 holds the source a tracking delay
       earlier, so on 64 samples it read quantization luck.
     - moderate
     - The chain's post fits its codes with gain, offset and sampling delay, takes the ideal
       quantizer at the fitted instants and prints residual_lsb (0.289 LSB for an ideal
       quantizer). In CI on 973bf60 the residual is 0.284 to 0.302 LSB over the five corners,
       where ff_cold's 0.302 LSB is one code of the record's first sample.
     - chain at every corner; tests/test_chain.py.
   * - RV27
     - A power-down that takes every bias line to the rail that turns its devices off leaves vbpc
       at vdda. The load cascodes are then off, and each OTA's first-stage outputs x1, x2 sit on
       nothing but off devices at their operating level, about 1.1 V, so the output stages stay on
       while the CMFB node holds its charge, about 260 uA in stage 1 until leakage drains it.
     - serious
     - In power-down vbpc goes to vssa. The load cascodes conduct, the loads act as a diode through
       the common-mode resistors and pull x1 and x2 to vdda, and the output stages are off with no
       device of theirs switched. XMRB's gate is taken from vbpc through a pass gate so that no
       current flows from vdda (doc/notes/clk-power-down.md).
     - power_down at every corner: x1 and x2 at 1.795 V at the tt operating point in power-down,
       supply current 0.036 uA at tt and 4.67 uA at ff_hot.
   * - RV28
     - The output stages do not follow a scaled bias. At 2.5 uA M6 carries 14.4 times the load
       M3's current against 10.2 at 10 uA (stage 2, tt), so every stage draws about 34 % of its
       10 uA power, and the chain at 2.5 MS/s draws 0.762 mW at tt, 34.8 % of its 10 MS/s power
       against a third (doc/notes/amp-output-stage-rate.md).
     - minor
     - Not fixed. It is the ratio of RV19 seen over bias, and the matched output stage that RV19
       asks for fixes both. The figure stands on signoff/pending.
     - ``make rates`` (doc/rates.md); the _2m5 rows of the loop benches print each stage's power.
   * - RV29
     - Under a cut bias current the model's block runs took the stage-1 step response from 10 uA,
       because the step deck includes the bench bias with its default and the block runs set no
       current after it. t_amp, the slew rate and stage 1's offset would have read high while the
       loop figures came from the cut current.
     - moderate
     - The block runs set the run's ibias_ua after the step deck's include and hold the current
       that its pin received to the run's current within 1 %, as the loop decks do
       (doc/notes/model-step-bias.md).
     - model_mc prints step_ibias_ua with the loop and noise bench currents; ``make bias-margin``
       refuses a run whose pins received another current; tests/test_bias_margin.py.
   * - RV30
     - With pd on the clock generator's input gate (a nand with pdb), the gate switches below
       vdd/2, and at ff_cold ph1e falls 9 to 10 ps before clk crosses its midpoint. The chain's
       post looked for the sampling instant only after that midpoint, so it found no instant at
       the first sample and stopped (CI on 27543ec, chain at ff_cold).
     - minor
     - The post takes the ph1e fall from 1 ns ahead of clk's midpoint to 20 ns after it
       (doc/notes/clk-sample-instant-lead.md). The sampling instant is a fixed delay after the
       clock, so a few picoseconds either way move no code.
     - chain at every corner; tests/test_chain.py, falls 10 ps and 0.5 ns ahead of the midpoint
       taken, 2 ns ahead and 40 ns after refused.
