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
need for the same high-pass corner. The servos hold 26 pF of cap_cmim in all.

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
schematics. A row on a bench of the chain is therefore from the schematic and
extracted layout together (the Netlist column), and the servo block bench and
the bias start-up are from the schematic alone. The table's figures come from
one run: `.ci/run` in a fresh clone of commit b42e0a9 with an empty HOME, read from
its run logs while it ran. Its `signoff run signoff/stage1.toml` ended `SIGNOFF
PASS`. Of `signoff run signoff/tacit_servo.toml`, the ac, echo, offset (with 28 of
its 30 samples at tt), noise, wake, caps and startup benches had finished when this
table was written; the loops, thd, burst, wake_slow, hold, wake_long and servo
block benches and the planted faults were still running, so their rows have no
figure here. The transducer is modelled at resonance as 1 kOhm in two
500 Ohm halves with 1 nF across the inputs, driven from a floating source, and
the output is loaded by 2 pF per side.

| Row | Figure | Limit | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| stage1_gain | stage1_ac.gain_db (dB) | 19.5 to 20.5 | extracted stage 1 | 19.69 | 19.72 | 19.69 | 19.63 |
| gain | ac.gain_db (dB) | 58.5 to 61.5 | extracted stage 1 in the chain | 59.93 | 59.97 | 59.88 | 59.78 |
| bandwidth | ac.f_high_khz (kHz) | at least 120 | extracted stage 1 in the chain | 160.2 | 152.9 | 152.3 | 165.9 |
| highpass | ac.f_low_khz (kHz) | at most 5 | extracted stage 1 in the chain | 2.72 | 2.33 | 2.15 | 3.35 |
| echo_tt | echo.gain_db (dB) | 58.5 to 61.5, tt | extracted stage 1 in the chain | 59.91 |  |  |  |
| echo | echo.gain_db (dB) | 58.5 to 61.5 | extracted stage 1 in the chain | 59.91 | 59.95 | 59.86 | 59.77 |
| offset_pos | offset.pos_mv (mV) | at most 25 | extracted stage 1 in the chain | 0.567 | 0.862 | 0.700 | 0.425 |
| offset_neg | offset.neg_mv (mV) | at most 25 | extracted stage 1 in the chain | 0.567 | 0.862 | 0.700 | 0.425 |
| common_mode | offset.cm_mv (mV) | at most 15 (own row) | extracted stage 1 in the chain | 1.96 | 3.19 | 2.58 | 3.40 |
| offset_pos_mismatch | offset.pos_mv (mV), worst of the 28 samples finished | at most 25, 30 samples at tt | extracted stage 1 in the chain | 12.5 |  |  |  |
| offset_neg_mismatch | offset.neg_mv (mV), worst of the 28 samples finished | at most 25, 30 samples at tt | extracted stage 1 in the chain | 11.5 |  |  |  |
| common_mode_mismatch | offset.cm_mv (mV), worst of the 28 samples finished | at most 15, 30 samples at tt (own row) | extracted stage 1 in the chain | 7.23 |  |  |  |
| noise | noise.vn_nv (nV/rtHz) | at most 60 | extracted stage 1 in the chain | 40.1 | 38.7 | 47.0 | 42.0 |
| supply_current | wake.idd_ua (uA) | at most 70, tt | extracted stage 1 in the chain | 50.2 |  |  |  |
| power | wake.power_uw (uW) | at most 100 | extracted stage 1 in the chain | 60.3 | 37.9 | 55.8 | 96.6 |
| wake | wake.settle_ms (ms) | at most 2 | extracted stage 1 in the chain | 0.642 | 0.796 | 0.761 | 0.487 |
| servo_cap | caps.servo_pf (pF) | at most 30 | extracted stage 1 in the chain | 26.0 | 28.6 | 28.6 | 23.4 |
| bias_current | startup.iref_ua (uA) | at least 0.2 | schematic (bias) | 0.956 | 0.698 | 1.03 | 1.36 |
| bias_start_fast | startup.fast_us (us) | at most 50 | schematic (bias) | 0 | 0 | 0 | 0 |
| bias_start_slow | startup.slow_us (us) | at most 50 | schematic (bias) | 0 | 0 | 0 | 0 |

signoff's status column reads "on the schematic" for the chain's rows, because
the chain also holds the schematic blocks (bias, stages 2 and 3, their servos);
each run's last line names them. The wake bench's state line put every stage's
output common mode within 3.4 mV of VCM at the four corners in the same run.
The loops bench finished in the same run shortly after the table was written:
every loop row (pm_stage1 to pm_integrator3_cm) was met at the four corners, and
the least margin of each corner was stage 1's CMFB loop on the extracted stage 1,
50.6, 52.5, 50.7 and 48.1 deg at tt, ss_cold, ss_hot and ff_hot (stages 2 and 3's
CMFB loops 75.0 to 83.7 and 54.9 to 61.4 deg). The servo block bench read
a conductance loss of 23.2% at ss_cold (`signoff sim signoff/tacit_servo.toml
servo_block --corner ss_cold`), against the 20% of the project's row, and the
hold bench read no detector toggle at ss_cold but 69 at tt, 23 in each stage at
the 0.75 V step (`signoff sim signoff/tacit_servo.toml hold --corner C`), which
is on the pending list.

The model rows (model_highpass, model_ping_train) have no figure because the
Verilog-A model is not built yet. The plan's own targets (servo DC loop gain and
loaded op-amp gain) are printed by the loops bench and are not rows of the
specification. Rows not met, and parts of the specification not built yet, are
listed with their reasons in `signoff/pending`.

## Layout

![stage 1 with servo 1](doc/stage1_layout.png)

Stage 1 with servo 1 measures 222.4 by 264.9 um (58,956 um2), with 3,544 fF of extracted wiring
capacitance (`signoff run signoff/stage1.toml` in the run above). The input pair
and the load pair of opamp_ln are common-centroid arrays with dummies at the
ends, each P/N pair of Rin, Rf, Rinj and the CMFB sense resistors is one array of
interleaved segments, and servo 1's integrating capacitors, active-resistor
halves and OTA pair sit side by side. `make layout` draws it into
build/gds/stage1.gds and `make layout-png` redraws the picture.

## Records outside CI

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
ff_hot (`make overload` at commit 8bf9425, extracted stage 1 in the chain): the
chain came back within 50 mV of its final output 351 and 661 us after the burst
(burst row's measure). The bench prints no state line, so the record does not
show whether that final output is the operating state.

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

## Contents

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: bias, opamp_ln, opamp, servo, stage1, stage, tacit_servo |
| layout/ | the gdstk script that draws stage 1 with servo 1, the kit's PCells through KLayout, and the picture |
| models/ | the Verilog-A behavioural model for OpenVAF (doc/model.rst) |
| benches/ | ngspice decks, one a figure group, the loop-gain script `loops.py` and the capacitor sum `caps.py` |
| tools/gmid.py | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept from the kit at every corner into build/gmid/ |
| tools/mismatch.py, tools/crossings.py | the mismatch and crossings runs outside CI, with their summaries |
| signoff/ | the locked limits, the configuration, and the pending list |
| tests/ | unit tests of the scripts, and the planted faults in tests/faults/ |
| doc/ | the design review table, the design notes and the model's reference |
