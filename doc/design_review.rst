Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan and the locked rows.
They worked by reading and hand calculation.
Each finding below is a failing case that they could show, with the fix taken into the plan and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - On a 2 mV/us ramp every stage sits clipped before the crossing and lags by its own output time constant, so a preamplifier with the gain of long matched devices (near 300) takes 400 to 650 ns at ss, -20 C, 1.62 V against 400 ns.
     - high
     - Budget the delay stage by stage and start the ramp at least 20 mV above each sample's own threshold. The clipped preamplifier output was the bottleneck in the first cut (546 ns). The tail was raised to 2 uA and the gain stage's gate shrunk, giving 277 ns for the worst of 30 samples on the schematic and 279.2 ns on the extracted comparator, each in its CI run.
     - response_time (ss_cold, 30 samples) on the extracted comparator; the stage-by-stage run and the three attempts in the design notes.
   * - A soft reset ends in weak inversion, so VD0 falls with the photocurrent (25 mV at mid-scale), remembers the previous frame (18 mV) and moves with gate feedthrough. A model with one VD0 misses the 2-code agreement at mid-scale.
     - high
     - The reset drain is its own line vrst, pulled low for a 2-cycle flush before a 6-cycle soft reset. The model carries the soft-reset law, the feedthrough, the comparator delay and the synchroniser latency from block runs at its own corner. At ss_cold VD0 falls 13.6 mV at mid-scale and the feedthrough is 4.5 mV.
     - The frames bench runs a bright frame right after the dark one. model_agreement (tt, 1 code) and the pytest case of the soft-reset law with a known answer.
   * - A reset switch drawn as nfet_01v8 still leaves VDR above 0.45 V at ss_cold, so that planted fault would not be caught.
     - high
     - The first circuit fault leaves the gain-stage load on in power-down. The second is the input pair at minimum area, caught by the model's FPN row.
     - The faults check of signoff run, where the power-down fault is caught by powerdown_current and the input pair at minimum size by fpn_comparator.
   * - A current sink on ibias cannot be left open in power-down. With an NMOS pass switch alone the pin falls to about -0.4 V and the sink's current is drawn from vdd through the vbp pull-up.
     - high
     - An NMOS parks ibias on vss in power-down, so the sink stops conducting and nothing is drawn from vdd. The bench's sink is a kit NMOS mirror kept connected.
     - powerdown_current (ff_hot), which prints v_ibias; the frames bench covers every hold phase.
   * - The dark conversion integrated for exactly 256 cycles against a limit of 256, so the row passed or failed on a buffer skew.
     - medium
     - The window closes on the edge that brings the count to 255 and done rises on that edge, so a dark frame takes 255 cycles. A crossing too late for the synchroniser reads 255.
     - conversion_cycles (every corner), and the logic bench's crossings at 251.5 to 254.5 cycles (codes 253, 254, 255 and 255).
   * - A bright node that runs below 0 V is clamped by the reset switch, and with the drain on vdd its photocurrent would enter the channel's vdd pin and the power figures.
     - medium
     - The reset drain is the separate line vrst. Power and power-down count only the channel's vdd pin.
     - analog_power (tt) and powerdown_current (ff_hot); the frames bench's brightest frame shows the clamp and the recovery.
   * - The plan's CI time was optimistic, since five fixed 264 us frames at three corners and the 60-sample model row add up to 30 to 45 CPU minutes.
     - medium
     - The frames bench issues the next start as soon as done rises.
     - The CI log, and the last CI time in the README.
   * - Matched halves written with m share one mismatch draw, so an ABBA pair written as two m=2 instances gives about 2.8 mV where four instances give 2.0 mV.
     - low
     - Matched devices are separate instances, never m.
     - offset_sigma (every corner, 30 samples) on the extracted comparator, whose pair is drawn as four separate units, each extracted as two fingers with draws of their own.
   * - The frames bench's full-scale charge was set from a frames run at tt, so code_mid_typical met its limit by construction and tested nothing on its own.
     - medium
     - The model predicts the full-scale charge and the mid-scale code from its block runs alone and never reads a frames result. It gives 268.4 fC at tt against the frames bench's 280 fC, 4.1 % apart, and the datasheet gives both.
     - model_agreement (tt): one frame of the whole channel on transistors at the model's own mid-scale photocurrent reads 129 against the model's 128.
   * - At ss, -20 C, 1.62 V the DC sweeps of the offset and response benches fall back to gmin stepping at up to about 120 of their 401 points, and a latch point found that way need not be the state that the sweep was following.
     - low
     - None needed. On five mismatch samples at ss_cold the DC threshold equals the threshold on a 0.01 mV/us transient ramp within 0.042 mV. No node lacks a DC path, and the stepping stops only when the latch keeper's long NMOS is removed, so it is ngspice's Newton iteration around that device.
     - The ramp run recorded in the design notes and in the crossings record.
   * - The slow-ramp response is steep in the preamplifier output node's capacitance (about 10 ns per fF at ss_cold), so drawn junctions and wiring could take the worst sample near 400 ns.
     - medium
     - The node is drawn short and narrow on the centre line, and each pair unit is two fingers around one drain, which halves its drain junction. The extracted wiring on the node is 6.3 fF.
     - response_time (ss_cold, 30 samples) on the extracted comparator, and the node's extracted capacitance in the design notes.
   * - At ss, 1.98 V, 85 C, MIM high, the 192 light needed 271 cycles and read 255 like dark.
     - high
     - A reset switch of W 0.42 um, L 9.5 um ends the soft reset 0.12 V lower there.
     - codes_monotonic at ss_hot_1v98; make crossings.

Auto-zero mode
--------------

The auto-zero mode was reviewed before any design work in the same way, by a reviewer who had only the specification, the plan and the figures of the specified channel as built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Between the sample and the step the pair is balanced, so a latch released with the reset gate fires on a falling vd or on the switches' charge, and nearly every channel reads code 2.
     - high
     - The latch is held clear while rst or ref is high, and its release is slowed to 80 to 180 ns after the step, because the output still sits at its auto-zeroed level while the step reaches it. The control ignores a synchronised crossing while its count is 2 or less in this mode, so the smallest code is 3.
     - latch_held_before_step (offset_az, tt, 30 samples, with vd falling 20 mV/us through the sample and the step) and latch_quiet_after_step (three corners, 30 samples). The logic bench's auto-zero cases, including a crossing pulse from E0 + 0.5 to E0 + 1.5 that must not end the frame. code_dark at every corner of frames_az. The planted fault of a latch cleared by rst alone.
   * - Gates tied to their own drains do not fit at ss, -20 C, 1.62 V (1.79 V of stack against 1.62 V), and the gates must stay above 0 V at the trip at ff, 85 C.
     - medium
     - A common gate level vaz from a replica of one pair unit under a poly resistor's drop, so the tail keeps 0.23 V while auto-zeroed at every corner. Low-VT diodes on the pair drains, and a grounded MIM on each gate for k near 0.63, so the gates fall about 0.38 V to the trip. The pair's and mirrors' offsets are stored as the output branch's current.
     - tail_headroom and pair_current_autozero (ss_cold, tt at 1.62 V), gate_level_at_trip and pair_vsd_at_trip (ff_hot and ff_hot_rc_high).
   * - A pixel above about 0.5 uA has fallen near 0 V before the sample, can never fall a further VDR, and reads 255 like dark.
     - medium
     - An anti-eclipse clamp (az_clamp) holds vd at no less than 0.62 to 0.71 V (at 6 uA, over the corners) from the reset gate's fall to the step, drawing from the reset drain line.
     - code_bright (frames_az, 20 and 100 times the code-4 current, every corner, 4 or less).
   * - The g1 switch holds g1 for up to 255 us, and an off switch leaks 2 to 5 pA at ff, 85 C, about 2 codes over a dark frame.
     - medium
     - Both gates are switched onto vaz by switches at L = 0.35 um whose gate sits below both sides once open, so their VGS is negative at ff_hot. The stored output gate has a T switch whose middle is pulled to vdd. The equivalent of the plan's T switch on g1 is therefore the switch's own bias, and the row shows it.
     - gate_drift (settle_az, ff_hot, 255 us with the preamplifier output clipped, gmin at 1e-15 S).
   * - A 16-channel array bench and a transient offset bench that ramps the whole swing at 2 mV/us do not fit in CI.
     - medium
     - CI holds a short array bench (three channels a mode at tt), with eight channels at every corner as the make target array8, recorded in the array record. The offset bench runs fast to 20 mV above the trip and then at 2 mV/us.
     - droop and array_ground_swing (array, tt, three channels a mode), the eight-channel runs in the column array record, and the CI time in the README.

Auto-zero mode as built
-----------------------

The mode as built on schematic transistors was read again as netlists and waveforms, with its whole CI run on a clean clone and single frames of the channel run with its own ground and supply held or stepped.
Each finding below has its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The mode's mismatch was measured only on the comparator, with inp driven from a 10 kOhm source. At the ref fall the tail follows g2 down and pulls g1 through the pair's gate capacitance, and C1 carries about 30 mV of that into the capacitive integration node, so the kick's spread and the ratios of C1, C2, the grounded MIMs and CD were in no mismatch run.
     - medium
     - A bench of one mid-scale frame of the whole channel (mismatch_az), whose figure is the crossing time from the reset gate's fall in clock periods, and which prints the move of vd at the ref fall.
     - fpn_channel (tomtick_az, ss_cold, 30 samples, on the extracted comparator, clamp, reset switch and integration capacitor), with its stretch row at 0.02 %. The kick at each corner, schematic against extracted, is recorded in the design notes. crossing_mid of the channel_az configuration runs the same bench on the whole channel extracted as one cell. fpn_model_agreement (fpn_agreement_az, ss_cold) compares the model's whole-pixel FPN, kick and capacitor ratios included, with the whole channel's over the same 16 mismatch samples.
   * - The full scale is the step less the channel's ground at the sample, so a ground held 30 mV high from before the sample moves the mid-scale crossing by about 5 %, where the specified mode moves by well under 1 LSB. The array bench cannot see it, since every channel is awake at the sample.
     - medium
     - Each mode's sensitivity to its ground is measured by block runs in two parts (held from before the sample, stepped during integration), and the full-array model renders both and gives the bus width that keeps each within its figure.
     - The terms bench of tomtick_az (model/ground.py) at every corner of the mode, for both modes, with the row ground_step (a 30 mV step during integration moves the auto-zero mid-scale code by at most 0.5 LSB) and the static and dynamic sensitivities printed. ``make arrays`` renders the flat field and the bright bar of the 22 x 22 matrix and of a row of 1024 channels in both modes from those terms, with the grid and bus widths; the figures are in the design notes.
   * - The mode samples the reset switch's kTC noise away and adds the kTC noise sampled on g1, g2 and the stored gate when az falls, and neither mode's temporal noise was stated.
     - low
     - A temporal-noise estimate at half scale for each mode, from its sampled kTC terms and the comparator's .noise, stated as an estimate.
     - The terms bench of tomtick_az (model/noise.py) at every corner of the mode, for both modes, as estimates printed in mV rms on vd and in LSB; the figures are in the design notes.
   * - With eight channels a mode the auto-zero droop was larger than with three for a smaller ground swing (0.25 against 0.14 LSB at tt, 0.40 LSB at ss_cold), by a path not traced.
     - medium
     - Rerun the eight-channel array at its four corners on the drawn channel, trace the path, and compare it with the full-array model.
     - The three-channel array bench in CI simulates the extracted blocks (droop, tt). ``make array8`` was rerun at its four corners on the drawn blocks and ends with the model's column beside it; the runs, the traced path (a static term from the bright neighbours' photocurrent at the sample and a dynamic term through vd's and the stored gate's wiring to nodes that stay with the bench) and the comparison are in the column array record.
