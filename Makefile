# Stico build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := stico_bias stico_conveyor stico_core stico_comparator
NETLIST_DIR := build/netlist
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all deps netlists layout test channel-tt crossings signoff clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf
$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(NETLIST_DIR) $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

layout: build/layout/stico_core.gds

# draw the core with the kit's PCells
build/layout/stico_core.gds: layout/stico_core.py
	@mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/stico_core.py $@

deps:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps netlists
	python3 -m pytest -q tests

channel-tt: deps netlists
	signoff sim signoff/stico.toml channel --corner tt

crossings: deps netlists
	python3 benches/crossings.py --channel

signoff: netlists
	signoff run signoff/stico.toml

.PHONY: flow

# place and route the decimator with the stock flow
flow:
	python3 flow/run.py

clean:
	rm -rf build
