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
     - opamp_swing at every corner; blocker_attenuation at ff_m40 (todo)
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
     - Each second stage carries 1.2 times the lift plus (π/4)·Ib at −20 dBm, mirrored from the reference.
     - opamp_swing (gain with the image current at the edge of the swing); the −15 dBm stretch level is not covered
