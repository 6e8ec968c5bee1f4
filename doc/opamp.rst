lusna_opamp
===========

``lusna_opamp`` is the fully differential two-stage Miller op-amp of the synthesised inductor. Its inputs are the baseband nodes, and a feedback resistor RF runs from each output back to the input of the opposite sign, so that each baseband node looks into L ≈ (RF + 1/gm2)·Cc/gm1. Every size is set by ``lusna size`` from the specification and the device tables, and the sizing record names the bound behind each one.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA
     - supply
     - 1.8 V analog supply
   * - VSS
     - ground
     - substrate and analog ground
   * - INP, INN
     - input
     - baseband nodes, held at VCM by the common-mode feedback
   * - OUTP, OUTN
     - output
     - outputs, OUTN feeds INP through RF and OUTP feeds INN
   * - VCM
     - input
     - common-mode reference, 0.4 V, drives gates only
   * - IREF
     - inout
     - reference current of 20 µA drawn out of the op-amp by the bias cell

Circuit
-------

The first stage is a pfet_01v8_lvt pair (M1, M2) on a pfet_01v8 tail (MPT), drawn as a common-centroid quad with a dummy at each end. Each second stage is an nfet_01v8_lvt common source (M5, M6) with a pfet_01v8 current source (M7, M8), compensated by a cap_mim_m3_1 array (CC1, CC2) from its gate to its drain. Every current is mirrored from the reference diode MPB, and the nfet bias NBIAS comes from MPN into the diode MNB.

A lift sink (M9, M10) draws a fixed current from each baseband node. That current flows from the output through RF, so the output common mode sits at VCM + I_lift·RF, near the middle of the output range, while the baseband stays at VCM.

The common-mode feedback uses two pfet_01v8_lvt pairs. Each compares one baseband node with VCM (MC1 against MC2, MC3 against MC4). The baseband sides feed the diode MND, which sets the controlled part of the first-stage loads (M3, M4). The VCM sides inject their current straight into the first-stage outputs X1 and X2. Both paths push the same way, since a high baseband common mode lowers the controlled load and raises the injected current, and both raise X1 and X2, which pulls the outputs down.

The injection is what lets the op-amp leave a latched state. With the baseband and both outputs at VDDA the input pair is cut off, and the controlled loads are off as well. The VCM side of each pair then carries its whole tail current into X1 and X2, against only the fixed loads M3F and M4F, whose current is held below two thirds of that tail. The second stages turn on and pull the outputs down. The ``opamp_release`` row starts a testbench in that state at every corner.

The differential offset at the baseband nodes is set by the size of the input pair rather than by an offset servo. A servo that senses the outputs would take the DC image of the blocker for offset and cancel it.

The second-stage drivers are low-threshold devices so that X1 and X2 sit lower. That leaves the input pair more drain-source voltage and raises the first-stage gain, which sets the DC resistance of the synthesised inductor.

No nulling resistor is used. The right half-plane zero gm2/(2π·Cc) lies above 8·fu at every corner, and the follower margin is set by the feedback path instead.

Feedback network
----------------

With both clocks low the baseband nodes see only capacitance, and the loop through RF into that capacitance has a pole at 1/(2π·RF·Cbb) close to fu. A lead capacitor Cf across each RF, equal to the baseband capacitance (the 0.6 pF of the specification plus the op-amp's own input of about 0.8 pF), places a zero under that pole. It belongs to the feedback network of ``lusna_inductor``, and the op-amp testbenches include it as an ideal capacitor. Cf also turns RF into RF/(1 + jω·RF·Cf) above about 70 MHz at the largest RF, so the inductor reads about 13 % lower at the 40 MHz offset of the desired tone. A larger Cf buys follower margin at the cost of that impedance, and 1.5 times the baseband capacitance would cost 24 %.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rule
     - Bound
   * - largest RF
     - (π/4)·Ib·RF stays inside the output range, which is the saturation voltage of each output device plus 0.15 V of headroom plus the 50 mV swing margin from each rail
     - swing, at the corner that needs the largest RF
   * - lift current
     - centres the output common mode at the largest RF
     - swing
   * - second-stage current
     - 1.6 × (lift + (π/4)·Ib) at −20 dBm, with gm/Id of 15 in M5 and M6
     - DC resistance with the blocker image at the binding level
   * - input pair area
     - W·L = (Avt / (0.8·σ))² with Avt = 14 mV·µm and σ = 1.2 mV
     - chopped offset
   * - Cc
     - L = (RF + 1/gm2)·Cc/gm1 reaches 4 µH at the largest RF, at the corner with the largest gm1/Cc
     - inductance and swing
   * - common-mode feedback
     - tails of 40 µA, gm/Id of 4 at L = 2 µm, fixed load of 20 µA a side
     - common-mode margin and release from a latched state
   * - tail
     - 200 µA
     - current budget of the first stage and the common-mode feedback

Limits
------

The op-amp's own rows in ``signoff/notch433.toml`` are judged on the extracted cell at every corner, and each limit comes from what the inductor needs. The testbenches drive RF at its largest value, where the swing and the follower margin are worst.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Derivation
   * - opamp_dc_resistance
     - at most 3.75 Ω
     - the in-phase loop budget 2·Ron + 2·(RF/A0 + 1/(A1·gm2)) ≤ 18.5 Ω, with 2·Ron of 11 Ω at ss_125
   * - opamp_swing
     - at most 3.75 Ω
     - the same resistance with the blocker image (π/4)·Ib and 50 mV of margin driven through RF
   * - opamp_gain
     - at least 52.7 dB
     - RF/A0 alone stays within 3.75 Ω at RF = 1611 Ω
   * - opamp_fu
     - at least 40 MHz
     - the offset of the desired tone, above which the inductor reads resistive
   * - opamp_pm_follower, opamp_pm_cm
     - at least 60°
     - margin with both clocks low
   * - opamp_pm_cm_port
     - at least 60°
     - common-mode margin with the notch on and the port common mode grounded, with 20 pF of coupling capacitance on each baseband node
   * - opamp_current
     - at most 2.7 mA
     - the 3 mA row less 0.3 mA for the bias and VCM
   * - opamp_offset
     - σ at most 1.2 mV over 10 samples
     - chopped offset
   * - opamp_offset_each
     - every sample within ±4.4 mV
     - the offset at which the chopped offset costs the 12 dB row
   * - opamp_start, opamp_release
     - 0.35 to 0.5 V
     - baseband common mode inside the VCM range the switches allow

Results
-------

The cell measures 35,420 µm², and extraction adds 3.75 pF of wiring capacitance over all its nets. The figures below come from ``signoff run signoff/notch433.toml`` on commit 56396b0, on the extracted cell, with the prediction of the sizing record beside each simulated value at tt. Rows that miss stand in ``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_125
     - ff_m40
     - ff_125
     - Predicted at tt
   * - opamp_dc_resistance (Ω)
     - 2.86
     - 3.79
     - 2.38
     - 5.03
     - 4.46
   * - opamp_swing (Ω)
     - 4.17
     - 5.99
     - 3.37
     - 8.07
     -
   * - opamp_gain (dB)
     - 68.9
     - 67.3
     - 69.5
     - 64.6
     - 65.0
   * - opamp_fu (MHz)
     - 48.1
     - 36.7
     - 63.8
     - 44.8
     - 49.1
   * - opamp_pm_follower (°)
     - 61.2
     - 62.0
     - 60.8
     - 60.6
     - 62.4
   * - opamp_pm_cm (°)
     - 69.7
     - 72.3
     - 66.7
     - 69.6
     - 73.0
   * - opamp_pm_cm_port (°)
     - 32.9
     - 37.3
     - 29.3
     - 33.6
     -
   * - opamp_current (mA)
     - 2.30
     - 2.31
     - 2.30
     - 2.31
     - 2.32
   * - opamp_start, opamp_release (V)
     - 0.387
     - 0.382
     - 0.390
     - 0.379
     -

Over 10 mismatch samples at tt the offset has a σ of 0.67 mV, and the largest sample is 1.24 mV.
