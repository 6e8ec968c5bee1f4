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
     - opamp_swing and opamp_dc_resistance at every corner; blocker_attenuation at ff_m40 (todo)
   * - 2
     - Two single-ended op-amps each form a common-mode inductor that rings with the coupling capacitors near 18 MHz, with 15° to 38° of margin.
     - critical
     - One fully differential op-amp. Its common-mode loop senses the baseband and is slower than the differential loop.
     - opamp_pm_cm with both clocks low; notch on and a grounded port common mode (todo)
   * - 3
     - The chopped offset of the baseband nodes reaches the port in phase with the blocker. Input devices of 20 µm² give σ(ΔVos) of 4 to 6 mV, and one part in two misses 12 dB.
     - critical
     - The input pair is sized from Avt/√(WL) for σ(ΔVos) ≤ 1.2 mV. No offset servo is used.
     - opamp_offset over mismatch samples; blocker_attenuation_mismatch (todo)
   * - 4
     - The depth budget left out the mixer in parallel and the op-amp's 1/(A1·gm2), so a 300 µm switch gives 11.7 dB at ss_125.
     - major
     - 2·Ron + 2/(A1·gm2) ≤ 0.082·Rth, with Rth = 225 Ω.
     - switch sizing and blocker_attenuation at ss_125 (todo)
   * - 5
     - L = RF·Cc/gm1 leaves out the output impedance and the resistor's temperature coefficient. The spread is 2.64:1 and the model misses ngspice by 21 %.
     - major
     - L = (RF + 1/gm2)·Cc/gm1, taps on R_k + 1/gm2, span over the whole spread.
     - inductance rows and the model agreement (todo)
   * - 6
     - With the RF the swing allows, fu is 23 to 31 MHz and the desired loss is 2.4 to 2.8 dB before extraction.
     - major
     - The lift current raises the largest RF and fu with it. The desired loss is budgeted with the real Zin at each corner.
     - opamp_fu at every corner; desired_loss (todo)
   * - 7
     - Near the depth ceiling a half-width switch still passes 12 dB, so the half_switch fault is not caught.
     - major
     - The narrowest switch with 0.5 dB of margin. The fault stays a listed miss if it still passes, and the switch is never narrowed to catch it.
     - half_switch fault (todo)
   * - 8
     - A constant-gm bias raises the current at hot low-R corners, to 3.3 to 4.2 mA at ff_125.
     - major
     - The current is held at the worst corner of the full set. ff_125 is a CI corner.
     - opamp_current at ff_125; quiescent_current with the bias (todo)
   * - 9
     - CI at 26 transients of 2 minutes overruns 60 minutes on 2 cores.
     - major
     - CI is budgeted on 2 cores, and one extracted transient is timed before the windows are set.
     - the time that every CI run prints
   * - 10
     - The coupling-capacitor rule gave 20 pF, which is 16.8 Ω at 474 MHz.
     - minor
     - The capacitors are sized from the desired loss and their bottom-plate capacitance.
     - coupling capacitor sizing (todo)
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
     - The common-mode feedback pairs compare each baseband node with VCM. The VCM side of each pair injects its current into a first-stage output, and the fixed part of the load is held below that current, so a latched op-amp is pulled out.
     - opamp_release (baseband and outputs start at VDDA) and opamp_start at every corner; start-up of the whole notch (todo)
   * - 2
     - An offset servo that senses the outputs takes the blocker's DC image for offset and opens the notch after the bench has ended.
     - major
     - No servo. The input pair is sized for the offset instead.
     - opamp_offset over mismatch samples
   * - 3
     - The offset limit assumed 14.2 dB of depth. At the 12.5 dB that the narrowest switch leaves, only 1.1 mV of adverse offset remains, and about one part in six misses 12 dB at ss_125.
     - major
     - The offset limit is to be derived from the margin left at ss_125, with attenuation mismatch samples at that corner.
     - a project row at ss_125 with mismatch (todo)
   * - 4
     - The desired-loss row compares notch on with clocks low, so the port capacitance of the notch cancels. With 1 pF the receiver loses about 3.2 dB while the row reads 1.8 dB.
     - major
     - A project row, also limited to 3 dB, against the same bench with the notch removed.
     - desired loss against no notch (todo)
   * - 5
     - The class-A second stage had 0.5 mA for the lift and the blocker image of 0.33 mA, and less at cold slow corners, so the output runs out of current.
     - major
     - Each second stage carries 1.6 times the lift plus (π/4)·Ib at −20 dBm, mirrored from the reference. The flatter reference for the second stages comes with the bias cell.
     - opamp_swing (the DC resistance with the image current at the edge of the swing, at every corner); the −15 dBm stretch level is listed as a miss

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
     - quiescent_current with the bias cell (todo)
   * - 4
     - The trim fixes fu at (RF + 1/gm2)/(2π·L), and the corner spread of gm1/Cc puts fu near 38 MHz at ss_125.
     - minor
     - Kept as a row, since the limit follows the desired tone. It stands open with its best figure.
     - opamp_fu (pending, 36.7 MHz after extraction)
   * - 5
     - The lead capacitor was sized on half the input capacitance. With the whole pair, the baseband is near 1.4 pF and Cf at 1.5 times it moved the lead zero to about 47 MHz, halving the inductive part at 40 MHz.
     - minor
     - The input capacitance counts both halves of the pair, and Cf equals the baseband capacitance. Its cost at 40 MHz is stated with the design.
     - opamp_pm_follower; desired_loss (todo)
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
