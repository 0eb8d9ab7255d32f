# Crabgap build

YOSYS ?= yosys
TCLSH ?= tclsh
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF ?= signoff

.PHONY: all build seq core layout pex layout-png wake rules flow test clean

# make: build everything, then the typical wake-up
all: build wake

# Everything that is built from source, with no simulation (CI's build step)
build: seq core layout pex

# Sequencer as kit std cells
seq: build/crabgap_seq.spice

build/crabgap_seq.blif: rtl/crabgap_seq.sv rtl/seq_synth.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/crabgap_seq.yosys.log -c rtl/seq_synth.tcl

build/crabgap_seq.spice: build/crabgap_seq.blif rtl/seq_spice.tcl
	$(TCLSH) rtl/seq_spice.tcl $< $@

# The core netlist is typed out by its generator; a stale copy fails here
core:
	$(TCLSH) circuit/crabgap_core.tcl
	git diff --exit-code -- circuit/crabgap_core.spice

# Drawn leaves: every layout/crabgap_*.tcl is a Magic script that writes build/layout/NAME.gds.
# rppd gets its EXTBlock afterwards since Magic leaves it out.
DRAWN = $(patsubst layout/%.tcl,%,$(wildcard layout/crabgap_*.tcl))

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.magic.log 2>&1 \
	  || { tail -20 build/layout/$*.magic.log; exit 1; }
	grep -q "^$*:" build/layout/$*.magic.log || { tail -20 build/layout/$*.magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# The netlist that the configurations simulate for a drawn leaf with resistors (its extracted
# key): Magic's extraction as signoff extract writes it from layout/magic_extract.toml (which
# has no extracted key), with each resistor body's capacitance moved to its terminals and
# selft=0 on the npn13G2, as in the schematic (layout/pex.tcl). The body nodes come from our
# own flat extraction (layout/flat_ext.tcl). crabgap_core.toml's pex check matches the
# core's to the schematic.
PEX = crabgap_core

pex: $(PEX:%=build/layout/%.pex.spice)

.SECONDARY: $(PEX:%=build/layout/%_flat.ext)

build/layout/%_flat.ext: build/layout/%.gds layout/flat_ext.tcl
	rm -f $@
	CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/flat_ext.tcl </dev/null >build/layout/$*.flat_ext.log 2>&1 \
	  || { tail -20 build/layout/$*.flat_ext.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.flat_ext.log; exit 1; }

build/layout/%.pex.spice: build/layout/%.gds build/layout/%_flat.ext layout/pex.tcl layout/magic_extract.toml
	rm -f $@ build/extracted/$*.spice
	$(SIGNOFF) extract layout/magic_extract.toml $* >build/layout/$*.extract.log 2>&1 \
	  || { cat build/layout/$*.extract.log; exit 1; }
	cp build/extracted/$*.spice build/layout/$*.magic.spice
	$(TCLSH) layout/pex.tcl build/layout/$*.magic.spice build/layout/$*_flat.ext $@

# Pictures of the drawn leaves for the docs, each sized to its own aspect
PNG_SIZE_crabgap_core = 800 860
PNG_SIZE_crabgap_buf = 800 320
PNG_SIZE_crabgap_ota = 600 230
PNG_SIZE_crabgap_startup = 800 345
PNG_SIZE_crabgap_trim = 900 140
PNG_SIZE_crabgap_buf1v0 = 800 508

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ $(PNG_SIZE_$*)

wake: seq
	$(SIGNOFF) sim signoff/crabgap.toml wake --corner tt

# Own measurement of LU.b and the wide-metal spacing on every drawn leaf
rules: layout
	status=0; for cell in $(DRAWN); do \
	  $(TCLSH) layout/own_rules.tcl build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

# Sequencer through the kit's stock OpenROAD flow, with its routing and slack figures
flow:
	mkdir -p build/flow
	$(TCLSH) flow/crabgap_seq.tcl build/flow

# Script tests, the own rule check of every drawn leaf, then sign-off of every configuration
# side by side (the leaves' short runs fill the cores that the macro's wakes leave idle),
# each configuration's output after the other, then what is still open
test: seq layout pex
	$(TCLSH) tests/all.tcl
	$(MAKE) --no-print-directory rules
	$(TCLSH) tests/seq_spice_test.tcl
	mkdir -p build/test
	configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in $$configs; do \
	  name=$$(basename $$config .toml); \
	  { $(SIGNOFF) run $$config >build/test/$$name.log 2>&1; echo $$? >build/test/$$name.status; } & \
	done; \
	wait; \
	status=0; for config in $$configs; do \
	  name=$$(basename $$config .toml); \
	  cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Crossings of process, supply and temperature that CI does not run. Every run has its own
# folder under build/crossings, so make -j runs targets side by side.
CROSSINGS = ss_cold_hv ff_hot_lv ss_hot ff_cold ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES = tc coreloop bufloop line psrr startup tc1v0 line1v0 psrr1v0 bufloop1v0
WAKE_CROSSINGS = ss_hot ff_hot_wcs

crossings: $(CROSSING_BENCHES:%=crossings-%)
	$(TCLSH) corners/crossings.tcl table

$(CROSSING_BENCHES:%=crossings-%): crossings-%: seq
	$(TCLSH) corners/crossings.tcl run $* $(CROSSINGS)

$(WAKE_CROSSINGS:%=wake-crossing-%): wake-crossing-%: seq
	$(TCLSH) corners/crossings.tcl run wake $*

wake-crossings: $(WAKE_CROSSINGS:%=wake-crossing-%)

crossings-table:
	$(TCLSH) corners/crossings.tcl table

# Open runs of doc/design_review.rst
DR3_CORNERS = ss_cold ff_hot
DR8_CODES = 0 31
DR9_BENCHES = tc_split wake

dr3: $(DR3_CORNERS:%=dr3-%)
$(DR3_CORNERS:%=dr3-%): dr3-%: seq
	$(TCLSH) corners/crossings.tcl run startup_forced $*

DR8_CORNERS = $(foreach code,$(DR8_CODES),ss_cold_code$(code) ff_hot_code$(code))

dr8: $(DR8_CORNERS:%=dr8-%)
$(DR8_CORNERS:%=dr8-%): dr8-%: seq
	$(TCLSH) corners/crossings.tcl run wake $*

dr9: $(DR9_BENCHES:%=dr9-%)
$(DR9_BENCHES:%=dr9-%): dr9-%: seq
	$(TCLSH) corners/crossings.tcl run $* ff_hot_vddd_low

# Mismatch at tt, 300 fixed-seed samples a bench, outside CI. trim gives the errors of both
# outputs. signoff sim takes every core unless told, so each bench gets MC_JOBS.
MC_BENCHES = tc trim psrr
MC_JOBS ?= 1

.PHONY: crossings crossings-table wake-crossings dr3 dr8 dr9 mc \
	$(CROSSING_BENCHES:%=crossings-%) $(WAKE_CROSSINGS:%=wake-crossing-%) \
	$(DR3_CORNERS:%=dr3-%) $(DR8_CORNERS:%=dr8-%) $(DR9_BENCHES:%=dr9-%) $(MC_BENCHES:%=mc-%)

mc: $(MC_BENCHES:%=mc-%)
	$(TCLSH) corners/mc_table.tcl build/mc $(MC_BENCHES)

$(MC_BENCHES:%=mc-%): mc-%: seq
	mkdir -p build/mc
	{ echo "command: $(SIGNOFF) sim -j $(MC_JOBS) --out build/mc/$* signoff/crabgap.toml $* --corner tt --samples 300"; \
	  echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > build/mc/$*.log
	$(SIGNOFF) sim -j $(MC_JOBS) --out build/mc/$* signoff/crabgap.toml $* --corner tt --samples 300 >> build/mc/$*.log 2>&1; \
	  echo "exit: $$?" >> build/mc/$*.log

# Datasheet records from the real-number model, outside CI: VREF over every trim code and
# the supply range, and two wakes, at each corner (CSV files in build/model)
MODEL_CORNERS = tt ss_cold ff_hot

# The datasheet's plots in doc/plots (plots/plots.tcl), from the extracted core and the model;
# gnuplot comes from Debian's gnuplot-nox
.PHONY: plots
plots: model-records
	command -v gnuplot >/dev/null 2>&1 || apt-get install -y gnuplot-nox
	$(TCLSH) plots/plots.tcl build/model

.PHONY: model-records
model-records: pex
	$(TCLSH) model/records.tcl build/model $(MODEL_CORNERS)

clean:
	rm -rf build
