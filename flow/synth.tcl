yosys -import

set liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [expr {[info exists ::env(SYNTH_OUT)] ? $::env(SYNTH_OUT) : "build/rtl"}]
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_slang -G WAIT_CYCLES=64 -G CYCLES=128 --top tsmon_control rtl/tsmon_control.sv
hierarchy -check -top tsmon_control
synth -top tsmon_control -flatten
renames -wire
opt -purge

# registers
# The kit's reset flops take the rising edge, so dfflegalize puts one
# inverter on the clock and inverts D and Q of the flops that reset to 1.
dfflegalize -cell {$_DFF_PN0_} x
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero

# logic
abc -liberty $liberty {*}$dont_use
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

check -assert -mapped
tee -q -o $out/tsmon_control_synth.txt stat -liberty $liberty
write_verilog -noattr -nohex -nodec $out/tsmon_control_gates.v
