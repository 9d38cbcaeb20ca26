CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
BENCHES := ac noise thd supply loop startup settle function

.PHONY: all rtl layout sim test test-measure signoff pr-bench settle-mismatch gmin crossings lock clean

all: rtl layout

rtl: build/rtl/lufba_seq.vvp

build/rtl/lufba_seq.vvp: rtl/lufba_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the drawn core, from the kit's device generators
layout: build/layout/lufba_core.gds

build/layout/lufba_core.gds: $(wildcard layout/*.tcl)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lufba_core.tcl </dev/null
	test -s $@

# the whole amplifier at the typical corner, bench by bench
sim: rtl layout
	for bench in $(BENCHES); do $(SIGNOFF) sim signoff/lufba.toml $$bench --corner tt || exit 1; done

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

# code 0 corner and settle time with one decade less gmin
gmin: rtl
	tclsh scripts/gmin.tcl

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
