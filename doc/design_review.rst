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
