# sequencer synthesis

yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $root/build/sequencer
file mkdir $out

# read the kit cells and the RTL
read_liberty -lib $liberty
read_verilog -sv $root/rtl/sequencer.sv
hierarchy -check -top sequencer

# keep the clock gate and the latches whole for the kit's cells
blackbox sequencer_clock_gate
blackbox sequencer_latch

# map to the kit's flip-flops and gates
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
chtype -map sequencer_clock_gate sg13g2_lgcp_1
chtype -map sequencer_latch sg13g2_dlhq_1
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert

# write the netlist
write_verilog -noattr -noexpr $out/sequencer.v
write_json $out/sequencer.json
tee -o $out/stat.txt stat -liberty $liberty

# count flip-flops and cells
set flops 0
set cells 0
set netlist [open $out/sequencer.v]
foreach line [split [read $netlist] \n] {
    if {[regexp {^\s*(sg13g2_\w+)\s} $line -> cell]} {
        incr cells
        if {[regexp {^sg13g2_(dfrbp|dfrbpq|sdfbbp|sdfrbp|sdfrbpq)_} $cell]} {
            incr flops
        }
    }
}
close $netlist
puts "sequencer flip-flops = $flops"
puts "sequencer cells = $cells"
if {$flops > 12 || $cells > 60} {
    error "sequencer exceeds 12 flip-flops or 60 cells"
}
