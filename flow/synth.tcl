yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(SYNTH_OUT)] ? $::env(SYNTH_OUT) : "build/synth"}]
file mkdir $out

# bench wrappers stay out of the netlist
set sources {}
foreach path [lsort [glob $root/rtl/*.sv]] {
    if {![string match *_cosim.sv $path]} {
        lappend sources $path
    }
}

read_liberty -lib $liberty
read_slang --top bugalo_ctrl {*}$sources
hierarchy -check -top bugalo_ctrl
synth -flatten -top bugalo_ctrl

# the low-power flow cells need their own rails, so they stay out
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean

tee -q -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nodec $out/bugalo_ctrl.v
