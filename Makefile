PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ      := build/seq
RTL      := rtl/javal_seq.sv

.PHONY: all cosim gates logic logic_gates cycle layout netlists layout_png flow plots records test corners internal cost clean

all: cosim gates layout netlists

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

# LAYOUT
# Each block is drawn by its script in layout/ into its own folder. The three newer blocks are judged
# as the GDS that Magic writes, with EXTBlock added over the rppd bodies (Magic leaves it out).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS  := javal_buffer javal_bias javal_drive
CELLS   := javal_core $(BLOCKS)

layout: build/layout/javal_core/javal_core.mag $(BLOCKS:%=build/layout/%.gds)

netlists: $(CELLS:%=build/netlists/%.spice)

# Magic's batch mode exits 0 after a Tcl error, so the log decides.
define draw
	rm -rf build/layout/$(1)
	mkdir -p build/layout/$(1)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl < /dev/null > build/layout/$(1)/magic.log 2>&1
	@if grep -i "error" build/layout/$(1)/magic.log; then false; fi
endef

build/layout/javal_core/javal_core.mag: layout/javal_core.tcl layout/draw.tcl
	$(call draw,javal_core)

$(BLOCKS:%=build/layout/%.gds): build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	$(call draw,$*)
	klayout -zz -r layout/extblock.py -rd source=build/layout/$*/$*.gds -rd target=$@

# The testbenches simulate each extraction as javal/extracted.py gives it (signoff's extracted key).
# The raw extraction is taken with that key empty, and fails when the layout does not match.
build/netlists/javal_core.spice: build/layout/javal_core/javal_core.mag
build/netlists/javal_buffer.spice: build/layout/javal_buffer.gds
build/netlists/javal_bias.spice: build/layout/javal_bias.gds
build/netlists/javal_drive.spice: build/layout/javal_drive.gds
build/netlists/%.spice: javal/extracted.py
	signoff extract signoff/javal_core.toml $* -D $(subst javal_,,$*)_netlist= --out build/netlists/signoff_$* --to build/netlists/raw
	python3 -m javal.extracted build/netlists/raw/$*.spice $@

# doc/layout.png shows the four blocks, the core from the GDS that signoff's extraction writes
layout_png: layout netlists
	klayout -zz -r layout/layout_png.py -rd png=doc/layout.png \
		-rd gds="build/netlists/raw/javal_core.gds $(BLOCKS:%=build/layout/%.gds)"

# SEQUENCER THROUGH THE STOCK OPENROAD FLOW
flow:
	flow/run_flow.sh build/flow

# DATASHEET PLOTS
# Each testbench runs at one corner into build/plots/BENCH_CORNER, where doc/plots.py reads its records.
PLOT_RUNS := wake_tt wake_slow_cold wake_fast_hot droop_tt droop_slow_cold droop_fast_hot \
	transfer_tt transfer_slow_cold transfer_fast_hot stability_tt noise_tt

plots: cosim layout netlists
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	for run in $(PLOT_RUNS); do \
		bench=$${run%%_*}; corner=$${run#*_}; \
		signoff sim signoff/javal.toml $$bench --corner $$corner -j 2 --out build/plots/$$run || exit 1; \
	done
	python3 doc/plots.py

# DUTY-CYCLED RECORDS FROM THE MODEL
# doc/records.rst is generated here from the model testbench at the three corners.
records: cosim layout netlists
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

# INTERNAL MODE OUTSIDE CI, written to doc/internal.rst
internal: all
	python3 -m javal.corners internal

clean:
	rm -rf $(SEQ) build/layout build/netlists build/corners build/internal build/flow build/plots build/records
