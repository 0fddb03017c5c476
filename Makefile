PYTHON ?= python3
CORNER ?= tt
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: build generated rtl test lane lane-cost signoff wire-study crossings eye clean

build: generated rtl

generated:
	$(PYTHON) tools/gen_channel.py --check
	$(PYTHON) tools/gen_mismatch.py --check
	$(PYTHON) -m geoflash.clocks --check

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/rx_core.vvp rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv; synth -top rx_core; check -assert" -l build/rtl/synth.log

test:
	$(PYTHON) -m pytest -q tests

lane:
	signoff sim signoff/geoflash.toml lane --corner $(CORNER)

# CPU of the lane deck alone on a 64-bit run at tt, a bit compared and a bit time simulated
lane-cost:
	LANE_WORDS=4 signoff sim signoff/geoflash.toml lane --corner tt | grep -E "^lane|deck_cpu|bits"

signoff:
	signoff run signoff/geoflash.toml

wire-study:
	$(PYTHON) tools/wire_study.py

crossings:
	$(PYTHON) tools/crossings.py

eye:
	$(PYTHON) tools/plot_eye.py build/signoff/geoflash.sim.lane/spec/lane/tt doc/img/lane_eye_tt.png

clean:
	rm -rf build
