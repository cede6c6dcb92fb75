PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ      := build/seq
RTL      := rtl/javal_seq.sv

.PHONY: all cosim gates logic logic_gates cycle layout core layout_png flow plots records test corners cost clean

all: cosim gates layout core

# SEQUENCER FOR D_COSIM
cosim: $(SEQ)/javal_seq.vvp

$(SEQ)/javal_seq.vvp: $(RTL)
	mkdir -p $(SEQ)
	iverilog -g2012 -s javal_seq -o $@ $(RTL)

# GATE NETLIST
gates: $(SEQ)/javal_seq_gates.spice

$(SEQ)/javal_seq_gates.json: $(RTL) flow/synth.tcl flow/clock_gate_map.v
	mkdir -p $(SEQ)
	yosys -q -l $(SEQ)/synth.log -c flow/synth.tcl -- $(SEQ)

$(SEQ)/javal_seq_gates.spice: $(SEQ)/javal_seq_gates.json flow/gates_to_spice.py
	python3 flow/gates_to_spice.py $< $@

# LOGIC TESTBENCH
logic: $(RTL) tests/logic/tb_javal_seq.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -Wall -s tb_javal_seq -o $(SEQ)/tb_javal_seq.vvp $^
	vvp -n $(SEQ)/tb_javal_seq.vvp

# The same testbench on the synthesised netlist, with the kit's cell models and no timing.
logic_gates: $(SEQ)/javal_seq_gates.json tests/logic/tb_javal_seq.sv
	iverilog -g2012 -gno-specify -s tb_javal_seq -o $(SEQ)/tb_javal_seq_gates.vvp \
		$(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v \
		$(SEQ)/javal_seq_gates.v tests/logic/tb_javal_seq.sv 2> $(SEQ)/tb_javal_seq_gates.log \
		|| (cat $(SEQ)/tb_javal_seq_gates.log; false)
	vvp -n $(SEQ)/tb_javal_seq_gates.vvp

# CORE LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/javal_core.mag

core: build/core/javal_core.spice

# Magic's batch mode exits 0 after a Tcl error, so the log decides.
build/layout/javal_core.mag: layout/javal_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@if grep -i "error" build/layout/magic.log; then rm -f $@; false; fi

# The testbenches simulate the extraction as javal/extracted.py gives it (signoff's extracted key).
# The raw extraction is taken with that key empty, and fails when the layout does not match.
build/core/javal_core.spice: build/layout/javal_core.mag javal/extracted.py
	signoff extract signoff/javal_core.toml javal_core -D core_netlist= --out build/core/signoff --to build/core/raw
	python3 -m javal.extracted build/core/raw/javal_core.spice $@

# doc/javal_core_layout.png is made here from the GDS that signoff's extraction writes
layout_png: layout core
	signoff extract signoff/javal_core.toml javal_core
	klayout -zz -r layout/javal_core_png.py -rd gds=build/extracted/javal_core.gds -rd png=doc/javal_core_layout.png

# SEQUENCER THROUGH THE STOCK OPENROAD FLOW
flow:
	flow/run_flow.sh build/flow

# DATASHEET PLOTS
# Each testbench runs at one corner into build/plots/BENCH_CORNER, where doc/plots.py reads its records.
PLOT_RUNS := wake_tt wake_slow_cold wake_fast_hot droop_tt droop_slow_cold droop_fast_hot \
	transfer_tt transfer_slow_cold transfer_fast_hot stability_tt noise_tt

plots: cosim layout core
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	for run in $(PLOT_RUNS); do \
		bench=$${run%%_*}; corner=$${run#*_}; \
		signoff sim signoff/javal.toml $$bench --corner $$corner -j 2 --out build/plots/$$run || exit 1; \
	done
	python3 doc/plots.py

# DUTY-CYCLED RECORDS FROM THE MODEL
# doc/records.rst is generated here from the model testbench at the three corners.
records: cosim layout core
	for corner in tt slow_cold fast_hot; do \
		signoff sim signoff/javal.toml model --corner $$corner -j 2 --out build/records/$$corner || exit 1; \
	done
	python3 -m javal.records build/records doc/records.rst

# WHOLE CYCLE AT THE TYPICAL CORNER
cycle: all
	signoff sim signoff/javal.toml cycle --corner tt

# WHAT CI RUNS
# Both configurations run whatever the first gives. The pending list is printed whatever the
# verdicts, and the worse verdict stays the exit status.
test: all
	python3 -m pytest -q tests
	status=0; signoff run signoff/javal.toml || status=$$?; \
	signoff run signoff/javal_core.toml || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# CPU TIME BY TESTBENCH
# From the run folders of the last signoff run on both configurations; .ci/run prints it too.
cost:
	python3 -m javal.cost

# CROSSED CORNERS AND VREF RANGE, outside CI
corners: all
	python3 -m javal.corners

clean:
	rm -rf $(SEQ) build/layout build/core build/corners build/flow build/plots build/records
