CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
BENCHES := ac noise thd supply loop startup settle function
FD_BENCHES := ac cm cm_loop loop noise thd supply settle function cmrr psrr

.PHONY: all rtl layout flow seq sim sim-fd settle-fd-mismatch test test-measure signoff pr-bench settle-mismatch settle-leak gmin thd-start crossings plots lock clean

all: rtl layout

rtl: build/rtl/lufba_seq.vvp

build/rtl/lufba_seq.vvp: rtl/lufba_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# sequencer reset test, the model's step refusal, then the self-checking bench around the model
seq:
	mkdir -p build/seq
	tclsh benches/seq/run.tcl > build/seq/seq.log; status=$$?; cat build/seq/seq.log; test $$status = 0
	grep -qx 'unknowns = 0' build/seq/seq.log
	grep -qx 'failures = 0' build/seq/seq.log

# the drawn core, from the kit's device generators
layout: build/layout/lufba_core.gds

build/layout/lufba_core.gds: $(wildcard layout/*.tcl)
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lufba_core.tcl </dev/null
	test -s $@

# the sequencer through the stock OpenROAD flow on sky130hd, into build/flow
flow:
	tclsh flow/lufba_seq.tcl

# the whole amplifier at the typical corner, bench by bench
sim: rtl layout
	for bench in $(BENCHES); do $(SIGNOFF) sim signoff/lufba.toml $$bench --corner tt || exit 1; done

# the fully differential amplifier at the typical corner, bench by bench, without mismatch samples
sim-fd: rtl
	for bench in $(FD_BENCHES); do $(SIGNOFF) sim signoff/lufba_fd.toml $$bench --corner tt --samples 0 || exit 1; done

# the FD settle at codes 0 and 15 over 24 mismatch samples at tt, where the OTA's offset must stay stored on
# C2 through the fast settle; longer than CI allows
settle-fd-mismatch: rtl
	$(SIGNOFF) sim -j 8 signoff/lufba_fd.toml settle --corner tt --samples 24 --at code=0,15

test: rtl layout test-measure signoff

test-measure:
	tclsh tests/measure/run.tcl

# every configuration, whole; the last line of each run is its verdict
signoff: rtl layout
	cat signoff/pending
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# pseudo-resistor block bench at the typical and both extreme corners
pr-bench:
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/lufba.toml pr_block --corner $$corner || exit 1; done

# settle at code 0 over 24 mismatch samples at tt, longer than CI allows
settle-mismatch: rtl
	$(SIGNOFF) sim signoff/lufba.toml settle --corner tt --samples 24 --at code=0

# the leakage benches at one and two decades less gmin, the others at one, into doc/records/gmin.txt
gmin: rtl
	tclsh scripts/gmin.tcl

# the thd bench from its settled start, with klu, and from the earlier start, into doc/records/thd_start.txt
thd-start: rtl layout
	tclsh scripts/thd_start.tcl

# the leakage-difference settle case at the hot corners that CI leaves out for its time
settle-leak: rtl layout
	for corner in ff_hot fs_hot; do \
	    $(SIGNOFF) sim signoff/lufba.toml settle_leak --corner $$corner || exit 1; \
	done

# shortest block benches and the ac bench at the crossings that the ranges allow, once, outside CI;
# each corner's figures land in build/crossings/CORNER.log, failures too
CROSSINGS := fs_low_hot sf_cold fs_cold sf_hot ff_low_hot ff_cold ss_high_hot
CROSSING_BENCHES := pr_block ota_ac bias_dc idac_dc fsw_leak ac

crossings: rtl layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    ( for bench in $(CROSSING_BENCHES); do \
	        $(SIGNOFF) sim signoff/crossings/lufba_crossings.toml $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$corner.$$bench || echo "crossings: $$bench failed at $$corner"; \
	      done ) > build/crossings/$$corner.log 2>&1 & \
	done; wait
	grep -h "failed at" build/crossings/*.log || true

# records too long for CI, from the model with its parameters from the model bench at each corner;
# each writes its table to doc/records, a failed corner as failed
.PHONY: model-codes model-thd

model-codes: rtl layout
	tclsh scripts/model_records.tcl codes doc/records/model_codes.txt

model-thd: rtl layout
	tclsh scripts/model_records.tcl thd doc/records/model_thd.txt

# the datasheet's curves, from their own runs, into doc/plots; the model's curves come from doc/records
PLOT_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
PLOT_CORNERS := tt ss_cold fs_hot
PYTHON_EXE ?= python3

plots: rtl layout
	mkdir -p build/plots doc/plots
	# the sweeps' rows judge every code and amplitude against the limits of their own, so a sweep's status is
	# not the plot's; plots.tcl fails on any run output that is missing
	for corner in $(PLOT_CORNERS); do \
	    $(SIGNOFF) sim -j 3 signoff/lufba.toml ac --corner $$corner --at code=$(PLOT_CODES) --samples 0 \
	        --out build/plots/ac_codes_$$corner; \
	done; true
	$(SIGNOFF) sim -j 3 signoff/lufba.toml noise --corner tt --samples 0 --out build/plots/noise_tt
	$(SIGNOFF) sim -j 3 signoff/lufba.toml settle --corner tt --samples 0 --out build/plots/settle_tt
	-$(SIGNOFF) sim -j 3 signoff/lufba.toml thd --corner tt --at vpk=0.01,0.03,0.06,0.1 --samples 0 --out build/plots/thd_tt
	tclsh scripts/plots.tcl build/plots doc/records doc/plots
	$(PYTHON_EXE) scripts/layout_plot.py build/layout/lufba_core.gds \
	    $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/plots/core.png

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
