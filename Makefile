# caudal-cycle build: netlists of the leaf cells, the sequencer for d_cosim

PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl clean seq-tb seq-reset check test demo sweep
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
rtl: build/rtl/adc_seq.vvp build/rtl/adc_seq_free.vvp

build/rtl/adc_seq.vvp: rtl/caudal_seq.sv benches/adc_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s adc_seq -o $@ $^

build/rtl/adc_seq_free.vvp: rtl/caudal_seq.sv benches/adc_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DRAMPED_START -s adc_seq -o $@ $^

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

# drawn cells: one Magic script each under layout/
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/gds/caparray.gds build/gds/ota.gds
all: layout

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }

# Magic writes the rppd resistors of the OTA without EXTBlock, which is added afterwards
build/gds/ota.gds: layout/ota.tcl layout/extblock.py
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null >build/gds/ota.log 2>&1 || { tail -20 build/gds/ota.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/ota.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Magic extracts every finger as a device of its own; merged, the OTA simulates about four times faster
layout: build/extracted/ota_merged.spice
build/extracted/ota_merged.spice: build/gds/ota.gds build/xschem/ota.spice scripts/merge_fingers.tcl
	signoff extract layout/extract.toml ota
	tclsh scripts/merge_fingers.tcl build/extracted/ota.spice $@

# pictures of the drawn cells for the documentation (committed)
.PHONY: pictures
pictures: build/gds/ota.gds build/gds/caparray.gds
	$(PYTHON_EXE) doc/ota_png.py build/gds/ota.gds doc/ota.png
	$(PYTHON_EXE) doc/caparray_png.py

# each block's shortest bench at the crossings of the specification's ranges (outside CI)
CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := bias_start switch_ron ota_stab ota_settle stage_offset pre_stab cmp_offset cmp_history

.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/caudal-cycle-crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.txt 2>&1; \
	  grep -E "^$$bench|^row" build/crossings/$$bench.$$corner.txt; \
	done; done

# the whole converter at ss over 5 mismatch samples (outside CI)
.PHONY: mismatch
mismatch: all
	@mkdir -p build
	signoff sim signoff/mismatch/caudal-cycle-mismatch.toml adc --corner ss --samples 5 -j 4 \
	  --out build/mismatch > build/mismatch.txt 2>&1; status=$$?; cat build/mismatch.txt; exit $$status

# the whole converter at fast transistors and 105 C at both supply ends: the four DC inputs, the
# test modes and the centres of codes 10 and 1013 (outside CI)
.PHONY: hot
hot: all
	@mkdir -p build
	signoff sim signoff/hot/caudal-cycle-hot.toml adc --corner ff_hot,ff_hot_low -j 8 \
	  --out build/hot > build/hot.txt 2>&1; status=$$?; grep -E "^row" build/hot.txt; exit $$status

# DC inputs over the range, both sides of mid-scale and of the quarter-scale transitions, and
# both test modes, on the adc bench of CI at tt and ss_cold (outside CI)
SWEEP_CORNERS := tt,ss_cold
SWEEP_VIN := -0.49,-0.4,-0.35,-0.3,-0.2504,-0.2496,-0.15,-0.1,-0.05,-0.0004,0.0004,0.05,0.1,0.15,0.2496,0.2504,0.35,0.4,0.49

.PHONY: sweep ramp
sweep: all
	-signoff sim signoff/caudal-cycle.toml adc -j 4 --corner $(SWEEP_CORNERS) --out build/sweep/dc --at tm=0 --at vin=$(SWEEP_VIN)
	-signoff sim signoff/caudal-cycle.toml adc -j 4 --corner $(SWEEP_CORNERS) --out build/sweep/short --at tm=1 --at vin=0.3
	-signoff sim signoff/caudal-cycle.toml adc -j 4 --corner $(SWEEP_CORNERS) --out build/sweep/ref --at tm=2 --at vin=-0.3
	tclsh scripts/adc_sweep.tcl build/sweep

# one conversion at every corner from the sequencer's own reset and hold (outside CI)
ramp: all
	-signoff sim signoff/sweep/caudal-cycle-sweep.toml adc_ramp -j 4 --out build/ramp/dc --at tm=0 --at vin=0.0034
	tclsh scripts/adc_sweep.tcl build/ramp
