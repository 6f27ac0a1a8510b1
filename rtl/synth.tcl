set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {[info exists ::env(SYNTH_OUT)]} {
    set out_dir [file normalize $::env(SYNTH_OUT)]
} else {
    set out_dir $root/build/rtl
}
set netlist $out_dir/mode_reg.v

# abc hangs when TMPDIR is long or TERM is dumb, so both are overridden.
set ::env(TMPDIR) /tmp
set ::env(TERM) xterm

# READ
yosys read_liberty -lib $liberty
yosys read_slang --threads 1 $root/rtl/mode_reg.sv --top mode_reg
yosys hierarchy -check -top mode_reg

# SYNTHESIS
# The low-power flow cells (isolation, keeper, bleeder) are kept out of the
# mapping because they need their own supply and control scheme.
yosys synth -top mode_reg -flatten
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt -purge

# TIE CELLS AND CLEANUP
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys check -assert -noinit

# OUTPUT
file mkdir [file dirname $netlist]
yosys tee -o [file rootname $netlist].stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
yosys write_json $out_dir/mode_reg.json
