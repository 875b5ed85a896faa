# riolock build and benches

PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlist sim loop test signoff clean

all: netlist

netlist:
	$(PYTHON) -m riolock.netlist --all

sim: netlist
	$(PYTHON) -m riolock.sim $(DECK) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/riolock.toml

clean:
	rm -rf build
