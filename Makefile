# shelteredsigma build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist clean
all: netlist

netlist: $(NETLISTS)

# xschem can exit 0 without a netlist, so check the subcircuit line
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/xschem/$*.log; rm -f $@; exit 1; }

clean:
	rm -rf build

# Self-test logic for ngspice's d_cosim
.PHONY: rtl test convert
all: rtl
rtl: build/rtl/selftest.vvp

build/rtl/selftest.vvp: $(wildcard rtl/*.sv)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: all
	tclsh tests/run.tcl

# The conversion is judged by its own rows, which must be met
convert: all
	@mkdir -p build
	@rm -rf build/convert
	@echo "convert: the dc bench at tt, about a quarter of an hour on one core; its progress follows"
	@signoff sim signoff/shelteredsigma.toml dc --corner tt --samples 0 --out build/convert >build/convert.log 2>&1 & \
	  pid=$$!; tail -n +1 -F --pid=$$pid build/convert/spec/dc/tt/command.log 2>/dev/null; wait $$pid; \
	  cat build/convert.log
	grep -q '^row dc_error_typ, met' build/convert.log
	grep -q '^row idd, met' build/convert.log
	grep -q '^row model_agreement, met' build/convert.log

# Model spectrum at typical, its parameters from the tt block runs, in about two minutes
.PHONY: spectrum
spectrum: all
	@mkdir -p build
	@rm -rf build/spectrum_run
	@echo "spectrum: the model bench at tt, a few minutes on one core; its progress follows"
	@signoff sim signoff/shelteredsigma.toml model --corner tt --samples 0 --out build/spectrum_run >build/spectrum.log 2>&1 & \
	  pid=$$!; tail -n +1 -F --pid=$$pid build/spectrum_run/spec/model/tt/command.log 2>/dev/null; wait $$pid; \
	  cat build/spectrum.log
	grep -q '^row sndr, met' build/spectrum.log

# Datasheet plots: the model at tt, its DC sweep, and the levels of the last make convert
PLOTS := build/plots
# SNDR of the loop alone, the model with its ideal defaults, over the model bench's records; then
# with the sampling phase's 2kT/Cs1 at tt alone (91.04 uV a cycle, the model bench's ktc_uv)
.PHONY: ideal-sndr
ideal-sndr:
	tclsh scripts/ideal_sndr.tcl build/ideal_sndr
	tclsh scripts/ideal_sndr.tcl build/ideal_sndr_ktc 91.04e-6

# Decimated samples across a chop_en change, on the model with a 2 mV offset and no noise
.PHONY: mode-change
mode-change: rtl
	tclsh scripts/mode_change.tcl build/mode_change

.PHONY: plots
plots: all build/convert.log $(PLOTS)/env/done
	signoff sim signoff/shelteredsigma.toml model --corner tt --samples 0 --out $(PLOTS)/model
	tclsh scripts/sweep.tcl $(PLOTS)/model/spec/model/tt $(PLOTS)/dc_sweep.txt
	$(PLOTS)/env/bin/python doc/plots.py $(PLOTS)/model/spec/model/tt $(PLOTS)/dc_sweep.txt build/convert/spec/dc/tt/command.log doc

build/convert.log:
	$(MAKE) convert

$(PLOTS)/env/done:
	python3 -m venv $(PLOTS)/env
	$(PLOTS)/env/bin/pip install -q matplotlib numpy
	touch $@

# Transistor-bench build of the logic: COUNT 256 and a 12-count (5%) window
rtl: build/rtl/selftest_bench.vvp
build/rtl/selftest_bench.vvp: rtl/selftest.sv
	@mkdir -p build/rtl
	iverilog -g2012 -P selftest.COUNT=256 -P selftest.WINDOW=12 -o $@ $<

# Crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: all
	tclsh crossings/run.tcl

# integ1 layout, drawn in a clean folder so that no stale generated cell is read back
.PHONY: layout
all: layout
layout: build/layout/integ1.gds

build/layout/integ1.gds: layout/integ1.tcl
	rm -rf build/layout/work
	mkdir -p build/layout/work
	cd build/layout/work && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/integ1.tcl >integ1.log 2>&1
	@test -s build/layout/work/integ1.gds || { tail -20 build/layout/work/integ1.log; exit 1; }
	mv build/layout/work/integ1.gds $@

# The extracted integ1 that the benches simulate: signoff's extraction of the drawn block (matched
# against the schematic), with its parallel fingers merged into one device each
.PHONY: extracted
all: extracted
extracted: build/layout/integ1_merged.spice

build/layout/integ1_merged.spice: build/layout/integ1.gds $(NETLISTS) spice/integ1.spice scripts/merge_parallel.tcl
	signoff extract signoff/integ1.toml -D extracted= integ1
	tclsh scripts/merge_parallel.tcl build/extracted/integ1.spice $@

# Picture of the drawn integ1 for the documents
.PHONY: picture
picture: build/layout/integ1.gds
	$(PYTHON_EXE) layout/picture.py build/layout/integ1.gds doc/integ1_layout.png

# Long runs outside CI; their results go into the design notes
.PHONY: reference selftest-inputs selftest-ss-cold selftest-product dc-slow-ramp dc-chop-mismatch chopper-residual
LONG := build/long

# Compare the relaxed simulator settings with reltol 1e-5 at a 1 ns step
reference: all
	tclsh scripts/reference.tcl tt ss_cold

# Self-test with the analog inputs tied to either rail through 1 kohm
$(LONG)/selftest_vss.sp: benches/selftest.sp
	@mkdir -p $(LONG)
	sed -e 's/^rinp_low inp 0 1G/rinp_low inp 0 1k/' -e 's/^rinn_low inn 0 1G/rinn_low inn 0 1k/' $< >$@
	@grep -q '^rinp_low inp 0 1k' $@ && grep -q '^rinn_low inn 0 1k' $@

$(LONG)/selftest_vdd.sp: benches/selftest.sp
	@mkdir -p $(LONG)
	sed -e 's/^rinp_high vdd inp 1G/rinp_high vdd inp 1k/' -e 's/^rinn_high vdd inn 1G/rinn_high vdd inn 1k/' $< >$@
	@grep -q '^rinp_high vdd inp 1k' $@ && grep -q '^rinn_high vdd inn 1k' $@

# Self-test deck with the product build of the logic: COUNT 1024 and a 30-count (3%) window
$(LONG)/selftest_product.sp: benches/selftest.sp
	@mkdir -p $(LONG)
	sed -e 's/^\.param period=488.28n count=256 bits=9$$/.param period=488.28n count=1024 bits=11/' \
	  -e 's|build/rtl/selftest_bench.vvp|build/rtl/selftest_product.vvp|' \
	  -e 's/^\* logic in Icarus, COUNT 256 and a 12-count (5%) window$$/* logic in Icarus, COUNT 1024 and a 30-count (3%) window/' $< >$@
	@grep -q '^\.param period=488.28n count=1024 bits=11$$' $@ && grep -q 'build/rtl/selftest_product.vvp' $@

build/rtl/selftest_product.vvp: rtl/selftest.sv
	@mkdir -p build/rtl
	iverilog -g2012 -P selftest.COUNT=1024 -P selftest.WINDOW=30 -o $@ $<

$(LONG)/long.toml: Makefile
	@mkdir -p $(LONG)
	printf '%s\n' 'include = "signoff/shelteredsigma.toml"' '' \
	  '[[bench]]' 'name = "selftest_vss"' 'deck = "$(LONG)/selftest_vss.sp"' 'minutes = 90' '' \
	  '[[bench]]' 'name = "selftest_vdd"' 'deck = "$(LONG)/selftest_vdd.sp"' 'minutes = 90' '' \
	  '[[bench]]' 'name = "selftest_product"' 'deck = "$(LONG)/selftest_product.sp"' 'minutes = 150' '' \
	  '[[bench]]' 'name = "dc_slow_ramp"' 'command = "env DC_RAMP=1e-3 tclsh benches/dc.tcl"' \
	  'cell = ["integ1", "integ2", "comparator", "clockgen", "bias", "chopclock"]' 'minutes = 150' '' \
	  '[[bench]]' 'name = "dc_unchopped"' 'command = "env DC_CHOP=0 tclsh benches/dc.tcl"' \
	  'cell = ["integ1", "integ2", "comparator", "clockgen", "bias", "chopclock"]' 'minutes = 150' '' \
	  '[[bench]]' 'name = "chopper"' 'command = "tclsh scripts/blocks.tcl chopper"' \
	  'cell = ["integ1", "integ2", "clockgen", "bias", "chopclock"]' 'minutes = 10' >$@

selftest-inputs: all $(LONG)/long.toml $(LONG)/selftest_vss.sp $(LONG)/selftest_vdd.sp
	signoff sim $(LONG)/long.toml selftest_vss --corner tt --samples 0 --out $(LONG)/vss
	signoff sim $(LONG)/long.toml selftest_vdd --corner tt --samples 0 --out $(LONG)/vdd

# Product self-test (COUNT 1024, 3% window) on the extracted block at tt, about 1.5 hours; the counts
# and the verdict go to $(LONG)/selftest_product.txt
selftest-product: all build/rtl/selftest_product.vvp $(LONG)/long.toml $(LONG)/selftest_product.sp
	signoff sim $(LONG)/long.toml selftest_product --corner tt --samples 0 --out $(LONG)/product | tee $(LONG)/selftest_product.log
	grep -E '(count_neg|count_zero|count_pos|level_neg|level_zero|level_pos|shifted_flag|pass)' $(LONG)/selftest_product.log >$(LONG)/selftest_product.txt
	cat $(LONG)/selftest_product.txt

# Self-test at slow process, -40 C and 1.62 V
selftest-ss-cold: all
	signoff sim signoff/shelteredsigma.toml selftest --corner ss_cold --samples 0 --out $(LONG)/selftest_ss_cold

# dc levels at ss_cold after a 1 ms supply ramp; the hold starts when the ramp ends
dc-slow-ramp: all $(LONG)/long.toml
	signoff sim $(LONG)/long.toml dc_slow_ramp --corner ss_cold --samples 0 --out $(LONG)/dc_slow_ramp

# dc levels of the three tt mismatch samples with the chopper toggling and resting, about an hour a run
dc-chop-mismatch: all $(LONG)/long.toml
	signoff sim signoff/shelteredsigma.toml dc --corner tt --samples 3 --out $(LONG)/dc_chopped
	signoff sim $(LONG)/long.toml dc_unchopped --corner tt --samples 3 --out $(LONG)/dc_unchopped

# Chopper's input-referred residual offset at each corner, a few clocked cycles each
chopper-residual: all $(LONG)/long.toml
	signoff sim $(LONG)/long.toml chopper --corner tt,ss_cold,ff_hot --samples 0 --out $(LONG)/chopper

# Overload: inp and inn at the rails (twice full scale) for 64 cycles with the chopper toggling, then
# -0.5 FS decoded as in the dc bench, at tt and ss_cold side by side, outside CI, on the extracted
# first integrator (OVERLOAD_FLAGS=--schematic runs every block from its schematic)
.PHONY: overload
OVERLOAD_FLAGS ?=

$(LONG)/overload.toml: Makefile
	@mkdir -p $(LONG)
	printf '%s\n' 'include = "signoff/shelteredsigma.toml"' '' \
	  '[[bench]]' 'name = "dc_overload"' "command = \"env DC_LEAD='2.0 64' DC_LEVELS=-0.5 tclsh benches/dc.tcl\"" \
	  'cell = ["integ1", "integ2", "comparator", "clockgen", "bias", "chopclock"]' 'minutes = 60' '' \
	  '[[bench]]' 'name = "dc_overload_control"' "command = \"env DC_LEAD='-0.5 64' DC_LEVELS=-0.5 tclsh benches/dc.tcl\"" \
	  'cell = ["integ1", "integ2", "comparator", "clockgen", "bias", "chopclock"]' 'minutes = 60' >$@

overload: all $(LONG)/overload.toml
	signoff sim $(LONG)/overload.toml dc_overload --corner tt,ss_cold -j 2 --samples 0 $(OVERLOAD_FLAGS) --out $(LONG)/overload | tee $(LONG)/overload.log
	tclsh scripts/overload_check.tcl $(LONG)/overload 1.5 tt ss_cold

# The same plan with the lead at -0.5 FS, no overload, at tt: what the loop decodes without one
.PHONY: overload-control
overload-control: all $(LONG)/overload.toml
	signoff sim $(LONG)/overload.toml dc_overload_control --corner tt --samples 0 $(OVERLOAD_FLAGS) --out $(LONG)/overload_control
