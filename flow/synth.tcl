yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [lindex $argv 0]

# READ
read_liberty -lib $liberty
read_slang rtl/javal_seq.sv --top javal_seq --blackboxed-module javal_clock_gate
hierarchy -check -top javal_seq

# CLOCK GATES
# Each RTL latch and AND becomes the kit's integrated clock gate, which is timed as one cell.
techmap -map flow/clock_gate_map.v
hierarchy -check -top javal_seq

# SYNTHESIS
synth -top javal_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# TIES AND PORT BUFFERS
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert

tee -o $out/javal_seq_gates.stat stat -liberty $liberty
write_json $out/javal_seq_gates.json
write_verilog -noattr $out/javal_seq_gates.v
