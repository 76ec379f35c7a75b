yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $root/build/controller/controller_synth.v

# power-domain and probe cells stay out, as in the stock flow
set avoid {}
foreach pattern {sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe*} {
    lappend avoid -dont_use $pattern
}

read_liberty -lib $liberty
read_verilog -sv $root/rtl/controller.sv
hierarchy -check -top controller
synth -top controller -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# the outputs fan out across the core, so their latches and flops get the strongest size
set drivers {o:RDEN o:WREN %u o:RET %u o:READY %u %ci1 c:* %i}
foreach base {dlrtn dfrtp dfstp} {
    chtype -set sky130_fd_sc_hd__${base}_4 {*}$drivers t:sky130_fd_sc_hd__${base}_1 %i
}
select -assert-count 4 {*}$drivers t:sky130_fd_sc_hd__*_4 %i

check -assert
tee -o [file rootname $output].stat stat -liberty $liberty

# every cell must be a kit cell
select -assert-none controller/t:* controller/t:sky130_fd_sc_hd__* %d
write_verilog -noattr -noexpr $output
