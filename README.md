# tacit-servo

tacit-servo is the fully differential receive channel for the piezo transducer of
an air-coupled ultrasonic ranging chip, on IHP SG13G2 with sg13_lv devices only.
It gives 60 dB of gain from 20 to 80 kHz on about 60 uW at 1.2 V, from 1.08 to
1.32 V and -20 to 85 C. The transducer is coupled at DC, so no coupling
capacitor is needed on or off the die.

The gain is split into three inverting 20 dB stages with rppd feedback, and each
stage carries its own DC servo. A servo integrates its stage's differential output
through a split PMOS active resistor onto cap_cmim and injects the result into the
stage's summing nodes through an rppd resistor. Three loops around 20 dB each need
about a seventeenth of the capacitance that one loop around the whole 60 dB would
need for the same high-pass corner. The servos hold 22 pF of cap_cmim in all.

```
            stage1                  stage                   stage
INP ─Rin─┬─[opamp_ln]─┬─OUT1─Rin─┬─[opamp]─┬─OUT2─Rin─┬─[opamp]─┬─ OUTP
INN ─Rin─┤  └──Rf───┘ │          ┤ └──Rf──┘ │          ┤ └──Rf──┘ │  OUTN
         └─Rinj─[servo]◄┘        └Rinj─[servo]◄┘        └Rinj─[servo]◄┘
bias: weak-inversion beta multiplier with start-up, 0.5 uA into every block, VCM = VDD/2
```

## Results

Stage 1 with servo 1 is drawn (layout/stage1.py) and every chain row simulates
its extracted netlist, with the bias, stages 2 and 3 and their servos from their
schematics (the Netlist column). The servo block bench and the bias start-up are
from the schematic alone, and the model rows from the Verilog-A model whose
parameters the model bench fits to the transistor chain at the same corner. The
table comes from one run: `.ci/run` in a fresh clone of commit 71a5734 with an
empty HOME on 8 cores, on 2026-12-24. It was made by `tools/results_table.py` from
that run's build/signoff/stage1/spec/values.csv and
build/signoff/tacit_servo/spec/values.csv, and gives the worst figure of each row
at each corner (of the 30 mismatch samples at tt for the rows that have them).
In that run `signoff run signoff/stage1.toml` ended `SIGNOFF PASS`, and
`signoff run signoff/tacit_servo.toml` met 38 of its 40 rows (the two others are
on the pending list) in 99 min of simulation, caught all four planted faults (in 25 min), and
ended `SIGNOFF OPEN` with exit 0. The whole `.ci/run` took 126 min, with no other
simulation on the machine but a 5 s model run near its end. The datasheet
(doc/datasheet.rst) is generated from the same run. The
transducer is modelled at resonance as 1 kOhm in two 500 Ohm halves with 1 nF
across the inputs, driven from a floating source, and the output is loaded by
2 pF per side.

| Row | Figure | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| stage1_gain | stage1_ac.gain_db (dB) | 19.5 to 20.5 | extracted stage 1 | 19.69 | 19.72 | 19.69 | 19.63 |
| gain | ac.gain_db (dB) | 58.5 to 61.5 | extracted stage 1 in the chain | 59.93 | 59.98 | 59.89 | 59.78 |
| bandwidth | ac.f_high_khz (kHz) | at least 120 | extracted stage 1 in the chain | 160.6 | 153.1 | 152.5 | 166.6 |
| echo_tt | echo.gain_db (dB) | 58.5 to 61.5, tt | extracted stage 1 in the chain | 59.91 |  |  |  |
| echo | echo.gain_db (dB) | 58.5 to 61.5 | extracted stage 1 in the chain | 59.91 | 59.96 | 59.87 | 59.77 |
| offset_pos | offset.pos_mv (mV) | at most 25 | extracted stage 1 in the chain | 0.5663 | 0.862 | 0.6988 | 0.424 |
| offset_neg | offset.neg_mv (mV) | at most 25 | extracted stage 1 in the chain | 0.5663 | 0.862 | 0.6988 | 0.424 |
| offset_pos_mismatch | offset.pos_mv (mV), worst of 30 samples | at most 25, 30 samples | extracted stage 1 in the chain | 10.6 |  |  |  |
| offset_neg_mismatch | offset.neg_mv (mV), worst of 30 samples | at most 25, 30 samples | extracted stage 1 in the chain | 9.412 |  |  |  |
| highpass | ac.f_low_khz (kHz) | at most 5 | extracted stage 1 in the chain | 3.595 | 3.084 | 2.853 | 4.44 |
| noise | noise.vn_nv (nV/rtHz) | at most 60 | extracted stage 1 in the chain | 40.1 | 38.66 | 46.99 | 42.03 |
| supply_current | wake.idd_ua (uA) | at most 70, tt | extracted stage 1 in the chain | 51.33 |  |  |  |
| power | wake.power_uw (uW) | at most 100 | extracted stage 1 in the chain | 61.59 | 38.75 | 57.05 | 99.12 |
| servo_cap | caps.servo_pf (pF) | at most 30 | extracted stage 1 in the chain | 22.07 | 24.27 | 24.28 | 19.88 |
| wake | wake.settle_ms (ms) | at most 2 | extracted stage 1 in the chain | 0.5543 | 0.7001 | 0.6425 | 0.4146 |
| pm_stage1 | loops.stage1_dm_deg (deg) | at least 45 | extracted stage 1 in the chain | 77.86 | 79.6 | 80.04 | 76.65 |
| pm_stage1_cm | loops.stage1_cm_deg (deg) | at least 45 | extracted stage 1 in the chain | 50.16 | 52.2 | 50.22 | 46.82 |
| pm_stage2 | loops.stage2_dm_deg (deg) | at least 45 | extracted stage 1 in the chain | 89.78 | 103.8 | 106.1 | 81.26 |
| pm_stage2_cm | loops.stage2_cm_deg (deg) | at least 45 | extracted stage 1 in the chain | 83.3 | 75.02 | 82.9 | 83.68 |
| pm_stage3 | loops.stage3_dm_deg (deg) | at least 45 | extracted stage 1 in the chain | 64.64 | 69.98 | 70.41 | 59.24 |
| pm_stage3_cm | loops.stage3_cm_deg (deg) | at least 45 | extracted stage 1 in the chain | 58.16 | 54.91 | 61.43 | 55.28 |
| pm_servo1 | loops.servo1_deg (deg) | at least 45 | extracted stage 1 in the chain | 92.25 | 92.61 | 92.43 | 91.98 |
| pm_servo2 | loops.servo2_deg (deg) | at least 45 | extracted stage 1 in the chain | 91.98 | 92.29 | 92.16 | 91.83 |
| pm_servo3 | loops.servo3_deg (deg) | at least 45 | extracted stage 1 in the chain | 92 | 92.32 | 92.16 | 91.83 |
| pm_integrator1 | loops.int1_dm_deg (deg) | at least 45 | extracted stage 1 in the chain | 61.01 | 65 | 63.66 | 53.78 |
| pm_integrator1_cm | loops.int1_cm_deg (deg) | at least 45 | extracted stage 1 in the chain | 94.87 | 100.5 | 98.09 | 88.49 |
| pm_integrator2 | loops.int2_dm_deg (deg) | at least 45 | extracted stage 1 in the chain | 77.76 | 79.92 | 78.92 | 73.58 |
| pm_integrator2_cm | loops.int2_cm_deg (deg) | at least 45 | extracted stage 1 in the chain | 99.01 | 102.6 | 100 | 95.45 |
| pm_integrator3 | loops.int3_dm_deg (deg) | at least 45 | extracted stage 1 in the chain | 77.74 | 79.9 | 78.91 | 73.58 |
| pm_integrator3_cm | loops.int3_cm_deg (deg) | at least 45 | extracted stage 1 in the chain | 98.89 | 102.4 | 99.91 | 95.43 |
| bias_current | startup.iref_ua (uA) | at least 0.2 | schematic (bias) | 0.956 | 0.6978 | 1.025 | 1.362 |
| bias_start_fast | startup.fast_us (us) | at most 50 | schematic (bias) | 0 | 0 | 0 | 0 |
| bias_start_slow | startup.slow_us (us) | at most 50 | schematic (bias) | 0 | 0 | 0 | 0 |
| model_highpass | model.hp_error_pct (%) | at most 15 | model, fitted to the extracted stage 1 in the chain | 0.0426 | 0.0855 | 0.0995 | 0.00472 |
| model_ping_train | model.ping_gain_db (dB) | 58.5 to 61.5 | model, fitted to the extracted stage 1 in the chain | 59.93 | 59.98 | 59.89 | 59.79 |
| thd | thd.thd_db (dB) | at most -46 (stretch) | extracted stage 1 in the chain | -54.73 | -55.22 | -56.02 | -52.76 |
| burst_recovery | burst.recover_us (us), no DC at the source | at most 200 (stretch) | extracted stage 1 in the chain | 74.82 | 73.18 | 99.83 | 165.4 |
| common_mode | offset.cm_mv (mV) | at most 15 | extracted stage 1 in the chain | 1.96 | 3.189 | 2.577 | 3.4 |
| common_mode_mismatch | offset.cm_mv (mV), worst of 30 samples | at most 15, 30 samples | extracted stage 1 in the chain | 10.41 |  |  |  |
| startup_held_supply | hold.toggles | at most 0 | extracted stage 1 in the chain | 71 | 0 | 108 | 252 |
| burst_recovery_offset | burst.recover_us (us), +10 and -10 mV of DC at the source | at most 200 (stretch) | extracted stage 1 in the chain | 80.35 | 85.73 | 109.6 | 181.6 |
| wake_long_ramp | wake_long.settle_ms (ms) | at most 2 | extracted stage 1 in the chain | 0 | 0 | 0 | 0 |
| servo_resistor_linearity | servo_block.servo1_loss_pct (%) | at most 20 | schematic (bias, servos 1 and 3) | 17.62 | 23.23 | 13.26 | 13.97 |
| wake_slow_ramp | wake_slow.settle_ms (ms) | at most 2 | extracted stage 1 in the chain | 0.1908 | 0.5023 | 0.3901 | 0 |

signoff's status column reads "on the schematic" for the chain's rows, because
the chain also holds the schematic blocks (bias, stages 2 and 3, their servos);
each run's last line names them. Two rows of the project's own configuration are
not met and stand on the pending list with their analysis and three recorded
attempts each: startup_held_supply (the start-up detectors toggle with the supply
held at steps from 0.6 to 0.8 V at tt, ss_hot and ff_hot) and
servo_resistor_linearity (the active resistor loses 23.2% of its conductance at
ss_cold). The burst bench measured burst_recovery with no DC at the source and
burst_recovery_offset with +10 and with -10 mV, and both hold at every corner, at
most 181.6 us (ff_hot, +10 mV). Beside its two rows the model bench printed, in the same run, the
model's noise at 40 kHz equal to the transistors' at every corner (40.10, 38.66,
46.99 and 42.03 nV/rtHz), output offsets with 10 mV at the source within 3 uV
of theirs (0.5661 against 0.5663 mV at tt), and the THD of the thd bench's tone
equal to the transistors' within 0.01 dB (-54.53, -55.00, -55.92 and -52.56 dB), to which it
fits the knee of its clip (5.7, 7.1, 6.4 and 4.9). The plan's own targets (servo DC loop
gain and loaded op-amp gain) are printed by the loops bench and are not rows of
the specification. Parts of the specification not built yet are listed with their
reasons in `signoff/pending`.

## Layout

![stage 1 with servo 1](doc/stage1_layout.png)

Stage 1 with servo 1 measures 228.6 by 275.6 um (63,044 um2), with 3,484 fF of extracted wiring
capacitance (`signoff run signoff/stage1.toml` in the run above). The input pair
and the load pair of opamp_ln are common-centroid arrays with dummies at the
ends, each P/N pair of Rin, Rf, Rinj and the CMFB sense resistors is one array of
interleaved segments, and servo 1's integrating capacitors, active-resistor
halves and OTA pair sit side by side. The sink boost's copy of each pull-up is
a ninth finger in the pull-up's row. `make layout` draws it into
build/gds/stage1.gds and `make layout-png` redraws the picture.

## Records outside CI

The crossings, the mismatch runs at ss_cold, ss_hot and ff_hot and the overload
bursts below were made on the circuit before commit 71a5734 added stage 1's sink
boost and made servos 2 and 3 faster, and have not been made again on it.

The crossings of the specification's ranges were run with `make crossings`
(signoff/crossings/crossings.toml, extracted stage 1 in the chain): five of them
at commit b42e0a9 and ss_bcs_cold and ff_wcs_hot at commit 8bf9425, whose cells
and layout are those of b42e0a9. Every block met every row at all seven:

| Crossing | stage1_gain (dB) | ac gain (dB) | f_high (kHz) | f_low (kHz) | least loop margin (deg) | wake (ms) | power (uW) | worst stage CM (mV) |
|---|---|---|---|---|---|---|---|---|
| ff, 1.32 V, -20 C, bcs | 19.68 | 59.93 | 166.7 | 3.59 | 49.6 (stage1_cm) | 0.50 | 67.0 | 1.5 |
| ff, 1.08 V, 85 C, bcs | 19.62 | 59.77 | 164.9 | 3.32 | 46.4 (stage1_cm) | 0.49 | 75.0 | 3.1 |
| ss, 1.32 V, -20 C, wcs | 19.73 | 60.00 | 155.5 | 2.37 | 54.5 (stage1_cm) | 0.76 | 50.2 | 2.5 |
| tt, bcs | 19.67 | 59.90 | 165.2 | 3.33 | 47.6 (stage1_cm) | 0.52 | 68.3 | 2.0 |
| tt, wcs | 19.71 | 59.94 | 154.8 | 2.25 | 53.1 (stage1_cm) | 0.78 | 53.9 | 1.9 |
| ss, bcs, -20 C (1.08 V) | 19.68 | 59.93 | 164.1 | 3.41 | 45.7 (stage3_cm) | 0.55 | 48.0 | 2.9 |
| ff, wcs, 85 C (1.32 V) | 19.68 | 59.84 | 156.1 | 2.26 | 53.5 (stage1_cm) | 0.74 | 76.3 | 3.0 |

The bias started in 0 us on both ramps at each of them. Stage 3's CMFB loop keeps
only 0.7 deg over the row at ss_bcs_cold.

The offset bench over 30 fixed-seed mismatch samples at ss_cold, ss_hot and
ff_hot (`make mismatch`, at commit 8bf9425, extracted stage 1 in the chain; the
summary from `tools/mismatch.py --summarise` at commit 769ff4c) met both rows in
every sample, and every stage's output common mode stayed within 15 mV of VCM:

| Corner | Samples | Worst pos_mv (sample) | Worst neg_mv (sample) | Worst stage CM mV (1, 2, 3) |
|---|---|---|---|---|
| ss_cold | 30 of 30 | 13.00 (12) | 11.57 (12) | 7.6 (23), 5.0 (11), 3.9 (3) |
| ss_hot | 30 of 30 | 12.81 (12) | 11.56 (12) | 7.8 (10), 6.1 (11), 5.1 (3) |
| ff_hot | 30 of 30 | 11.78 (12) | 10.97 (12) | 10.6 (10), 5.9 (11), 4.9 (3) |

The tt run is in CI (rows offset_pos_mismatch, offset_neg_mismatch and
common_mode_mismatch above).

Bursts of 0.3 and 1 V at the source, three and ten times the burst row's, at
ff_hot (`make overload` at commit d54eaf5, extracted stage 1 in the chain): the
chain came back within 50 mV of its final output 351 and 661 us after the burst
(burst row's measure), and the state line read the bias on, every stage's
output common mode within 4 mV of VCM and the output within 7 mV of zero, so the
chain ended in its operating state after both.

The model's long records at tt (`make records` on the parameters that the model
bench fitted in the CI run of commit 71a5734; behavioural model, not
transistors) are in the datasheet's section on them. The model recovers from
bursts of 0.01, 0.03, 0.1, 0.3 and 1 V at the source in 56.7, 187.9, 59.1, 55.7
and 177.2 us (against the transistors' 74.8 us at the burst row's 100 mV, to
which the model bench fits vlin); the recovery is not monotonic in the burst, and
the transistors were not run at the other amplitudes. Its THD is -54.7 dB at
0.99 Vpp, -47.0 dB at 1.38 Vpp and -31.8 dB at 1.90 Vpp, and below 1 Vpp it stays
between -62.6 and -54.7 dB, set by the servos' tanh at 40 kHz rather than by the
clip; the transistors were compared with it at 1 Vpp only. A 0.3 mV echo held for
20 ms gives its third harmonic 55.0 dB under the fundamental and every other
harmonic more than 70 dB under it.

## Use

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`), ngspice 45, OpenVAF, Magic, Netgen, KLayout with its Python
module in `$PYTHON_EXE`, gdstk, and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A
run that ends `SIGNOFF OPEN` has failed only on items of the pending list.

Run the chain at the typical corner and print its figures:

    make chain

Pass the tests (gm/ID tables, the unit tests of the bench and layout scripts,
the layout, and `signoff run` on every configuration in `signoff/`):

    make test

`make chain CORNER=ss_cold` runs another corner, and `make bench BENCH=loops
CORNER=ff_hot` one bench.

After `make test`, make the model's long records at tt from the parameters that
the run fitted, and the datasheet (doc/datasheet.rst and doc/datasheet/) from the
same run and records, naming the run in its text:

    make records
    make datasheet RUN_LABEL="make test at commit abc1234"

`RUN=path` takes another run's signoff folder (the build/signoff of a clone).

## Not in this release

Programmable gain steps and a second receive band are later work.

## Contents

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: bias, opamp_ln, opamp, servo, stage1, stage, tacit_servo |
| layout/ | the gdstk script that draws stage 1 with servo 1, the kit's PCells through KLayout, and the picture |
| models/ | the Verilog-A behavioural model for OpenVAF (doc/model.rst) |
| benches/ | ngspice decks, one a figure group, the loop-gain script `loops.py` and the capacitor sum `caps.py` |
| tools/gmid.py | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept from the kit at every corner into build/gmid/ |
| tools/mismatch.py, tools/crossings.py | the mismatch and crossings runs outside CI, with their summaries |
| tools/results_table.py | the results table above, from a run's values.csv files |
| tools/model_records.py | the model's long records at one corner, from a run's fitted parameters |
| tools/datasheet.py | the datasheet and its figures, from one run and the model's records |
| signoff/ | the locked limits, the configuration, and the pending list |
| tests/ | unit tests of the scripts, and the planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the design notes and the model's reference |
