# riolock build and benches

PYTHON ?= python3
CORNER ?= tt
PYTHON_EXE ?= python3

.PHONY: all setup netlist sim loop buffer mismatch logic flow layout-plot monitor-offset ripple phase-noise regulator-sheet datasheet wire-loads test signoff clean

all: netlist

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

netlist:
	$(PYTHON) -m riolock.netlist --all

sim: netlist
	$(PYTHON) -m riolock.sim $(DECK) --corner $(CORNER)

loop: netlist
	$(PYTHON) -m riolock.bench_loop --corner $(CORNER) --plot build/loop/lock_$(CORNER).png

buffer: netlist
	$(PYTHON) -m riolock.bench_buffer --corner $(CORNER)

mismatch: netlist
	$(PYTHON) -m riolock.bench_mismatch --corner $(CORNER)

logic:
	$(PYTHON) -m riolock.bench_logic

flow:
	$(PYTHON) -m riolock.bench_flow

layout-plot:
	$(PYTHON_EXE) flow/plot_layout.py

monitor-offset: netlist
	$(PYTHON) -m riolock.monitor_offset --corner $(CORNER)

ripple: netlist
	$(PYTHON) -m riolock.ripple --corner $(CORNER) $(RIPPLE_OPTIONS)

phase-noise:
	$(PYTHON) -m riolock.plots --phase-noise build/blocks/$(CORNER)/phase_noise.txt --out doc/plots/phase_noise_$(CORNER).png

regulator-sheet: netlist
	$(PYTHON) -m riolock.regulator_sheet --corner $(CORNER) --seeds 1-10
	$(PYTHON) -m riolock.plots --regulator-loop build/regulator_sheet/$(CORNER)/loop_gain.txt --out build/regulator_sheet/$(CORNER)/regulator_loop_gain.png

datasheet:
	$(PYTHON) -m riolock.datasheet build/signoff/riolock/report.json $(DATASHEET_OPTIONS)

wire-loads: netlist
	$(PYTHON) -m riolock.wire_loads --run $(WIRE_LOAD_OPTIONS)

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/riolock.toml

clean:
	rm -rf build
