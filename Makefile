# caudal-cycle build: netlists of the leaf cells, the sequencer for d_cosim

PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl clean seq-tb seq-reset check test demo
all: netlists rtl

netlists: $(NETLISTS)

# xschem comments out the top .subckt line; restore it so hand SPICE can include the cell
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

clean:
	rm -rf build

# own tests, then the sign-off of every configuration, then the open items
test:
	tclsh tests/run.tcl

check: all test
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the four DC inputs and both test modes on transistors at typical
demo: all
	signoff sim signoff/caudal-cycle.toml adc --corner tt

# sequencer for the d_cosim benches
rtl: build/rtl/adc_seq.vvp

build/rtl/adc_seq.vvp: rtl/caudal_seq.sv benches/adc_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s adc_seq -o $@ $^

# sequencer testbenches in Icarus
seq-tb: build/rtl/seq_tb.vvp
	vvp -n $<

seq-reset: build/rtl/seq_reset.vvp
	vvp -n $<

build/rtl/seq_tb.vvp: rtl/caudal_seq.sv benches/seq_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s seq_tb -o $@ $^

build/rtl/seq_reset.vvp: rtl/caudal_seq.sv benches/seq_reset.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s seq_reset -o $@ $^

# sequencer layout through the stock flow
include flow/flow.mk

# OTA layout: Magic draws it, then EXTBlock goes over the rppd resistors
.PHONY: layout
all: layout
layout: build/gds/ota.gds

build/gds/ota.gds: layout/ota.tcl layout/extblock.py
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl < /dev/null > build/gds/ota.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# picture of the drawn OTA for the documentation (committed)
.PHONY: ota-png
ota-png: build/gds/ota.gds
	$(PYTHON_EXE) doc/ota_png.py $< doc/ota.png
