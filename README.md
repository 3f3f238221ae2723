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

Stage 1 with servo 1 is drawn (layout/stage1.py) and every chain row simulates
its extracted netlist, with the bias, stages 2 and 3 and their servos from their
schematics. A row on a bench of the chain is therefore from the schematic and
extracted layout together (tagged extracted below), and the servo block bench
and the bias start-up are from the schematic alone. All figures come from one
run: RUN_LINE The figures are that run's
`build/signoff/tacit_servo/spec/values.csv` and `build/signoff/stage1/report.json`,
and for the project's own rows, the stretch rows and the loops bench's extra
figures, its run logs. The transducer is modelled at resonance as 1 kOhm in two
500 Ohm halves with 1 nF across the inputs, driven from a floating source, and
the output is loaded by 2 pF per side.

RESULTS_TABLE

The model rows (model_highpass, model_ping_train) have no figure because the
Verilog-A model is not built yet. The plan's own targets (servo DC loop gain and
loaded op-amp gain) are printed by the loops bench and are not rows of the
specification. Rows not met, and parts of the specification not built yet, are
listed with their reasons in `signoff/pending`.

## Layout

![stage 1 with servo 1](doc/stage1_layout.png)

Stage 1 with servo 1 measures LAYOUT_SIZE, with LAYOUT_WIRING of extracted wiring
capacitance (`signoff run signoff/stage1.toml` in the run above). The input pair
and the load pair of opamp_ln are common-centroid arrays with dummies at the
ends, each P/N pair of Rin, Rf, Rinj and the CMFB sense resistors is one array of
interleaved segments, and servo 1's integrating capacitors, active-resistor
halves and OTA pair sit side by side. `make layout` draws it into
build/gds/stage1.gds and `make layout-png` redraws the picture.

## Records outside CI

RECORDS

## Use

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`), ngspice 45, Magic, Netgen, KLayout with its Python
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
| benches/ | ngspice decks, one a figure group, the loop-gain script `loops.py` and the capacitor sum `caps.py` |
| tools/gmid.py | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, swept from the kit at every corner into build/gmid/ |
| tools/mismatch.py, tools/crossings.py | the mismatch and crossings runs outside CI, with their summaries |
| signoff/ | the locked limits, the configuration, and the pending list |
| tests/ | unit tests of the scripts, and the planted faults in tests/faults/ |
| doc/ | the design review table and the design notes |
