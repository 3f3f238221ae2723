Design review
=============

The design review of the plan worked concrete cases through it at the worst
corner and kept only the faults it could show. A second reading of the plan and
the specification added case 6. A review of the built chain, which read every
cell and bench, ran the chain at six crossings of the specification's ranges and
looked at its wake and burst waveforms, added cases 7 to 13. A fresh reviewer,
given only the specification and the changed plan, read the repairs of cases 7,
8 and 12 and added cases 14 to 16. Case 17 came from the burst bench run with
the source's DC. The planted faults that CI runs are listed
after the table. Each fault below was
fixed in the plan or the circuit, or is listed as open in the pending list, and
no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single-stage servo OTA drives Rinj into a virtual ground, so its DC
       gain is Gm Rinj and the servo loop's DC gain is only Gm Rf. At 1.2 uA
       per servo (Gm 9 to 18 uS) that is 1.8 to 9, and +10 mV at the source
       leaves 22 to 180 mV at the output.
     - high
     - Current-mirror OTA whose output branches are scaled until Gm Rf is at
       least 20 at every corner (Gm of 100 uS in servo 1, 20 uS in servos 2
       and 3).
     - offset rows at every corner and over 30 mismatch samples; the loops
       bench prints each servo's DC loop gain (``servoN_dc_gain``)
   * - 2
     - Each op-amp's second stage drives Rf in parallel with the next
       stage's Rin (40 kOhm a side in stage 1), so the open-loop gain falls to
       about 190 in stage 1 and 110 in stage 2, and the chain lands at
       58.5 dB at tt.
     - high
     - Stages 2 and 3 at five times the impedance of stage 1 (Rin 100 kOhm,
       Rf 1.02 MOhm, Rinj 2.04 MOhm); op-amp loaded gain of at least 400 at
       every corner; phase margin counted with the summing-node pole and the
       rppd's distributed capacitance.
     - gain, echo and bandwidth rows; the loops bench prints each op-amp's
       loaded gain (``stageN_aol``)
   * - 3
     - A weak-inversion PMOS active resistor with a fixed or single-ended
       gate conducts one way. At stage 3's 250 mV a side it rectifies about
       1 uA, pulls the integrator input to 0.12 to 0.34 V at ss_cold, turns
       the servo OTA off after a burst and recovers at 0.35 V/ms.
     - medium
     - Split active resistor with its gates driven from the centre tap, so
       conduction is odd in the voltage across it and the integrator input
       stays at the output common mode. The servo OTA's input range covers
       VCM +/- 0.1 V.
     - thd and burst benches (stretch rows), the wake row, and the servo
       block bench at 250 mV a side
   * - 4
     - Benches that judge a run against its own last sample pass a dead or
       latched chain: a start-up that fails on the 1 ms ramp reads 0 us, a
       chain latched at a rail or a servo of the wrong polarity reads a short
       settle time, and a near-zero supply current passes its maximum.
     - medium
     - The startup bench prints the lower end current and times both ramps
       against the 10 us run. The wake bench prints the record length unless
       the bias, every stage's output common mode and the output offset are
       in their operating state at the end. The offset bench applies the same
       state check to its operating point and prints the whole supply where
       it fails. The loops bench prints 0 deg for a servo loop of
       positive-feedback sign at 10 Hz.
     - startup, wake, offset and loops benches; the planted faults that
       reverse the servos of stages 2 and 3 (``servo_reversed``, caught by
       echo_tt) and ground the bias supply (``bias_supply_grounded``, caught
       by offset_pos and wake)
   * - 5
     - The plan asked the active resistor to stay within 20% over 250 mV a
       side, which no weak-inversion device meets.
     - medium
     - Restated as 20% up to 50 mV a side, with a symmetric current limit
       beyond.
     - the project's row ``servo_resistor_linearity`` on the servo block
       bench, open at ss_cold (case 13)
   * - 6
     - The transducer floats in common mode. With every node starting at
       0 V, stage 1's inputs follow its outputs through Rf, its NMOS pair is
       off, the first-stage loads hold the PMOS second stage off and the
       servo's inputs follow the outputs, so the chain can stay latched. A
       bench that ties the source to VDD/2 starts the chain anyway and hides
       the fault.
     - high
     - Every bench drives the transducer from a floating source. Each
       op-amp has a start-up pull-up on its input nodes that does not depend
       on its outputs, switched on while its CMFB sees the outputs low. The
       case held with 1.4 uA of pull-up in stage 1 at ss_cold, so stage 1's
       is 4.5 uA. The wake_slow bench repeats the wake state check after a
       1 ms supply ramp.
     - wake row and the project's own row ``wake_slow_ramp``
   * - 7
     - The stages' output common mode is loosely held: 30 to 40 mV from VCM
       at the extreme corners, and in 30 mismatch samples of the offset bench
       down to -87 mV at ss_cold and up to +66 mV at ff_hot, so that 14 and 11
       samples read dead. The diode-loaded CMFB pair buys every share of the
       tail that a corner or sample needs by unbalancing itself.
     - high
     - Stages 2 and 3: a slow current-mirror OTA integrates the same error on
       2 pF and sets part of the tail, beside the fast diode-loaded path.
       Stage 1: seven of the eight reference-side fingers mirror the sense
       side through a 1 MOhm and 1 pF low-pass, and the sense capacitors are
       0.49 pF.
     - the project's rows ``common_mode`` (four corners) and
       ``common_mode_mismatch`` (30 samples at tt) on the offset bench;
       ``make mismatch`` for the other corners
   * - 8
     - The start-up pull-ups relaxation-oscillate at low supply: at ss_cold
       stage 1's detector toggles at about 400 kHz with the supply held at
       0.85 V, and every slow ramp passes a window of oscillation from
       0.59 V.
     - high
     - Stages 2 and 3: a diode on the detector node makes the pull-up
       proportional to the detector's shortfall, so it eases off. Stage 1:
       the pull-up is fed from 200 kOhm of rppd, so it lifts the summing nodes
       to about 0.4 of the supply, and the switches are 1u/2u. Open: stage 1
       still toggles for about five cycles near 0.84 V on a 10 ms ramp at
       ss_cold. The cause (stage 1's CMFB low-pass winds up while the stage
       rests low) and a start-up with a supply gate and a slow release, which
       reads no toggle at the four corners on the schematic but is not drawn
       yet, are in the design notes. A fresh review of that circuit found the
       chain oscillating in a band of held supply 2 to 16 mV wide at the gate's
       threshold at every corner and crossing run (high), and the hold bench
       blind to it, because it counts only detector crossings of half the
       supply in 50 mV steps (medium); both are open.
     - the project's rows ``startup_held_supply`` (hold bench: no toggle at
       ss_cold, 69 at tt at 0.75 V, open) and ``wake_long_ramp`` (10 ms ramp); the ramp's toggles are
       on the pending list as ``startup_monotonic``
   * - 9
     - Stage 3's differential return ratio has a right-half-plane pole near
       2 Hz at ff_hot whose cause was not known.
     - medium
     - Explained: with the op-amp's gates broken, servo 3 drives the
       unloaded stage 3 output through Rinj and Rf with the sign of positive
       feedback, against only the op-amp's open-loop output resistance. In
       closed loop that path has no gain. Kept as it is.
     - design note on the pole, with the three runs that show the cause;
       wake, wake_slow and burst rows at every corner, and ``make overload``
       (bursts of 0.3 and 1 V at ff_hot)
   * - 10
     - Every bench found its operating point with a 4 ms power-up transient
       at 1 us steps, most of the CI's 21.5 min.
     - low
     - KLU for the transient benches. The offset bench powers up in an
       ordinary 4 ms transient on the sparse solver, reads a chain that powers
       up dead as dead, and otherwise starts Newton from the end state through
       ``.nodeset``; echo, thd and burst power up in the same transient as
       their signal, and ac, noise and loops power up as the offset bench;
       stage1_ac and the servo block keep ``optran``. The startup, wake, wake_slow, wake_long
       and hold benches keep their full supply ramp.
     - the planted fault ``bias_supply_grounded`` read dead by the offset
       and wake state checks; the CI time in the README. CI still takes
       about an hour, mostly the wake_long and hold benches, whose start-up
       detectors toggle through the low supply (case 14)
   * - 11
     - The caps bench summed nine named capacitors, so a capacitor added to a
       servo later would escape the 30 pF row.
     - low
     - The caps bench sums every cap_cmim inside the three servos, finds servo
       1's in the extracted netlist by the nets they join, and fails if it
       finds fewer than the schematic holds.
     - servo_cap row; tests/test_caps.py
   * - 12
     - Burst recovery stretched (239 us at tt, 300 us at ss_cold against
       200 us): servo 3's integrator inputs climb 0.37 V above VCM during a
       clipped burst, because the follower that biases the active resistor's
       gates runs out of headroom near VDD and the two halves pump charge,
       and nothing but the current-limited resistors brings them back.
     - medium
     - A clamp in each servo: two PMOS (1u/8u, body at VDD) from the
       integrator inputs to VSS, their gates one NMOS VGS below VCM from a
       follower of their own, conduct once an input is about 0.15 V above
       VCM.
     - burst_recovery (stretch row) and the servo block bench's
       ``servoN_cm_clip_mv`` and ``servoN_cm_after_mv``
   * - 13
     - The servo block bench at 250 mV a side with the real bias cell was
       not in the project, and the active resistor lost 21.5% of its
       conductance at 50 mV a side at ss_cold against the plan's 20%.
     - low
     - The servo block bench runs at every corner. The loss is open after
       three recorded attempts (design note on the active resistor).
     - the project's row ``servo_resistor_linearity`` on the servo block
       bench, on the pending list
   * - 14
     - Review of the repairs: stage 1's resistive pull-up turns the stage on
       by itself at 0.60 to 0.66 V at ss_cold in a common-mode half-circuit,
       inside the band where the stage cannot yet hold its operating state,
       and its detector still switches fully.
     - medium
     - Open. The proportional detector of stages 2 and 3 cut stage 1's
       toggles from 455 to 43 in a trial, but with less gain it did not start
       the stage.
     - ``startup_held_supply`` and ``wake_long_ramp``; ``startup_monotonic``
       on the pending list
   * - 15
     - Review of the repairs: stage 1's CMFB low-pass costs 14 to 19 deg of
       phase near 1 MHz against the plain diode load, so the CMFB loop lands
       near 45 deg at ff with bcs passives.
     - medium
     - The sense capacitors went from 0.12 to 0.49 pF, which more than
       restores it on the schematic (53.3 deg at ff_hot against 50.7 deg
       before).
     - pm_stage1_cm on the extracted stage 1 at the four corners;
       ``make crossings`` for the bcs crossings
   * - 16
     - Review of the repairs: the servo clamp holds the integrator inputs
       0.14 to 0.21 V above VCM during a clipped burst, outside the servo
       OTA's stated input range of VCM +/- 0.1 V, and they take 45 to 120 us
       to come back into range.
     - low
     - Kept: the burst row moved from 239 to 106 us at tt and from 300 to
       164 us at ss_cold. A stronger clamp follower (2u/1u) would start at
       0.08 to 0.13 V at up to 0.28 nA of leak, and is not tried yet.
     - burst_recovery (stretch row)
   * - 17
     - With 10 mV DC at the source, burst recovery took 230 us (ff_hot) and
       320 us (ss_cold), stage 1 dropping to its low state at each crossing.
     - low
     - Sink boost in stage 1; servos 2 and 3 1.5 times as fast as servo 1.
     - ``burst_recovery_offset`` (stretch row)

Planted faults
--------------

Each planted fault is a patch that a run applies to a copy of the project, and
signoff must see the row it names fail.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Slip
     - Caught by
   * - servo_reversed
     - the servo of stages 2 and 3 drives its injection resistors with its
       outputs swapped
     - echo_tt
   * - bias_supply_grounded
     - the bias cell's supply pin lands on ground, so the chain is dead
     - offset_pos and wake (the state checks)
   * - stage_feedback_short
     - the feedback resistors of stages 2 and 3 are drawn 1608.4 um long in
       place of 2008.4 um
     - model_ping_train, through the gains that the model takes from the
       transistors
   * - stage1_pair_gates_swapped (stage 1's configuration)
     - the layout script takes each run of input-pair fingers' gate net from
       the next run, so most fingers sit on the other side's summing node
     - LVS

The design has no logic, so it has no logic fault.
