# spindle-tx build, tests and sign-off

PYTHON ?= python3
XSCHEM_HOME := $(CURDIR)/build/xschem_home
# Each schematic gets its own temporary folder: xschem makes a download folder there under a
# random name at start-up, and runs started together under make -j collided on it in /tmp.
XSCHEM_TMP = build/xschem_tmp/$(basename $(notdir $<))
XSCHEM = HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory; set XSCHEM_TMP_DIR $(CURDIR)/$(XSCHEM_TMP)'

LEAF_CELLS := clkbuf div2 ser16to8 ser8to4 retimer mux4 driver pad_esd bias outreg
LEAF_CELLS += clkquad
LEAF_CELLS += dcd_detect
LEAF_CELLS += mux4_pre mux4_post
LEAF_CELLS += flop_capture flop_output flop_retime flop_retime_half latch_pre retime_driver
LEAF_NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl channel layout extract test lane-tt signoff setup clean tables crossed energy

all: netlist rtl channel layout extract

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Schematics to SPICE
netlist: $(LEAF_NETLISTS) build/netlist/tx_lane.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/netlist $(XSCHEM_TMP)
	$(XSCHEM) -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# The top keeps only its own subcircuit: the cells come from signoff's netlist.
build/netlist/tx_lane.spice: xschem/tx_lane.sch $(LEAF_CELLS:%=xschem/%.sym) | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/netlist build/netlist/top $(XSCHEM_TMP)
	$(XSCHEM) -o build/netlist/top $<
	awk '/^\.subckt tx_lane /{keep=1} keep{print} keep && /^\.ends/{exit}' build/netlist/top/tx_lane.spice > $@
	@grep -q '^\.ends' $@ || { echo "tx_lane netlist has no .ends"; exit 1; }

# clkquad keeps only its own subcircuit too: signoff supplies clkbuf.
build/netlist/clkquad.spice: xschem/clkquad.sch xschem/clkquad.sym xschem/clkbuf.sym | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/netlist build/netlist/top $(XSCHEM_TMP)
	$(XSCHEM) -o build/netlist/top $<
	awk '/^\.subckt clkquad /{keep=1} keep{print} keep && /^\.ends/{exit}' build/netlist/top/clkquad.spice > $@
	@grep -q '^\.ends' $@ || { echo "clkquad netlist has no .ends"; exit 1; }

# ser16to8 and the retimer keep only their own subcircuit: signoff supplies the flop cells.
build/netlist/ser16to8.spice: xschem/ser16to8.sch xschem/ser16to8.sym xschem/flop_capture.sym xschem/flop_output.sym | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/netlist build/netlist/top $(XSCHEM_TMP)
	$(XSCHEM) -o build/netlist/top $<
	awk '/^\.subckt ser16to8 /{keep=1} keep{print} keep && /^\.ends/{exit}' build/netlist/top/ser16to8.spice > $@
	@grep -q '^\.ends' $@ || { echo "ser16to8 netlist has no .ends"; exit 1; }

build/netlist/retimer.spice: xschem/retimer.sch xschem/retimer.sym xschem/flop_retime.sym xschem/flop_retime_half.sym \
		xschem/latch_pre.sym xschem/retime_driver.sym | $(XSCHEM_HOME)/.xschem
	@mkdir -p build/netlist build/netlist/top $(XSCHEM_TMP)
	$(XSCHEM) -o build/netlist/top $<
	awk '/^\.subckt retimer /{keep=1} keep{print} keep && /^\.ends/{exit}' build/netlist/top/retimer.spice > $@
	@grep -q '^\.ends' $@ || { echo "retimer netlist has no .ends"; exit 1; }

$(XSCHEM_HOME)/.xschem:
	@mkdir -p $@

# Pre and post tap multiplexers, mux4 scaled to their driver pairs
SCALED_MUX := xschem/mux4_pre.sch xschem/mux4_pre.sym xschem/mux4_post.sch xschem/mux4_post.sym

$(SCALED_MUX) &: xschem/mux4.sch xschem/mux4.sym xschem/scale_mux4.py
	$(PYTHON) xschem/scale_mux4.py

# Drawn main-tap multiplexer (Magic, from the PDK's device generators)
PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/mux4.gds

build/layout/mux4.gds: layout/mux4.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) layout/mux4.tcl < /dev/null > build/layout/mux4.log 2>&1
	@test -s $@ || { echo "magic wrote no layout; see build/layout/mux4.log"; exit 1; }

# The skew tables' digest reads mux4 as the lane benches simulate it: extracted
extract: build/extracted/mux4.spice

build/extracted/mux4.spice: build/layout/mux4.gds signoff/mux4.toml
	@rm -f $@
	signoff extract signoff/mux4.toml mux4
	@test -s $@ || { echo "signoff extract wrote no build/extracted/mux4.spice"; exit 1; }

# Logic for the lane's co-simulation (d_cosim loads the .vvp through ngspice's ivlng shim)
LOGIC_SRC := $(shell cat rtl/spindle_logic.f)

rtl: build/rtl/lane_cosim.vvp build/rtl/skew_loop.vvp

build/rtl/lane_cosim.vvp: rtl/spindle_logic.f $(LOGIC_SRC) tb/lane_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s lane_cosim -o $@ -c rtl/spindle_logic.f tb/lane_cosim.sv

# Skew loop that the skew bench runs on each table of the model
build/rtl/skew_loop.vvp: rtl/spindle_logic.f $(LOGIC_SRC) tb/skew_detector.sv tb/skew_loop.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s skew_loop -o $@ -c rtl/spindle_logic.f tb/skew_detector.sv tb/skew_loop.sv

# Logic bench and reset test on the model's skew tables (signoff bench "logic")
.PHONY: logic-bench
logic-bench:
	bash tb/run_logic_bench.sh

# Stock OpenROAD flow on the logic and its output register (signoff bench "flow")
.PHONY: flow
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow bash flow/run_flow.sh

# Channel netlist, generated from model/channel.py
channel: build/channel/channel.spice

build/channel/channel.spice: model/channel.py
	@mkdir -p build/channel
	$(PYTHON) model/channel.py --spice $@

# pytest-xdist spreads the tests over the cores one test at a time, except that the tests marked
# with one xdist_group go to one worker, which then sets up their module fixture once; test-NAME
# runs one file.
TEST_JOBS ?= 8

test: all
	@mkdir -p build/tests
	@rm -rf build/tests/all
	$(PYTHON) -m pytest -q -p no:cacheprovider -n $(TEST_JOBS) --dist loadgroup --durations=5 --basetemp=build/tests/all tests

test-%: all
	@mkdir -p build/tests
	@$(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/tests/$* tests/$*.py \
		> build/tests/$*.log 2>&1 || { cat build/tests/$*.log; echo "$*: FAILED"; exit 1; }
	@echo "$*: $$(tail -n 1 build/tests/$*.log)"

# Energy by block: the lane at tt with a 0 V ammeter on each block's supply pin
energy: all
	SPINDLE_LANE_METERS=1 signoff sim signoff/spindle_tx.toml lane --corner tt_25C_1v80 | tee build/energy_tt.log

# Lane at the typical corner; the far-end eye is copied into doc/ once the PRBS row is met
lane-tt: all
	signoff sim signoff/spindle_tx.toml lane --corner tt_25C_1v80 | tee build/lane_tt.log
	grep -q '^row prbs_typical_errors, met' build/lane_tt.log
	cp build/signoff/spindle_tx.sim.lane/spec/lane/tt_25C_1v80/eye_far_end.png doc/eye_far_end_tt.png

signoff: all
	signoff run signoff/spindle_tx.toml

clean:
	rm -rf build

# Skew tables of the logic bench, from the skew bench at quad 0 with no mismatch at each corner.
# Each is copied only if its clock path digest is that of today's netlists with mux4 extracted.
TABLE_CORNERS := tt_25C_1v80,ss_105C_1v71,ff_n40C_1v89
TABLES_DIR ?= tests/cases

tables: all
	signoff sim signoff/spindle_tx.toml skew --corner $(TABLE_CORNERS) --at quad_ps=0 --samples 0 --out build/tables
	@mkdir -p $(TABLES_DIR)
	for corner in $(subst $(comma), ,$(TABLE_CORNERS)); do \
	  $(PYTHON) model/tables.py build/tables/spec/skew/$${corner}_quad_ps_0.0/skew_table.csv \
	    $(TABLES_DIR)/skew_table_$$corner.csv --made-by "make tables" || exit 1; \
	done

comma := ,

# Crossed corners, outside CI: each block's shortest bench, results in doc/crossed_corners.rst
CROSSED_CORNERS := ss_n40C_1v71,ff_105C_1v71,ss_105C_1v71_rclow,ff_n40C_1v89_rchigh
CROSSED_BENCHES := driver trim r1 r2 r4 dcd

crossed: all
	for bench in $(CROSSED_BENCHES); do \
	  signoff sim bench/crossed_corners.toml $$bench --corner $(CROSSED_CORNERS) --out build/crossed/$$bench; \
	done; \
	signoff sim bench/crossed_corners.toml skew --corner $(CROSSED_CORNERS) --at quad_ps=0 --samples 0 \
	  --out build/crossed/skew; \
	$(PYTHON) bench/crossed_report.py doc/crossed_corners.rst $(foreach bench,$(CROSSED_BENCHES) skew,$(bench)=build/crossed/$(bench))

# PRBS31 long run on the link model, outside CI: the model bench at each corner, then 10^6 bits
# through the model of each run; results in build/prbs31/long_run.txt and doc/prbs31_long_run.rst
.PHONY: prbs31
PRBS31_CORNERS := tt_25C_1v80,ss_105C_1v71,ff_n40C_1v89
PRBS31_JOBS ?= 3

prbs31: all
	signoff sim signoff/spindle_tx.toml model --corner $(PRBS31_CORNERS) -j $(PRBS31_JOBS) --out build/prbs31
	$(PYTHON) model/long_run.py $(foreach corner,$(subst $(comma), ,$(PRBS31_CORNERS)),build/prbs31/spec/model/$(corner)) \
		> build/prbs31/long_run.txt
	cat build/prbs31/long_run.txt

# The lane's start at ss, outside CI: the eye from ngspice's default operating point (gmin
# stepping) and with a preamble 32 bits longer, each within 1 % of the sign-off lane's
# (doc/lane.rst, Preamble and operating point)
.PHONY: lane-op lane-2g
LANE_CORNER := ss_105C_1v71

lane-op: all
	SPINDLE_LANE_START=1 signoff sim signoff/spindle_tx.toml lane --corner $(LANE_CORNER) --out build/lane_op \
		> build/lane_op.log 2>&1; status=$$?; cat build/lane_op.log; \
	grep '^start_\|^eye_\|^latency_ui\|^preamble_\|^bit_errors\|^cpu\|^lane.py' \
		build/lane_op/spec/lane/$(LANE_CORNER)/command.log; \
	test $$status -eq 0 && ! grep -q '^lane.py lane:' build/lane_op/spec/lane/$(LANE_CORNER)/command.log

# PRBS7 at 2 Gb/s on the transistor lane at ss, outside CI (doc/lane.rst, The lane at 2 Gb/s).
# The rows are the 4 Gb/s specification's, and the latency rows miss here by the held path's load
# cycle, so the target judges the bench's own checks and its bit errors, not signoff's verdict.
LANE_2G_LOG := build/lane_2g/spec/lane/$(LANE_CORNER)/command.log

lane-2g: all
	SPINDLE_LANE_RATE=2 signoff sim signoff/spindle_tx.toml lane --corner $(LANE_CORNER) --out build/lane_2g \
		> build/lane_2g.log 2>&1; cat build/lane_2g.log; \
	grep '^rate_gbps\|^bit_\|^eye_\|^latency_ui\|^preamble_\|^energy_pj_bit\|^cpu\|^lane.py' $(LANE_2G_LOG); \
	! grep -q '^lane.py lane:' $(LANE_2G_LOG) && grep -q '^bit_errors = 0$$' $(LANE_2G_LOG) \
		&& grep -q '^bits_compared = 128$$' $(LANE_2G_LOG)
