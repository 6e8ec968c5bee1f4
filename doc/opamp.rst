lusna_opamp
===========

``lusna_opamp`` is the fully differential op-amp of the synthesised inductor. Its inputs are the baseband nodes, and a feedback resistor RF runs from each output back to the input of the opposite sign, so that each baseband node looks into L ≈ (RF + Zout)/(2π·fu). The first stage is a folded cascode, the second a Miller stage on each side, the common mode is held by two loops, and a slow servo holds the offset of the baseband nodes. Every size is set by ``lusna size`` from the specification and the device tables, and the sizing record names the bound behind each one. The topology, schematic placement and floorplan are in ``lib/lusna/cells/lusna_opamp.cell``.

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
     - baseband nodes, held at VCM by the outer common-mode loop
   * - OUTP, OUTN
     - output
     - outputs, OUTN feeds INP through RF and OUTP feeds INN
   * - VCM
     - input
     - common-mode reference, 0.4 V, drives gates only
   * - ITAIL
     - inout
     - 20 µA drawn out by the constant-gm reference of the bias cell, for the input pair's tail only
   * - IBIAS
     - inout
     - 20 µA drawn out by the flat reference of the bias cell, for every other current
   * - SP, SN
     - input
     - the offset servo's sense inputs, each fed from its baseband node through a 50 kΩ res_high_po resistor in ``lusna_inductor``

Circuit
-------

The input pair (M1, M2) is pfet_01v8_lvt, drawn as a common-centroid quad with dummies (MD), on the tail MPT. Its gates are the baseband nodes, where every femtofarad loads the port at the sum of the clock and the desired tone (908 MHz), so the pair is the widest at l 0.35 whose gate capacitance stays inside 0.05 pF at typical (40 µm, 0.047 pF). A pair of that size has σ(ΔVt) of about 3.7 mV, and its offset is left to the servo below. It folds into the nodes F1 and F2. Each fold node has three nfet_01v8 sinks: a fixed one (M3F) on the flat reference, a copy of the tail's half (M3T) on ITAIL through MPTN and MNBT, and a small sink (M3) set by the inner common-mode loop. An nfet_01v8 cascode (M3C) leads to the first-stage output X1, and a pfet_01v8 top source (M11) with its cascode (M11C) feeds X1 from above. The cascode gates VBN and VBP come from diodes (MBN, MBP) that sit 0.3 V (n) and 0.4 V (p) beyond the cascodes' own gate voltage, so the top source keeps about 0.3 V after the cascode's body effect. Because the tail's copy takes the pair's half in the sinks, the inner loop only trims the difference between the top source and the fixed sink.

Each second stage is an nfet_01v8 common source (M5) with a pfet_01v8 current source (M7), compensated by a cap_mim_m3_1 array (CC1) in series with a res_high_po nulling resistor (RZ1). The regular-threshold driver keeps X1 near 0.7 V, which leaves the nfet cascode about 0.4 V.

A lift sink (M9, M10) draws a fixed current from each baseband node. It flows from the output through RF, so the output common mode sits at VCM + I_lift·RF while the baseband stays at VCM.

The catch devices MK1 and MK2 are small pfet_01v8_lvt devices on the tail with their gates at VCM. In normal operation they carry a few percent of the tail into both fold nodes alike. When the baseband rises far above VCM the pair is cut off, and the catch devices take the whole tail into the fold nodes, so the first stage does not lose the pair's current and a latched op-amp is released. ``opamp_release`` starts a testbench with the baseband and both outputs at VDDA.

Offset servo
------------

The differential offset at the baseband nodes is chopped by the switches into a square wave at the clock frequency, in phase with the blocker, so it is held by a servo that corrects inside the first stage. The sense resistors carry the baseband's dc level to the servo's pfet_01v8 pair (MV1, MV2), which is long (l 4) and large (322 µm² a side), because its own offset is what remains at the baseband. Its gate capacitance never reaches the baseband node, since each 50 kΩ resistor presents about 3.5 fF of admittance at 908 MHz. The pair runs on about 0.35 µA from the long tail source MVT (the tables predict 0.12 µA for its narrow device) and integrates its difference on CV (20 pF) through the mirror MVD and MVM. The correction pair MX1 and MX2 compares the integrator's node VC with the mirror's diode voltage VD and steers its 40 µA tail (MXT) between the fold nodes F1 and F2. More current into F1 raises INP, and VC rises with INP, which cuts MX1, so the loop is negative. The fixed sinks carry the correction's half, so the inner common-mode loop still trims 20 µA.

The servo loop is an integrator of gm_v·gm_c/(gm1·Cv). Its dc gain is about 24 dB, set by the output resistance at VC, and it crosses near 3 kHz on the schematic at typical, well below the 100 kHz at which the series loss is read. Above its crossover the servo leaves the inductor alone. Below it the inductor's dc resistance falls by the servo's loop gain, which only deepens the notch. The correction range of ±20 µA covers ±25 mV of input offset at gm1 of 0.8 mS, more than five times the σ of the small input pair.

The loop testbench breaks the servo at its sense resistors, with the differential loop closed, and reads its crossover and margin (``opamp_ugf_servo``, ``opamp_pm_servo``). The servo testbench starts the integrator at VSS and at VDDA and reads the baseband's difference 2 ms later (``opamp_servo_low``, ``opamp_servo_high``).

Common-mode feedback
--------------------

The common mode is held by two loops. The inner loop holds the output common mode. Two res_high_po sense resistors (RS1, RS2) with a MIM capacitor across each (CS1, CS2) average the outputs at OC, and the sink MQS shifts OC down to the voltage of the outer loop's mirror diode, so that both halves of that mirror sit at one drain voltage. The pfet_01v8_lvt pair MQ1 and MQ2 (gm/Id 14) compares OC with VR and sets the fold-node sinks M3 and M4 through the diode MQD. It crosses between 2 and 8 MHz with more than 80° of margin.

The outer loop senses the baseband common mode and holds it at VCM. Two long pfet_01v8_lvt pairs (MC1 to MC4) compare INP and INN with VCM on 2.5 µA tails, and their mirror (MOD, MOM, at gm/Id 20) integrates the difference on CO at VR, the inner loop's reference. This is the dominant pole the plan asks for. The loop crosses between 0.2 and 0.5 MHz, below half of 0.5/(2π·R_top·C_ac) = 1.40 MHz with the top code's resistance (2.5 kΩ) and the coupling capacitors at ss_125. Because the output common mode is held by the inner loop, a common-mode current at the baseband sees RF into a low impedance, which is resistive and does not ring with the coupling capacitors.

The folded cascode needs the inner loop for a reason of range. The tail follows the constant-gm reference and the sinks the flat one, so the fold nodes are out of balance by tens of µA from corner to corner. A single loop slow enough for the coupling capacitors would need a transconductance near 30 µS with that range.

References
----------

The tail is the only current on the constant-gm reference. Its law is kT/q over res_high_po, the constant-gm reference for a pair in weak inversion, so the pair's gm1 follows 1/R as the compensation needs. Every other current is on the flat reference, a voltage over res_high_po. Relative to typical, the flat reference runs from 0.83 (ss_125) to 1.19 (ff_m40) and the tail from 0.70 (ss_m40) to 1.45 (ff_125). The sizing record holds both factors per corner.

The op-amp's testbenches draw both reference currents with stand-ins that follow the kit's res_high_po sheet resistance and temperature by the same laws. They are behavioural sources in the testbenches only. The bias cell ``lusna_bias`` that draws them in the notch has a design note of its own, and its tail runs 4 to 6 % above the law at the cold corners.

Feedback network
----------------

With both clocks low the baseband nodes see only capacitance, and the loop through RF into that capacitance has a pole near fu. A lead branch across each RF places a zero under that pole. Its capacitor Cf is 1.45 times the baseband capacitance (the 0.6 pF of the specification plus the op-amp's own input of about 0.05 pF), about 1.05 pF, together with the nulling resistor at 3/gm2. A 1.5 kΩ res_high_po resistor in series with Cf keeps the low-impedance output off the baseband node at 908 MHz, where Cf alone would be 170 Ω. The branch is RF·(1 + s·Cf·Rs)/(1 + s·Cf·(RF + Rs)), so the feedback factor gains a second pole, and ``lusna size`` predicts the margin with both poles. The lead branch belongs to ``lusna_inductor``, and the op-amp testbenches include it as an ideal capacitor and resistor.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rule
     - Bound
   * - largest RF
     - (π/4)·Ib·RF stays inside 0.283 to 1.450 V, each output device's saturation voltage plus 0.1 V of headroom plus the 50 mV margin from each rail
     - swing
   * - lift current
     - the middle of the window that keeps the swing inside the range at every corner's predicted trimmed RF, with the lift on the flat reference; the window is empty by 18 µA with the final sizing, which ``lusna size`` reports
     - swing at the trimmed code
   * - input pair
     - the widest at l 0.35 whose gate capacitance at typical stays within 0.05 pF
     - desired loss at the sum frequency
   * - servo sense pair area
     - W·L = (Avt / (0.65·σ))² with Avt = 14 mV·µm and σ = 1.2 mV, at l 4
     - chopped offset
   * - servo correction tail
     - 40 µA on IBIAS, steered at gm/Id 5, with the fixed sinks raised by its half
     - offset range
   * - servo integrator
     - 20 pF on VC, the tail through a long source sized for 0.12 µA
     - servo crossover a decade below 100 kHz
   * - top source, fixed sink
     - 80 µA and 60 µA
     - release from a latched state
   * - fold-node sinks
     - the tail's copy takes the pair's half, the inner loop's sink the remaining 20 µA
     - inner loop range and speed
   * - second-stage current
     - the rest of the op-amp's 2.7 mA share at the corner with the highest flat reference, 1.33 times lift and image at the weakest corner
     - quiescent current
   * - Cc
     - the geometric mean of the bound from 4 µH at the largest RF at the fastest corner and the bound from fu of 1.15 × 40 MHz at the slowest; ``lusna size`` prints the spread S of gm1/Cc
     - inductance and fu
   * - CO
     - outer crossover at most a quarter of 1/(2π·R_top·C_ac) at the highest R and C
     - common-mode margin with the notch on
   * - sense resistors
     - shift the output common mode down to the outer mirror's diode voltage with 20 µA
     - equal drain voltages in the outer mirror

Limits
------

The op-amp's own rows in ``signoff/notch433.toml`` are judged on the extracted cell at every corner, and each limit comes from what the inductor needs. The testbenches drive RF at its largest trimmed value, where the swing and the follower margin are worst.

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
     - RF/A0 alone within 3.75 Ω at the largest RF
   * - opamp_fu
     - at least 40 MHz
     - the offset of the desired tone
   * - opamp_pm_follower, opamp_pm_cm
     - at least 60°
     - margins with both clocks low
   * - opamp_pm_cm_port, opamp_pm_cm_term
     - at least 60°
     - common-mode margin with the notch on, at the top code's res_high_po and the MIM coupling capacitors of the corner, with the port common mode grounded and at half the port's resistance
   * - opamp_current
     - at most 2.7 mA
     - the 3 mA row less 0.3 mA for the bias and VCM
   * - opamp_offset
     - σ at most 1.2 mV over 40 samples
     - chopped offset
   * - opamp_offset_each
     - every sample within ±4.4 mV
     - the offset at which the chopped offset costs the 12 dB row
   * - opamp_start, opamp_release
     - 0.35 to 0.5 V
     - baseband common mode inside the VCM range the switches allow
   * - opamp_pm_servo
     - at least 60°
     - margin of the servo loop
   * - opamp_ugf_servo
     - 0.2 to 10 kHz
     - the servo leaves the inductor alone at the 100 kHz of the loss row
   * - opamp_servo_low, opamp_servo_high
     - within ±0.5 mV
     - the servo leaves either rail and settles within 2 ms

Results
-------

The cell measures 232,200 µm², and extraction adds 9.4 pF of wiring capacitance over all its nets. The figures come from ``signoff run signoff/notch433.toml`` on the sources of commit 2df6de7, on the extracted cell, with wiring capacitance only (the netlist with wire resistance still takes too long to solve, see the pending list). The prediction of the sizing record stands beside each figure at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_125
     - ff_m40
     - ff_125
     - Predicted at tt
   * - opamp_dc_resistance (Ω)
     - 0.014
     - 0.030
     - 0.008
     - 0.047
     - 0.014
   * - opamp_swing (Ω)
     - 0.032
     - 0.156
     - 0.022
     - 0.218
     -
   * - opamp_gain (dB)
     - 116.1
     - 110.9
     - 119.7
     - 105.6
     - 91.5 without the servo
   * - opamp_fu (MHz)
     - 55.4
     - 43.8
     - 71.4
     - 61.8
     - 55.8
   * - opamp_pm_follower (°)
     - 71.8
     - 73.5
     - 68.6
     - 66.6
     - 78.8
   * - opamp_pm_cm (°)
     - 89.8
     - 89.1
     - 90.6
     - 99.2
     -
   * - opamp_pm_cm_port, opamp_pm_cm_term (°)
     - 85.3
     - 86.0
     - 85.3
     - 101.2
     -
   * - opamp_pm_servo (°)
     - 95.8
     - 96.7
     - 95.3
     - 96.9
     -
   * - opamp_ugf_servo (kHz)
     - 2.83
     - 1.36
     - 6.11
     - 2.23
     - 1.14
   * - opamp_current (mA)
     - 2.24
     - 1.92
     - 2.64
     - 2.56
     - 2.27
   * - opamp_start, opamp_release (V)
     - 0.399
     - 0.400
     - 0.397
     - 0.381
     -

Over 40 samples at tt the offset has a σ of 0.63 mV, every sample within ±1.7 mV. The same 40 samples on the schematic netlist read a σ of 0.73 mV. The servo leaves either rail and holds the baseband's difference within 5 nV of zero after 2 ms at every CI corner.

The fu of the extracted cell runs 8 to 16 % under gm1/(2π·Cc), so the sizing takes fu as 0.88 of it when it places Cc. Without that factor Cc came out at 2.26 pF, fu read 38.7 MHz at ss_125 and the lowest code read 4.41 µH there. The servo's crossover is predicted 2 to 3 times low because its 0.56 µm tail source carries 0.35 µA at tt where the 10 µm table fingers give 0.12 µA. The predicted dc resistance lies within 5 % at tt and 16 to 29 % off at the other CI corners, and these stand as ``model:`` rows in the pending list.

On the schematic netlist the follower keeps 68.7 to 78.2° over all eleven corners of the full set, worst at ff_125, and the servo 95.3 to 96.8°. These were run with the generated loop testbench and the kit's corner models through ``signoff sim`` with a scratch configuration that includes the full limits, since the full configuration does not exist yet.
