# Stico build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := stico_bias stico_conveyor stico_core stico_comparator
NETLIST_DIR := build/netlist
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
DECIMATOR_DIR := build/decimator

.PHONY: all deps netlists layout test channel-long overload crossings crossings-channel signoff clean decimator-netlist

all: netlists

netlists: $(NETLISTS) decimator-netlist

# netlist one leaf
$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(NETLIST_DIR) $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

decimator-netlist: $(DECIMATOR_DIR)/stico_sinc2.spice

# synthesise the decimator on the kit's typical cells
$(DECIMATOR_DIR)/stico_sinc2.json: rtl/stico_sinc2.sv
	@mkdir -p $(DECIMATOR_DIR)
	yosys -q -l $(DECIMATOR_DIR)/synth.log -p "read_liberty -lib $(STDCELL_LIB); read_slang $<; synth -top stico_sinc2 -flatten; \
		dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); opt_clean -purge; \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		check -assert; stat -liberty $(STDCELL_LIB); write_json $@"

# write it as a subcircuit of the kit's transistor-level cells
$(DECIMATOR_DIR)/stico_sinc2.spice: $(DECIMATOR_DIR)/stico_sinc2.json benches/decimator_netlist.py
	python3 benches/decimator_netlist.py $< $(STDCELL_SPICE) $@

layout: $(CELLS:%=build/layout/%.gds)

# draw one leaf with the kit's PCells
build/layout/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/$*.py $@

deps:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps netlists
	python3 -m pytest -q tests

# the channel's 256-cycle steps at one corner
CORNER ?= tt
channel-long: deps netlists layout
	signoff sim signoff/stico.toml channel_long --corner $(CORNER) --out build/signoff/channel_long_$(CORNER)

# the overload steps at one corner
overload: deps netlists layout
	signoff sim signoff/stico.toml overload --corner $(CORNER) --out build/signoff/overload_$(CORNER)

# the block benches at the crossings, and the channel steps there too
crossings: deps netlists layout
	python3 benches/crossings.py

crossings-channel: deps netlists layout
	python3 benches/crossings.py --channel

signoff: netlists
	signoff run signoff/stico.toml

.PHONY: flow

# place and route the decimator with the stock flow
flow:
	python3 flow/run.py

clean:
	rm -rf build
