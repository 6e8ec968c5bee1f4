Design review
=============

The notch plan was reviewed before any design work by reviewers who saw only the requirements and the plan, and a second set of cases was found later by reading the plan and the specification. Each finding below is a case that was worked through and shown to fail. The fix is the one the design carries, and the last column names the specification row or run that covers it. Rows marked todo are open in ``signoff/pending`` until the part they need is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The swing was sized at ss_125, but the trimmed RF is largest at ff_m40, where the low output would need 0.38 to 0.46 V below a VCM of 0.4 V and clips.
     - critical
     - The largest RF is set from the swing of (π/4)·Ib with 50 mV of margin, and a lift current centres the outputs. ff_m40 and ff_125 are CI corners.
     - opamp_swing and opamp_dc_resistance at every corner; blocker_attenuation and the outputs' swing with the notch on at ff_m40 (the notch testbench, apart from CI)
   * - 2
     - Two single-ended op-amps each form a common-mode inductor that rings with the coupling capacitors near 18 MHz, with 15° to 38° of margin.
     - critical
     - One fully differential op-amp. Its common-mode loop senses the baseband and is slower than the differential loop.
     - opamp_pm_cm with both clocks low; opamp_pm_cm_port and opamp_pm_cm_term with the notch on, at every CI corner
   * - 3
     - The chopped offset of the baseband nodes reaches the port in phase with the blocker. Input devices of 20 µm² give σ(ΔVos) of 4 to 6 mV, and one part in two misses 12 dB.
     - critical
     - A slow offset servo senses the baseband through 50 kΩ res_high_po resistors and corrects inside the first stage (case 24).
     - opamp_offset over 40 mismatch samples (σ 0.59 mV after extraction); blocker_attenuation_mismatch with 4 samples (the notch testbench, apart from CI)
   * - 4
     - The depth budget left out the mixer in parallel and the op-amp's 1/(A1·gm2), so a 300 µm switch gives 11.7 dB at ss_125.
     - major
     - 2·Ron + 2/(A1·gm2) ≤ 0.082·Rth, with Rth = 225 Ω.
     - the switch search of ``lusna size``, which holds this budget's form with every harmonic and binds at ss_125; blocker_attenuation at ss_125 (the notch testbench, apart from CI)
   * - 5
     - L = RF·Cc/gm1 leaves out the output impedance and the resistor's temperature coefficient. The spread is 2.64:1 and the model misses ngspice by 21 %.
     - major
     - L = (RF + 1/gm2)·Cc/gm1, taps on R_k + 1/gm2, span over the whole spread.
     - inductance, inductance_mismatch and trim_span after extraction at every CI corner (3.75 to 3.98 µH, span 2.40 at tt, doc/inductor.rst); ``lusna compare`` (L predicted 7 to 12 % low) and ``lusna trim``
   * - 6
     - With the RF the swing allows, fu is 23 to 31 MHz and the desired loss is 2.4 to 2.8 dB before extraction.
     - major
     - The lift current raises the largest RF and fu with it. The desired loss is budgeted with the real Zin at each corner.
     - opamp_fu at every corner; desired_loss (the notch testbench, apart from CI; it misses, see case 22)
   * - 7
     - Near the depth ceiling a half-width switch still passes 12 dB, so the half_switch fault is not caught.
     - major
     - The narrowest switch with 0.5 dB of margin. The fault stays a listed miss if it still passes, and the switch is never narrowed to catch it.
     - the half_switch fault of the notch testbench's configuration, and the half-width depth in the sizing record
   * - 8
     - A constant-gm bias raises the current at hot low-R corners, to 3.3 to 4.2 mA at ff_125.
     - major
     - The current is held at the worst corner of the full set. ff_125 is a CI corner.
     - opamp_current at ff_125; quiescent_current of the inductor with lusna_bias at every CI corner (2.64 mA at ff_m40 after extraction), and the sizing's own check at the worst corner of the full set (2.69 mA predicted at ff_m40)
   * - 9
     - CI at 26 transients of 2 minutes overruns 60 minutes on 2 cores.
     - major
     - CI is budgeted on 2 cores, and one extracted transient is timed before the windows are set.
     - the time that every CI run prints; one extracted notch transient takes about 75 core-minutes, so the notch testbench runs apart from CI (the notch's design note)
   * - 10
     - The coupling-capacitor rule gave 20 pF, which is 16.8 Ω at 474 MHz.
     - minor
     - The capacitors keep the specification's 20 pF. The sizing record states their series reactance at the desired tone (36.7 Ω differential) and the 122 fF that each bottom plate puts on its port node, and the desired-tone model carries both.
     - the desired-tone model of ``lusna size``; desired_loss and desired_loss_no_notch (the notch testbench)
   * - 11
     - The plan's table left out the mismatch attenuation row and gave other sample counts than the lock.
     - minor
     - The rows and counts follow the locked limits.
     - signoff's lock check

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_m40 with a 1 µs ramp the baseband overshoots, the input pair cuts off, and with the common-mode feedback on the first-stage loads nothing pulls the second-stage gates up. Both outputs stay at VDDA.
     - critical
     - With the folded cascode, catch devices on the tail with their gates at VCM take the tail into the fold nodes when the pair is cut off, and the fixed sink stays below the top source, so a latched op-amp is pulled out.
     - opamp_release (baseband and outputs start at VDDA) and opamp_start at every CI corner after extraction, and at all eleven corners on the schematic; start-up of the whole notch (todo)
   * - 2
     - An offset servo that senses the outputs takes the blocker's DC image for offset and opens the notch after the bench has ended.
     - major
     - The servo senses the baseband nodes through their own resistors, not the outputs, so the blocker's image on the outputs never reaches it (case 24). The blocker's dc image on the baseband is only the inductor's loss times its current, which the servo may null.
     - opamp_offset over 40 mismatch samples; opamp_servo_low and opamp_servo_high
   * - 3
     - The offset limit assumed 14.2 dB of depth. At the 12.5 dB that the narrowest switch leaves, only 1.1 mV of adverse offset remains, and about one part in six misses 12 dB at ss_125.
     - major
     - The offset limit is to be derived from the margin left at ss_125, with attenuation mismatch samples at that corner.
     - a project row at ss_125 with mismatch (todo)
   * - 4
     - The desired-loss row compares notch on with clocks low, so the port capacitance of the notch cancels. With 1 pF the receiver loses about 3.2 dB while the row reads 1.8 dB.
     - major
     - A project row, also limited to 3 dB, against the same bench with the notch removed.
     - desired_loss_no_notch in the notch testbench's configuration
   * - 5
     - The class-A second stage had 0.5 mA for the lift and the blocker image of 0.33 mA, and less at cold slow corners, so the output runs out of current.
     - major
     - The second stages are on the flat reference and take the rest of the op-amp's 2.7 mA share at its highest corner, which leaves 1.33 times lift and image at the weakest corner (ss_125). The folded cascode's gain keeps the swing resistance low with less second-stage current.
     - opamp_swing (the DC resistance with the image current at the edge of the swing) at every corner, at most 0.88 Ω after extraction; the −15 dBm stretch level is listed as a miss

Review of the op-amp change
---------------------------

The op-amp's circuit, its common-mode feedback, the lead capacitor across RF, the sizing rules and the op-amp's own limits were reviewed against the requirements and the plan by a reviewer who had no part in them. Cases were worked by hand, with the gate capacitance and a few gm/Id points simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the notch on and the port common mode grounded, each baseband node sees the 20 pF coupling capacitors, and RF with them puts a pole near 4.5 MHz. The common-mode loop crosses near 10 MHz, so its margin is 34° to 40° at ff_m40. The loop forms a common-mode inductor of several times 4 µH, which is what the plan avoids.
     - critical
     - Open. The common-mode feedback needs a slow path of its own, with the injection pairs kept as the release from a latched state.
     - opamp_pm_cm_port (pending, 29.3° after extraction)
   * - 2
     - The gain limit came from the 30 Ω loss row, which is looser than the in-phase loop budget. RF/A0 adds to the loop resistance, so at the old limit of 44.1 dB each side already had 10 Ω.
     - major
     - The limits come from 2·Ron + 2·(RF/A0 + 1/(A1·gm2)) ≤ 18.5 Ω with 2·Ron of 11 Ω, which leaves 3.75 Ω a side. The second stages moved to nfet_01v8_lvt and 1.6 times the lift and image current.
     - opamp_dc_resistance, opamp_swing (pending at ss_125 and ff_125), opamp_gain
   * - 3
     - One IREF feeds every op-amp current, and a constant-gm reference raises it 1.87 times at ff_125 with low R and lowers it to 0.57 times at ss_m40 with high R. The current row then fails hot and the second stage runs out of current cold.
     - major
     - The second stages and the lift are to take a flatter reference from the bias cell.
     - quiescent_current with lusna_bias at every CI corner (2.64 mA at worst); lusna_bias follows the laws within 6 % on the schematic at all eleven corners (doc/bias.rst)
   * - 4
     - The trim fixes fu at (RF + 1/gm2)/(2π·L), and the corner spread of gm1/Cc puts fu near 38 MHz at ss_125.
     - minor
     - Kept as a row, since the limit follows the desired tone. It stands open with its best figure.
     - opamp_fu (pending, 36.7 MHz after extraction)
   * - 5
     - The lead capacitor was sized on half the input capacitance. With the whole pair, the baseband is near 1.4 pF and Cf at 1.5 times it moved the lead zero to about 47 MHz, halving the inductive part at 40 MHz.
     - minor
     - The input capacitance counts both halves of the pair, and Cf equals the baseband capacitance. Its cost at 40 MHz is stated with the design.
     - opamp_pm_follower; desired_loss (the notch testbench, apart from CI)
   * - 6
     - The plan asks for the swing at the highest blocker level, which is the −15 dBm stretch level, where RF·(π/4)·Ib is 0.95 V against a half range of 0.53 V.
     - minor
     - The swing and second-stage rules name −20 dBm. The stretch row is listed as an expected miss.
     - miss:blocker_m15dbm_swing
   * - 7
     - σ over 10 samples passes a true σ of 1.5 mV with a probability of about 0.24.
     - minor
     - Every sample is also held within ±4.4 mV, and the 40-sample full run judges σ.
     - opamp_offset_each; miss:opamp_offset_samples

Review of the op-amp repair
---------------------------

After the first op-amp cell was drawn and extracted, the amended op-amp section of the plan and the repair it asks for were reviewed from the requirements, the plan and the cell's sizing record. The folded cascode, the common-mode loops and the two references answer these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Cascoded loads leave the pair's drain at the second-stage Vgs, so the pair keeps 0.25 to 0.29 V and the dc resistance stays above 3.75 Ω at fs_125.
     - serious
     - A folded cascode. The pair keeps about 0.9 V at tt, and the dc resistance reads 0.07 to 0.22 Ω at every corner of the full set on the schematic.
     - opamp_dc_resistance and opamp_swing at every CI corner after extraction; the full set on the schematic (doc/opamp.rst)
   * - 13
     - With gm1 on a constant-gm reference, fu spreads 1.8:1, and 4 µH at ff_m40 needs more RF than the swing allows.
     - critical
     - The tail's reference is kT/q over res_high_po, so gm1 of the weak-inversion pair follows 1/R. The output range is widened to 0.283 to 1.450 V (largest RF 1762 Ω), and Cc sits between the two bounds of the joint inequality, whose spread S the sizing prints (1.44 predicted, 1.56 from fu after extraction).
     - opamp_fu at every CI corner (42.6 MHz at ss_125 after extraction); the lift window in the sizing record; inductance at ff_m40 after extraction (3.75 µH at code 6, with code 7 at 4.30 µH)
   * - 14
     - The common-mode loop crossed near 10 MHz, above the pole of the top code's RF and the coupling capacitors.
     - serious
     - The baseband loop integrates on CO and crosses at 0.2 to 0.5 MHz. An inner loop holds the output common mode, so the baseband sees RF into a low impedance in common mode.
     - opamp_pm_cm_port and opamp_pm_cm_term at every CI corner, with the top code's res_high_po and MIM coupling capacitors (81.7° at worst)
   * - 15
     - With every current on a constant-gm reference the op-amp drew 2.91 mA at fs_125 against 2.7 mA.
     - serious
     - Only the tail follows the constant-gm reference. The second stages take what the 2.7 mA share leaves at the corner with the highest flat reference.
     - opamp_current at every CI corner (2.64 mA at ff_m40 after extraction); quiescent_current with lusna_bias (2.64 mA at ff_m40 after extraction)

Review of the folded-cascode departure
--------------------------------------

The op-amp departs from the plan's op-amp section in its two references, its two common-mode loops, the nulling resistor, the regular-threshold second stage and the second-stage current rule. These were reviewed against the requirements and the plan by a reviewer who had no part in them. The reviewer ran the sized schematic with the kit's models at the corners, with 40 mismatch samples, and with the inner loop broken at the gate of MQ1. The first fixes below changed the design further, and the cases were rerun on the final cell.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Over 40 samples at tt the chopped offset had a σ of 3.5 mV, and 9 of 40 samples lay beyond 4.4 mV. The controlled fold-node sinks (2.4 mV referred to the input), the top sources (1.3 mV), the fixed sinks (0.7 mV) and the pair (1.4 mV) all count.
     - critical
     - Partly fixed. A copy of the tail's half now takes the pair's current in the sinks, so the inner loop's sink carries 20 µA, and the top sources run at gm/Id 8 on 2 µm. The pair is 322 µm² a side. The σ is 1.21 mV over 40 samples after extraction, and the row now runs 40 samples. Larger sinks at gm/Id 5 on 4 µm starved the fold node, and a pair large enough for 1.2 mV would add about 2 pF to each baseband node. An offset servo sensing the baseband is next.
     - opamp_offset and opamp_offset_each (pending with the attempts)
   * - 17
     - The inner common-mode loop had 48.7° to 58.8° of margin at the largest RF, and no testbench measured it. The pole at OC, where the sense resistors drive MQ1's gate, is the cause.
     - serious
     - A 0.5 pF MIM across each sense resistor, and the inner loop's sink now small, so its mirror pole is far above the crossover. A second simulation on the schematic, broken at the gate of MQ1 with VR held, gives 85° at 4 to 8 MHz.
     - todo:inner_loop_margin, since the loop can only be broken inside the cell
   * - 18
     - The outer loop held the baseband 10 to 69 mV above VCM, because the mirror's output device sat at VR while its diode sat near 0.85 V.
     - major
     - The sense shift puts OC, and with it VR, at the mirror diode's voltage. The baseband now sits within 4 mV of VCM at every CI corner after extraction.
     - bb_cm_v, printed by the loop testbench, and opamp_start and opamp_release
   * - 19
     - The lift on the flat reference put the upper swing 20 mV above the range at ff_m40's trimmed code, and the window for a fixed lift was under 1 % wide.
     - major
     - The lift is set from the window that the predicted trimmed RF of every corner leaves. With the final sizing that window is empty by 18 µA (the low edge at ss_125 needs 268 µA, the high edge at ff_m40 allows 250 µA), and ``lusna size`` says so; the lift sits in the middle at 260 µA. A lift that follows the trim code stays open for the trim bank.
     - the lift window in the sizing record; notch_swing_low and notch_swing_high of the notch testbench, which held at every CI corner after extraction

Second review of the final op-amp
---------------------------------

The op-amp as it stood after the fixes above, with the tail copy, the catch devices and the top sources on their own diode, was reviewed once more by a second reviewer who had no part in it, from the requirements, the plan and a description of the design. The reviewer ran the schematic at all eleven corners with VCM at 0.35, 0.4 and 0.5 V, with both VDDA ramps and with the outputs latched high and low.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - At the top code the output common mode is about VCM + 0.53 V, and the inner pair's tail ran into triode at sf_m40 once VCM passed 0.40 V. At 0.5 V the inner loop had no range left and the baseband sat 53 mV low.
     - serious
     - The outer mirror runs at gm/Id 20, so its diode and with it OC sit lower, and the inner pair runs at gm/Id 14, which lowers its gate-source voltage.
     - the schematic at all eleven corners with VCM 0.35, 0.4 and 0.5 V (doc/opamp.rst); miss:loop_bench_ss_m40_vcm_0p5
   * - 21
     - The outer loop's tail sources left saturation at cold corners (29 mV into triode at sf_m40 with VCM 0.4 V), which added up to 28 mV of common-mode error.
     - minor
     - The outer pairs run at gm/Id 8 on 2.5 µA tails, which lowers their gate-source voltage at the same transconductance.
     - bb_cm_v within 6 mV of VCM on the schematic at every corner and VCM


Runs of the notch
-----------------

The plan's findings on the notch itself are covered by the notch testbench, which runs on the extracted notch apart from CI (the notch's design note gives its timing).

* Phase sensitivity (the plan's clocking section): the testbench puts the middle of CLKP's high phase the specification's 20° lead before the blocker's peak at the port, read by an AC run at the clock frequency with the clocks low, the LO static and the port's source alone, and the alignment rows hold it there within 1°. After extraction the 12 dB row holds from 20° early to 15° late of that rule at every CI corner, and misses at ss_125 with the clock on the port's peak (the notch's design note, Clocking).
* Clock alignment (fixed at d4f9b2e): the AC run that placed the clock still carried the code search's test current, which after extraction moved the port's phase by about 21°. The earlier extracted attenuation figures are withdrawn.
* Swing at the trimmed code (case 19 of the op-amp repair): the testbench reads the lowest and highest op-amp output over the notch-on windows at each corner's own code, held by the rows notch_swing_low and notch_swing_high.
* Desired loss (case 6 of the first review, case 4 of the second): desired_loss and desired_loss_no_notch at every CI corner after extraction, at a5e2df3. They read 7.15 to 7.65 dB and 8.25 to 8.72 dB against 3 dB, for the reason of case 22.
* Attenuation at the binding corners (cases 1, 3 and 4 of the first review): at the rule, blocker_attenuation reads 16.35, 15.59, 16.80 and 15.32 dB at tt, ss_125, ff_m40 and ff_125 after extraction (full form at tt and ss_125, short form at the others, sources of 96c5855), and the op-amp's highest output reaches 1.426 V at ff_m40, past the swing row's 1.40 V. The half_switch fault (case 7) passes the row (miss:half_switch).
* Swing at the trimmed code: the op-amp's outputs stayed between 0.39 and 1.21 V with the notch on and the blocker at −20 dBm, inside 0.333 to 1.40 V at every CI corner.
* After the servo (cases 22 to 27), on the sources of 64d8cf7: the extracted notch read 5.40 and 5.27 dB of desired loss against clocks low at tt and ss_125, and the schematic notch with the 0.09 pF wiring share read 13.68 and 13.40 dB and 3.24 and 3.40 dB. The outputs stayed between 0.39 and 1.09 V.
* After the compact rows, on the layout of c90e8e5 (capacitance only, blocker at −20 dBm): 4.20 and 4.17 dB of desired loss against clocks low and 5.81 and 5.85 dB against no notch at tt and ss_125, with 0.415 pF of wiring on each baseband node. The outputs stayed between 0.37 and 1.11 V.
* With the bank's tap switches at their 0.08 pF share, on the layout of 9d94869 (capacitance only, blocker at −20 dBm): 3.73 and 3.61 dB of desired loss against clocks low and 5.33 and 5.28 dB against no notch at tt and ss_125, with 0.371 pF of wiring on each baseband node. The schematic notch with the 0.09 pF wiring share read 13.28 and 12.90 dB, 3.00 and 3.12 dB, and 3.47 and 3.56 dB. The outputs stayed between 0.36 and 1.14 V.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The desired-loss budget counts the inductor's impedance at the 40 MHz offset only. The clock also converts the desired tone to the sum frequency near twice the clock (908 MHz), where each baseband node is a capacitance: the input pair, the lead capacitor to the low-impedance output, the switches and the wiring. The schematic inductor reads about 60 Ω a side there in an AC run, before the notch adds 1.5 pF of baseband wiring. That path loads the port. A behavioural run with ideal switches and an ideal inductor read 0.85 dB of desired loss with 0.2 pF on each baseband node and 6.8 dB with 3 pF, and the schematic notch read 4.7 to 6.3 dB over switch widths of 70 to 300 µm at tt.
     - critical
     - The baseband node is held to a budget at the sum frequency (cases 23 to 27). The input pair shrinks to 0.05 pF, the servo takes over the offset, the lead branch sits behind 6 kΩ, and the lift sinks are short. The schematic notch with the wiring share reads the figures in the notch's design note, and the sizing still predicts the node over its budget.
     - desired_loss and desired_loss_no_notch (pending, with their figures); miss:baseband_budget; baseband_admittance (pending)

Review of the desired-loss change
---------------------------------

The plan's amendment after case 22 (desired loss and the sum frequency, the op-amp's input side, a compact notch, a short notch testbench in CI) was reviewed by one fresh reviewer against the budgets, from the requirements and the plan. The cases and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A budget on the imaginary part of the node's admittance misses a lead capacitor behind a resistor, which reads 0.15 pF that way but conducts 3.7 mS at 908 MHz. Removing the lead outright leaves the follower 54 to 59° at ff_m40.
     - critical
     - C_bb is the admittance magnitude as a capacitance, and the sizing's switched model carries every part by its whole admittance. The lead branch sits behind 6 kΩ of res_high_po (0.02 pF at 908 MHz, taken across RF). The follower keeps 68.7 to 78.2° over the full set on the schematic with the lead at 6 kΩ, and 64.6° at ff_125 with no lead at all.
     - opamp_pm_follower at every CI corner; the full set on the schematic (doc/opamp.rst); baseband_admittance of the extracted inductor (pending with its figures)
   * - 24
     - A 35 µm² input device gives σ(ΔVos) of 1.7 to 2.4 mV from the pair alone, and larger loads cannot help.
     - critical
     - The offset servo: a 322 µm² sense pair behind 50 kΩ resistors integrates on 20 pF and steers a 40 µA correction tail between the fold nodes. It crosses at 1.4 to 6.1 kHz with 95 to 97° after extraction, and leaves either rail within 2 ms.
     - opamp_offset and opamp_offset_each on 40 samples; opamp_pm_servo, opamp_ugf_servo, opamp_servo_low and opamp_servo_high at every CI corner
   * - 25
     - Two 220 µm switches already fill the switch share, the table left out the bank's tap switches, the lift sink and the common-mode sense, and a switch sized to the loop-resistance row grows to 276 to 337 µm.
     - major
     - The sizing lists every part on the node, found from the cells, and sizes the switch from the harmonic model with 1 Ω of wire a side as its own share (270 µm). The tap switches are sized to their 0.08 pF share (8.47 µm, commit 9d94869). The parts still come to 0.66 pF against a largest C_bb of 0.45 pF at fs_125, led by the quad's switches (0.38 pF).
     - the sizing record's baseband budget; miss:baseband_budget; blocker_attenuation at ss_125, and half_switch, which the short form measured at 13.99 dB at ss_125 and so does not catch (miss:half_switch)
   * - 26
     - The CI list of notch runs needs about 160 core-minutes against 60 at 37 core-minutes a simulated µs.
     - major
     - Partly fixed. The short form ``notch_short`` puts the tones on a 40 MHz grid and runs 497 ns, and after extraction with capacitance only it agrees with the full form within 0.05 dB in attenuation and 0.04 dB in the losses at tt and ss_125 (commit 96c5855's sources), at 11.7 core-minutes a simulated µs (ee007a8's). CI extracts the notch with wire resistance, where the transient runs about 53 s a simulated ns, so the notch's rows are still judged apart from CI.
     - the ``notch-short`` tests of tests/benches.test; the short form against the full form in the notch's design note; the notch's rows in signoff/pending
   * - 27
     - Against clocks low the port's own capacitance cancels, yet the clocks-low state cost 1.07 to 1.10 dB against no notch.
     - major
     - The locked row desired_loss_no_notch holds the loss against no notch, and the 3 dB is split between the port, the baseband with the real Zin, and overlap with model error.
     - desired_loss_no_notch (pending with its figures); the schematic runs in the notch's design note
