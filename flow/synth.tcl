# ============================================================================
# synth.tcl : tisra_logic onto sg13g2_stdcell for the transistor benches
# ============================================================================
yosys -import

set root    [pwd]
set out     $::env(SYNTH_OUT)
set override [expr {[info exists ::env(OFFSET)] ? [list -G OFFSET=$::env(OFFSET)] : {}}]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set sources [lmap name {clock_gate pfd loop_filter sequencer decoder logic} {
    file join $root rtl tisra_$name.sv
}]

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
# The clock gate is kept out of elaboration and replaced by the kit's
# integrated clock gate, so that no loose latch and AND reach the clocks.
read_liberty -lib $liberty
read_slang {*}$override --top tisra_logic --blackboxed-module tisra_clock_gate {*}$sources

set map [open $out/clock_gate_map.v w]
puts $map "module tisra_clock_gate (input clk, input enable, output gated_clk);"
puts $map "    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));"
puts $map "endmodule"
close $map

hierarchy -check -top tisra_logic
techmap -map $out/clock_gate_map.v t:tisra_clock_gate

# ----------------------------------------------------------------------------
# Synthesise and map
# ----------------------------------------------------------------------------
synth -flatten -top tisra_logic
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants from one tie cell each
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# ----------------------------------------------------------------------------
# Checks and netlist
# ----------------------------------------------------------------------------
select -assert-none t:\$* t:tisra_*
check -assert
tee -o $out/tisra_logic_cells.txt stat -liberty $liberty
write_verilog -noattr $out/tisra_logic_gates.v
write_json $out/tisra_logic_gates.json
