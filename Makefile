# liamux receiver slice

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
CORNERS := tt ss ff ss_lowr
SIZING := $(wildcard benches/sizing/*.sp)
SIZING_RUNS := $(foreach deck,$(SIZING),$(foreach corner,$(CORNERS),build/sizing/$(basename $(notdir $(deck)))/$(corner).log))

.PHONY: all help lane model eye eye-doc test sizing loop channel signoff clean layout extract layout-doc

all: test

help:
	@echo "make test          pytest of the benches, the model and the logic (CORNER is not used)"
	@echo "make signoff       layout, extraction, then signoff run on both configurations"
	@echo "make lane          whole lane in transistors at CORNER (default tt), after make extract"
	@echo "make model         link model at CORNER: pulse, training and the statistical eye"
	@echo "make eye           the lane's eye at CORNER; make eye-doc draws doc/lane_eye.png"
	@echo "make loop          the loop bench at every corner"
	@echo "make sizing        every sizing deck in benches/sizing at every corner"
	@echo "make channel       the host channel: benches/channel.sp and doc/channel_loss.png"
	@echo "make layout        the DFE core's layout; make extract adds its extracted netlist"
	@echo "make layout-doc    doc/dfe_core_layout.png"
	@echo "make rtl           Yosys synthesis of rx_ctrl, cell count and no latch"
	@echo "make logic         the logic bench: rx_ctrl in Icarus around the bit-level lane model"
	@echo "make flow          rx_ctrl through the OpenROAD flow, in build/flow"
	@echo "make scan          transistor margin scan at CORNER"
	@echo "make trace-doc     doc/training_trace.png from one training run on the model"
	@echo "make bathtub-doc   doc/bathtub.png from the model bench at every corner"
	@echo "make clean         removes build/"

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

lane: $(VENV)/done
	$(PY) -m benches.lane --corner $(CORNER)

model: $(VENV)/done
	$(PY) -m benches.lane --corner $(CORNER) --model-only

eye: $(VENV)/done
	$(PY) -m benches.eye --corner $(CORNER)

eye-doc: $(VENV)/done
	$(PY) -m benches.eye --corner tt --output doc/lane_eye.png

test: $(VENV)/done
	$(PY) -m pytest -q tests

channel: $(VENV)/done
	$(PY) -m model.channel

sizing: $(SIZING_RUNS)

loop: $(VENV)/done
	for corner in $(CORNERS); do \
		$(PY) -m sim.spice benches/loop.sp --corner $$corner --dir build/loop/$$corner || exit 1; \
	done

build/sizing/%.log: $(VENV)/done
	@mkdir -p $(dir $@)
	$(PY) -m sim.spice benches/sizing/$(notdir $(patsubst %/,%,$(dir $@))).sp \
		--corner $(basename $(notdir $@)) --dir $(basename $@) > $@.part
	mv $@.part $@

layout:
	@test -f "$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc" || \
		{ echo "layout: PDK_ROOT does not hold sky130A; point it at the folder that does"; exit 1; }
	rm -rf build/layout
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/dfe_core.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/dfe_core.gds || { tail build/layout/magic.log; exit 1; }
	@echo "layout: build/layout/dfe_core.mag and dfe_core.gds"

# Magic extracts every finger on its own; the merged netlist has one instance per device
extract: layout
	PATH=$(abspath $(VENV))/bin:$$PATH signoff extract layout/extract.toml dfe_core
	@mkdir -p build/pex
	python3 layout/merge.py build/extracted/dfe_core.spice build/pex/dfe_core.spice

layout-doc: layout
	$(PYTHON_EXE) layout/plot.py build/layout/dfe_core.gds doc/dfe_core_layout.png

signoff: $(VENV)/done extract
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/dfe_core.toml
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/rx.toml

clean:
	rm -rf build

.PHONY: rtl logic

rtl:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -s rtl/synth.ys > /dev/null
	@if grep -i warning build/rtl/synth.log | grep -v -e 'ABC: Warning: The network is combinational' -e ' 0 warnings'; then \
		echo "rtl: Yosys warnings above are not explained in doc/logic.rst"; exit 1; fi
	@grep -m1 'cells$$' build/rtl/stat.txt
	@echo "rtl: rx_ctrl synthesised with no latch (build/rtl/)"

logic: $(VENV)/done
	$(PY) -m benches.logic

.PHONY: scan

# transistor margin scan: specified and stressed swings, three lane runs side by side
scan: $(VENV)/done
	$(PY) -m benches.scan --corner $(CORNER) --jobs 3

.PHONY: trace-doc

# one training run on the model at tt, every code change recorded
trace-doc: $(VENV)/done
	$(PY) -m tb.trace --corner tt --seed 1 --output doc/training_trace.png

.PHONY: bathtub-doc

# The model's bathtub at every corner, from the model bench on the extracted core (make extract
# first); SCAN=points.csv draws margin-scan points over it. Delete build/bathtub to rerun.
BATHTUBS := $(foreach corner,$(CORNERS),build/bathtub/$(corner).txt)

bathtub-doc: $(BATHTUBS)
	$(PY) -m model.bathtub $(BATHTUBS) $(if $(SCAN),--scan $(SCAN)) --output doc/bathtub.png

build/bathtub/%.txt: $(VENV)/done
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/rx.toml model --corner $*
	@mkdir -p build/bathtub
	cp build/signoff/rx.sim.model/spec/model/$*/bathtub.txt $@

.PHONY: flow

# rx_ctrl through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) -m flow.run
