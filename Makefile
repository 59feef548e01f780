# celadon-ladder

SHELL := /bin/bash
TCLSH ?= tclsh
IVERILOG ?= iverilog
CONFIG := signoff/ladder.toml
CORNER ?= tt

.PHONY: all run build rtl gds extracted lef plot synth trim test unit signoff trim-mismatch crossings layout-rules plots datasheet-table clean

all: run

run: build
	signoff sim $(CONFIG) trim --corner $(CORNER)

build: rtl gds extracted lef

rtl: build/rtl/counter.vvp

build/rtl/counter.vvp: rtl/counter.sv rtl/counter_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ rtl/counter_cosim.sv rtl/counter.sv

BANKS := c1 c2 c3 c4 c5 a13 a31 a35 a53
NETWORKS := net1 net2 net3 net4 net5

# The kit's PCell library writes its preprocessed modules to one fixed name in the temporary
# folder and deletes them after loading, so two KLayout runs at once (faults build in parallel)
# can lose each other's file. Each run gets a folder of its own.
KLAYOUT = mkdir -p $(CURDIR)/build/tmp/$(notdir $@) && TMPDIR=$(CURDIR)/build/tmp/$(notdir $@) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

# the support blocks, each drawn by a script of its own like the op-amp
SUPPORT := bias comparator testsw

gds: build/gds/opamp.gds $(BANKS:%=build/gds/capbank_%.gds) $(NETWORKS:%=build/gds/%.gds) $(SUPPORT:%=build/gds/%.gds)

$(addprefix build/gds/,$(addsuffix .gds,opamp $(SUPPORT))): build/gds/%.gds: layout/%.py circuits/%.spice
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r $< -rd output=$@

# one trim bank cell per file, sizes read from the generated netlist
build/gds/capbank_%.gds: layout/capbank.py circuits/capbank.spice
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r layout/capbank.py -rd name=$* -rd output=$@

# one integrator network per file, sizes read from the generated netlists, banks placed from capbank.py
build/gds/net%.gds: layout/network.py layout/capbank.py circuits/network.spice circuits/capbank.spice
	mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r layout/network.py -rd cell=net$* -rd output=$@

# LEF views, written by Magic from each block's GDS with the pins of its subcircuit
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEF_CELLS := opamp $(BANKS:%=capbank_%) $(NETWORKS) $(SUPPORT)
lef: $(LEF_CELLS:%=build/lef/%.lef)

build/lef/%.lef: SPICE = circuits/$*.spice
build/lef/capbank_%.lef: SPICE = circuits/capbank.spice
build/lef/net%.lef: SPICE = circuits/network.spice
build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	mkdir -p $(dir $@)
	CELL=$* GDS=$< SPICE=$(SPICE) LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$*.log 2>&1 \
		|| { cat build/lef/$*.log; exit 1; }
	test -s $@

# Magic's extraction, reduced for the filter's benches
extracted: build/extracted/opamp_reduced.spice $(NETWORKS:%=build/extracted/%_reduced.spice) \
	$(SUPPORT:%=build/extracted/%_reduced.spice)

build/extracted/opamp_reduced.spice: build/gds/opamp.gds circuits/opamp.spice layout/reduce_netlist.tcl
	signoff extract signoff/opamp.toml opamp
	$(TCLSH) layout/reduce_netlist.tcl build/extracted/opamp.spice $@

build/extracted/net%_reduced.spice: build/gds/net%.gds circuits/network.spice circuits/capbank.spice layout/reduce_netlist.tcl
	signoff extract signoff/network.toml net$*
	$(TCLSH) layout/reduce_netlist.tcl build/extracted/net$*.spice $@

$(SUPPORT:%=build/extracted/%_reduced.spice): build/extracted/%_reduced.spice: build/gds/%.gds circuits/%.spice layout/reduce_netlist.tcl
	signoff extract signoff/$*.toml $*
	$(TCLSH) layout/reduce_netlist.tcl build/extracted/$*.spice $@

# pictures for the README and the datasheet: the op-amp, a network, a bank and the support blocks
PICTURES := opamp net5 capbank_c5 bias comparator testsw
plot: $(PICTURES:%=build/gds/%.gds)
	for cell in $(PICTURES); do \
		klayout -zz -r layout/plot.py -rd source=build/gds/$$cell.gds -rd output=doc/$${cell}_layout.png \
			-rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; \
	done

synth:
	$(TCLSH) scripts/synth.tcl

# make trim COUNT=N TARGET=HZ [MODE=2m|10m]; 2m unless the command line gives MODE (the environment does not)
MODE := 2m
trim:
	@$(TCLSH) scripts/trim.tcl "$(COUNT)" "$(TARGET)" "$(MODE)"

# LU.b and wide-metal spacing measured by our own script, on every drawn block
LAYOUTS := build/gds/opamp.gds $(BANKS:%=build/gds/capbank_%.gds) $(NETWORKS:%=build/gds/%.gds) $(SUPPORT:%=build/gds/%.gds)
layout-rules:
	@test -n "$(PYTHON_EXE)" || { echo "layout-rules: PYTHON_EXE is not set" >&2; exit 2; }
	@for gds in $(LAYOUTS); do \
		test -f $$gds || { echo "layout-rules: $$gds is missing" >&2; exit 2; }; \
		echo "$$gds:"; $(PYTHON_EXE) layout/layout_rules.py $$gds || exit 1; \
	done

unit: build
	$(TCLSH) tests/all.tcl

signoff: build
	signoff run $(CONFIG)

# The project's tests, our layout rules, the sign-off of every configuration, then what stays open.
# The filter's sign-off is the longest part of CI and starts first, in the background. The tests
# and the smaller configurations run beside it on two cores, so that the trim bench, which sets
# the filter's length, keeps a core of its own. Each configuration's log is printed at the end.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FILTER_CONFIG := signoff/ladder.toml

test: build
	@set -o pipefail; mkdir -p build; rm -f build/layout_rules.log; \
	signoff run $(FILTER_CONFIG) > build/signoff-$$(basename $(FILTER_CONFIG) .toml).log 2>&1 & filter=$$!; \
	$(TCLSH) tests/all.tcl | tee build/unit.log; \
	read passed failed < <(sed -n 's/^\([0-9]*\) passed, \([0-9]*\) failed$$/\1 \2/p' build/unit.log | tail -1); \
	if [ -z "$$passed" ]; then passed=0; failed=1; fi; \
	for gds in $(LAYOUTS); do \
		if [ -n "$(PYTHON_EXE)" ] && $(PYTHON_EXE) layout/layout_rules.py $$gds 2>&1 | tee -a build/layout_rules.log; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	for config in $(filter-out $(FILTER_CONFIG),$(CONFIGS)); do \
		if signoff run -j 2 $$config > build/signoff-$$(basename $$config .toml).log 2>&1; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	done; \
	if wait $$filter; then passed=$$((passed + 1)); else failed=$$((failed + 1)); fi; \
	for config in $(CONFIGS); do cat build/signoff-$$(basename $$config .toml).log; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	echo "$$passed passed, $$failed failed"; \
	[ "$$failed" -eq 0 ]

# Outside CI: the crossings of the specification's ranges, each block's shortest bench and the whole trim bench;
# the stability bench runs one mode a run, so it gets both
CROSSINGS := ff_hot_low,ss_hot_bcs,ff_wcs,ss_cold_bcs
# The networks' resistance and bank rows hold at tt alone, so they print as missed at the
# crossings, and make goes on past them; their ratio rows are read from the log.
crossings: build
	signoff sim benches/crossings_banks.toml capbank_ac --corner $(CROSSINGS)
	-signoff sim benches/crossings_networks.toml network --corner $(CROSSINGS)
	for bench in comparator_tran stability release testsw_loop power noise mode_ratio thd_10m mode_switch trim; do \
		at=; if [ $$bench = stability ]; then at="--at band10=0,1"; fi; \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) $$at || exit 1; \
	done

# Outside CI: the whole circuit with three fixed-seed mismatch samples at each corner
trim-mismatch: build
	signoff sim $(CONFIG) trim --samples 3 --corner tt,ss_cold,ss_hot,ff_cold

# Datasheet plots from the long records; matplotlib in a venv of its own
PLOT_PYTHON := build/plot-venv/bin/python
$(PLOT_PYTHON):
	python3 -m venv build/plot-venv
	build/plot-venv/bin/pip install -q matplotlib

plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots/plots.py doc/plots

# The datasheet's table from the last sign-off run (make test or make signoff first); RUN names it
datasheet-table:
	$(TCLSH) doc/datasheet_table.tcl doc/datasheet.md "$(RUN)"

clean:
	rm -rf build

# Outside CI: long records on the transistors with the extracted op-amp, kept in doc/records
RECORDS := build/records
# cores for the four-corner records; make record-trim-range RECORD_JOBS=2 on a smaller machine
RECORD_JOBS := 4
THD_BENCHES := thd_500k_150m thd_500k_300m thd_500k_450m thd_500k_600m \
	thd_100k_300m thd_300k_300m thd_1m_300m thd_1m5_300m thd_1m9_300m
.PHONY: records record-response record-noise record-thd record-thd-10m record-trim-law record-trim-range record-offset

records: record-response record-noise record-thd record-thd-10m record-trim-law record-trim-range record-offset

record-response: build
	signoff sim $(CONFIG) trim --corner tt,ss_cold,ss_hot,ff_cold -j $(RECORD_JOBS) --out $(RECORDS)/response
	$(TCLSH) doc/records/records.tcl response $(RECORDS)/response doc/records

record-noise: build
	signoff sim $(CONFIG) noise --corner tt --out $(RECORDS)/noise
	$(TCLSH) doc/records/records.tcl noise $(RECORDS)/noise doc/records

record-thd: build
	signoff sim benches/records.toml $(THD_BENCHES) --corner tt -j 2 --out $(RECORDS)/thd
	$(TCLSH) doc/records/records.tcl thd $(RECORDS)/thd doc/records

# THD of the 10 MHz mode at 2.5 MHz over four amplitudes (peak differential) at tt
record-thd-10m: build
	signoff sim $(CONFIG) thd_10m --corner tt --at tone=0.15,0.3,0.45,0.6 -j $(RECORD_JOBS) --out $(RECORDS)/thd_10m
	$(TCLSH) doc/records/records.tcl thd_10m $(RECORDS)/thd_10m doc/records

# f3dB at every code on the transistors at tt, and the trim law's fixed term fitted to it
record-trim-law: build
	signoff sim benches/records.toml trim_law --corner tt --out $(RECORDS)/trim_law
	$(TCLSH) doc/records/trim_law_fit.tcl table $(RECORDS)/trim_law doc/records/trim_law.csv

# Output offset and common mode at tt over 30 fixed-seed mismatch samples, in the mode MODE (2m
# unless given; 10m sets the frame's bw10 once benches/ip_frame.spice takes it)
OFFSET_AT_2m :=
OFFSET_AT_10m := --at bw10mode=1
record-offset: build
	@case "$(MODE)" in 2m|10m) ;; *) echo "record-offset: MODE must be 2m or 10m, got '$(MODE)'" >&2; exit 2;; esac
	signoff sim benches/records.toml offset --corner tt --samples 30 $(OFFSET_AT_$(MODE)) -j $(RECORD_JOBS) --out $(RECORDS)/offset_$(MODE)
	$(TCLSH) doc/records/offset_table.tcl $(MODE) $(RECORDS)/offset_$(MODE) doc/records/offset.csv

# f3dB over the whole bank and the trim script's prediction, through the model at each corner
record-trim-range: build
	signoff sim benches/model_records.toml trim_range --corner tt,ss_cold,ss_hot,ff_cold -j $(RECORD_JOBS) --out $(RECORDS)/trim_range
	$(TCLSH) doc/records/trim_range_table.tcl $(RECORDS)/trim_range doc/records/trim_range.csv
