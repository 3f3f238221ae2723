# tacit-servo

tacit-servo is the fully differential receive channel for the piezo transducer of
an air-coupled ultrasonic ranging chip, on IHP SG13G2 with sg13_lv devices only.
It gives 60 dB of gain from 20 to 80 kHz on about 59 uW at 1.2 V, from 1.08 to
1.32 V and -20 to 85 C. The transducer is coupled at DC, so no coupling
capacitor is needed on or off the die.

The gain is split into three inverting 20 dB stages with rppd feedback, and each
stage carries its own DC servo. A servo integrates its stage's differential output
through a split PMOS active resistor onto cap_cmim and injects the result into the
stage's summing nodes through an rppd resistor. Three loops around 20 dB each need
about a seventeenth of the capacitance that one loop around the whole 60 dB would
need for the same high-pass corner. The servos hold 26 pF of cap_cmim in all.

```
            stage1                  stage                   stage
INP ─Rin─┬─[opamp_ln]─┬─OUT1─Rin─┬─[opamp]─┬─OUT2─Rin─┬─[opamp]─┬─ OUTP
INN ─Rin─┤  └──Rf───┘ │          ┤ └──Rf──┘ │          ┤ └──Rf──┘ │  OUTN
         └─Rinj─[servo]◄┘        └Rinj─[servo]◄┘        └Rinj─[servo]◄┘
bias: weak-inversion beta multiplier with start-up, 0.5 uA into every block, VCM = VDD/2
```

## Results

Every figure below is from the transistor schematic, since no layout is drawn
yet. All come from one run: `make test` (`bash .ci/run`) in a fresh clone of
commit a3a0046 with an empty HOME, whose `signoff run signoff/tacit_servo.toml`
took 10 min on 8 cores and ended `SIGNOFF OPEN` with the planted fault caught.
The figures are that run's `build/signoff/tacit_servo/spec/values.csv`, and for
the project's own row, the stretch row that missed and the loops bench's extra
figures, its run logs. The transducer is modelled at resonance as 1 kOhm in two
500 Ohm halves with 1 nF across the inputs, driven from a floating source, and
the output is loaded by 2 pF per side.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| gain | ac.gain_db (dB) | 58.5 to 61.5 | 59.9 | 59.9 | 59.8 | 59.7 |
| bandwidth | ac.f_high_khz (kHz) | at least 120 | 160 | 153 | 152 | 166 |
| highpass | ac.f_low_khz (kHz) | at most 5 | 2.72 | 2.3 | 2.15 | 3.35 |
| echo_tt | echo.gain_db (dB) | 58.5 to 61.5, tt | 59.9 |  |  |  |
| echo | echo.gain_db (dB) | 58.5 to 61.5 | 59.9 | 59.9 | 59.8 | 59.7 |
| offset_pos | offset.pos_mv (mV) | at most 25 | 0.559 | 0.888 | 0.679 | 0.401 |
| offset_neg | offset.neg_mv (mV) | at most 25 | 0.559 | 0.888 | 0.679 | 0.401 |
| noise | noise.vn_nv (nV/rtHz) | at most 60 | 40.1 | 38.7 | 47 | 42.1 |
| supply_current | wake.idd_ua (uA) | at most 70, tt | 49.2 |  |  |  |
| power | wake.power_uw (uW) | at most 100 | 59.1 | 36.9 | 54.7 | 95 |
| servo_cap | caps.servo_pf (pF) | at most 30 | 26 | 28.6 | 28.6 | 23.4 |
| wake | wake.settle_ms (ms) | at most 2 | 0.645 | 0.87 | 0.779 | 0.488 |
| wake_slow_ramp | wake_slow.settle_ms (ms) | at most 2 (own row) | 0.356 | 0.972 | 0.567 | 0 |
| pm_stage1 | loops.stage1_dm_deg (deg) | at least 45 | 83.5 | 84.9 | 85 | 82 |
| pm_stage1_cm | loops.stage1_cm_deg (deg) | at least 45 | 54.1 | 56.4 | 56.2 | 50.6 |
| pm_stage2 | loops.stage2_dm_deg (deg) | at least 45 | 94.7 | 111 | 112 | 84.1 |
| pm_stage2_cm | loops.stage2_cm_deg (deg) | at least 45 | 91 | 94.3 | 94.3 | 82.7 |
| pm_stage3 | loops.stage3_dm_deg (deg) | at least 45 | 64.5 | 69.6 | 70.3 | 59.2 |
| pm_stage3_cm | loops.stage3_cm_deg (deg) | at least 45 | 58.3 | 66.8 | 63.9 | 49.9 |
| pm_servo1 | loops.servo1_deg (deg) | at least 45 | 92.3 | 92.7 | 92.4 | 92 |
| pm_servo2 | loops.servo2_deg (deg) | at least 45 | 92 | 92.4 | 92.2 | 91.9 |
| pm_servo3 | loops.servo3_deg (deg) | at least 45 | 92 | 92.4 | 92.2 | 91.8 |
| pm_integrator1 | loops.int1_dm_deg (deg) | at least 45 | 67.1 | 71 | 69.4 | 59.4 |
| pm_integrator1_cm | loops.int1_cm_deg (deg) | at least 45 | 94.6 | 109 | 97.5 | 82.2 |
| pm_integrator2 | loops.int2_dm_deg (deg) | at least 45 | 77.6 | 79.8 | 78.8 | 73.3 |
| pm_integrator2_cm | loops.int2_cm_deg (deg) | at least 45 | 98.8 | 103 | 99.8 | 95.2 |
| pm_integrator3 | loops.int3_dm_deg (deg) | at least 45 | 77.6 | 79.8 | 78.8 | 73.3 |
| pm_integrator3_cm | loops.int3_cm_deg (deg) | at least 45 | 98.7 | 103 | 99.7 | 95.1 |
| bias_current | startup.iref_ua (uA) | at least 0.2 | 0.956 | 0.698 | 1.03 | 1.36 |
| bias_start_fast | startup.fast_us (us) | at most 50 | 0 | 0 | 0 | 0 |
| bias_start_slow | startup.slow_us (us) | at most 50 | 0 | 0 | 0 | 0 |
| thd | thd.thd_db (dB) | at most -46 (stretch) | -57.5 | -57.6 | -58.7 | -55.8 |
| burst_recovery | burst.recover_us (us) | at most 200 (stretch) | 239 | 300 | 259 | 185 |
| offset_pos_mismatch | offset.pos_mv (mV), worst of 30 | at most 25, 30 samples at tt | 6.99 |  |  |  |
| offset_neg_mismatch | offset.neg_mv (mV), worst of 30 | at most 25, 30 samples at tt | 8.27 |  |  |  |
| | loops.servo1_dc_gain (Gm Rf) | at least 20 (plan) | 24.2 | 20.7 | 22.6 | 28 |
| | loops.servo2_dc_gain (Gm Rf) | at least 20 (plan) | 25.7 | 21.9 | 23.9 | 28.2 |
| | loops.servo3_dc_gain (Gm Rf) | at least 20 (plan) | 25.9 | 22.1 | 24.2 | 28.6 |
| | loops.stage1_aol, loaded | at least 400 (plan) | 3813 | 3714 | 2601 | 3075 |
| | loops.stage2_aol, loaded | at least 400 (plan) | 1185 | 1394 | 879 | 750 |
| | loops.stage3_aol, loaded | at least 400 (plan) | 22450 | 19880 | 12300 | 16970 |

The model rows (model_highpass, model_ping_train) have no figure because the
Verilog-A model is not built yet. The plan's own targets (servo DC loop gain and
loaded op-amp gain) are printed by the loops bench and are not rows of the
specification.

Rows not met, and parts of the specification not built yet, are listed with
their reasons in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`), ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A
run that ends `SIGNOFF OPEN` has failed only on items of the pending list.

Run the chain at the typical corner and print its figures:

    make chain

Pass the tests (gm/ID tables, the unit tests of the bench scripts, and `signoff
run` on every configuration in `signoff/`):

    make test

`make chain CORNER=ss_cold` runs another corner, and `make bench BENCH=loops
CORNER=ff_hot` one bench.

## Contents

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: bias, opamp_ln, opamp, servo, stage1, stage, tacit_servo |
| benches/ | ngspice decks, one a figure group, and the loop-gain script `loops.py` |
| tools/gmid.py | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept from the kit at every corner into build/gmid/ |
| signoff/ | the locked limits, the configuration, and the pending list |
| tests/ | unit tests of the scripts, and the planted faults in tests/faults/ |
| doc/ | the design review table and the design notes |
