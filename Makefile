# cadrung

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIG := signoff/cadrung.toml
CORNER ?= tt
TEMP ?=
SEED ?= 7
SAMPLES ?= 30

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LADDER_GDS := build/layout/cadrung_ladder.gds
BLOCKS := cadrung_buffer cadrung_bias cadrung_deglitch cadrung_hold cadrung_clamp
BLOCK_GDS := $(BLOCKS:%=build/layout/%.gds)
DRAWN := cadrung_ladder $(BLOCKS)
CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LOGIC_PORTS := CODE_9 CODE_8 CODE_7 CODE_6 CODE_5 CODE_4 CODE_3 CODE_2 CODE_1 CODE_0 PD CLK \
	t_6 t_5 t_4 t_3 t_2 t_1 t_0 b_6 b_5 b_4 b_3 b_2 b_1 b_0 en_bias en_buf unclamp READY DVDD DVSS
SIM_BENCHES := static function carry carry_low wakeup settling stability startup psrr spur active powerdown follower shifter sequencing

# Corner temperatures, as the locked corners give them
TEMP_tt := 27
TEMP_ss := -40
TEMP_ff := 85

.PHONY: all netlists logic codes flow sim mc test check crossings layout model datasheet clean

all: netlists logic

# Netlist the leaf schematics
netlists: $(NETLISTS) spice/cadrung_ladder.spice

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q "^\.subckt $* " $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }

spice/cadrung_ladder.spice: spice/gen_ladder.py layout/cadrung_ladder.tcl
	$(PYTHON) spice/gen_ladder.py $@

# Synthesise the logic to kit cells
logic: build/logic/cadrung_logic.spice

build/logic/cadrung_logic.spice: rtl/cadrung_logic.sv flow/synth.tcl flow/verilog_to_spice.py
	@mkdir -p $(@D)
	@echo "synthesise cadrung_logic"
	@OUT=$(@D) TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -c flow/synth.tcl
	$(PYTHON) flow/verilog_to_spice.py $(@D)/cadrung_logic.v $(CELLS_SPICE) $@ --ports "$(LOGIC_PORTS)"

# Place and route the logic with the kit's stock flow
flow: logic
	bash flow/run_flow.sh build/flow

# Run every bench at one corner
sim: netlists logic layout
	@if [ -z "$(TEMP_$(CORNER))" ]; then echo "make sim: unknown corner '$(CORNER)', use tt, ss or ff"; exit 2; fi
	signoff sim $(CONFIG) $(SIM_BENCHES) --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP))

# Mismatch on the ladder, one fixed draw of samples
mc: netlists logic layout
	signoff sim $(CONFIG) static --corner tt --samples $(SAMPLES) --seed $(SEED)

# The logic bench's test also runs the synthesised netlist
test: logic
	$(PYTHON) -m pytest -q tests

# Run every configuration side by side, then print each log in turn
check: netlists logic layout test
	@mkdir -p build/check build/signoff
	@status=0; pids=""; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config, log in build/check/$$name.log"; \
		git describe --always --dirty=+changes --abbrev=7 > build/signoff/$$name.revision; \
		signoff run $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/check/*.log; do echo "== $$log"; cat $$log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Run the corners that CI does not take, once
crossings: netlists logic layout
	signoff run crossings/cadrung_crossings.toml

# Write the CODE pin sources of the function and carry benches
codes: benches/function_codes.spi benches/carry_codes.spi benches/carry_low_codes.spi

benches/%_codes.spi: benches/gen_codes.py
	$(PYTHON) benches/gen_codes.py $* $@

# Draw the ladder unit array and the signal path's blocks, and extract each
layout: $(LADDER_GDS) $(BLOCK_GDS) $(DRAWN:%=build/layout/%.ext.spice)

$(LADDER_GDS): layout/cadrung_ladder.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "draw cadrung_ladder"
	@LADDER_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/cadrung_ladder.tcl < /dev/null > $(@D)/magic.log 2>&1 || { cat $(@D)/magic.log; exit 1; }
	@grep "^cadrung_ladder:" $(@D)/magic.log
	@test -s $@ || { cat $(@D)/magic.log; echo "make layout: magic wrote no $@"; exit 1; }

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "draw $*"
	@LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep "^$*:" $(@D)/$*.log | grep -v wrote
	@grep -q "^$*: .* 0 Magic DRC errors" $(@D)/$*.log || { echo "make layout: $* has Magic DRC errors"; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "make layout: magic wrote no $@"; exit 1; }

build/layout/%.ext.spice: build/layout/%.gds layout/extract.tcl
	@mkdir -p build/layout/extract
	@echo "extract $*"
	@LAYOUT_GDS=$(abspath $<) LAYOUT_CELL=$* LAYOUT_NETLIST=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract/$*.log 2>&1 || { cat build/layout/extract/$*.log; exit 1; }
	@grep -q "^\.subckt $* " $@ || { cat build/layout/extract/$*.log; echo "make layout: no subcircuit $* in $@"; exit 1; }

# Fit the error and noise model at one corner and compare it with the transistors
model: netlists logic layout
	@if [ -z "$(TEMP_$(CORNER))" ]; then echo "make model: unknown corner '$(CORNER)', use tt, ss or ff"; exit 2; fi
	signoff sim $(CONFIG) model --corner $(CORNER)

# Build the datasheet from each configuration's signoff run, running it where build/ holds none
datasheet: netlists logic layout
	$(PYTHON) -m cadrung.datasheet --simulate --out doc/datasheet.md

clean:
	rm -rf build
