PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CHAIN_BENCHES := ac echo offset noise wake

.PHONY: all gmid model chain bench pytest signoff test mismatch crossings overload records datasheet clean layout layout-png

all: gmid

gmid: build/gmid/sg13_lv_nmos_tt.csv

build/gmid/sg13_lv_nmos_tt.csv: tools/gmid.py signoff/tacit_servo.limits.toml
	$(PYTHON) tools/gmid.py --limits signoff/tacit_servo.limits.toml --out build/gmid

# the behavioural model, compiled for ngspice
model: build/tacit_servo.osdi

build/tacit_servo.osdi: models/tacit_servo.va
	mkdir -p build
	openvaf models/tacit_servo.va -o $@

# the whole chain at one corner, every figure printed
chain:
	@for bench in $(CHAIN_BENCHES); do \
		signoff sim signoff/tacit_servo.toml $$bench --corner $(CORNER) || exit 1; \
	done

bench:
	signoff sim signoff/tacit_servo.toml $(BENCH) --corner $(CORNER)

pytest: gmid
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: model pytest signoff

# records outside CI: the offset bench over 30 samples at every corner, and the
# crossings of the specification's ranges
mismatch:
	$(PYTHON) tools/mismatch.py --corners tt,ss_cold,ss_hot,ff_hot --samples 30 --out build/mismatch

crossings:
	$(PYTHON) tools/crossings.py --out build/crossings

# overloads of 3 and 10 times the burst row's 100 mV at the corner with the least margin
overload:
	signoff sim signoff/tacit_servo.toml burst --corner ff_hot --at burst=0.3,1 --out build/overload -j 2

# the model's long records at one corner from the parameters that a signoff run fitted, and the
# datasheet from that run (RUN, signoff's folder; RUN_LABEL names the run in the text)
RUN ?= build/signoff
records: model
	$(PYTHON) tools/model_records.py --run $(RUN)/tacit_servo/spec/model --corner $(CORNER) --out build/records

datasheet:
	@test -n "$(RUN_LABEL)" || { echo "RUN_LABEL must name the run"; exit 1; }
	$(PYTHON) tools/datasheet.py --run $(RUN) --records build/records --label "$(RUN_LABEL)"

clean:
	rm -rf build

# stage 1 drawn: the kit's pcells through KLayout's Python, then the gdstk script.
# LVS refuses the servo's estimated wire loads, which the drawn stage 1 replaces, so
# its configuration reads the servo from a copy without them.
KIT_PYTHON ?= $(PYTHON_EXE)
CELLS ?= cells

layout:
	$(PYTHON) layout/stage1.py --cells $(CELLS) --pcells build/layout/devices.json
	$(KIT_PYTHON) layout/pcells.py build/layout/devices.json build/layout/devices.gds
	$(PYTHON) layout/stage1.py --cells $(CELLS)
	sed '/cparasitic/d' $(CELLS)/servo.spice > build/layout/servo.spice

layout-png: layout
	$(KIT_PYTHON) layout/picture.py build/gds/stage1.gds doc/stage1_layout.png
