# Clock gating and latch borrowing
set results $env(GATING_RESULTS)
set liberty $env(GATING_LIBERTY)
set latches $env(GATING_LATCHES)
set phases $env(GATING_PHASES)

# Load the routed block at every corner
define_corners {*}[dict keys $liberty]
dict for {corner path} $liberty {
    read_liberty -corner $corner $path
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Give each gated phase a probe register
# OpenSTA checks a clock gate only when a register clock pin lies downstream of it, and these phases leave
# through ports. A flip-flop clocked from each port net stands in for the block that the phase drives. It loads
# only the port net, behind the output buffer, so no arrival at the gate moves.
foreach phase $phases {
    if {[llength [get_nets -quiet $phase]] != 1} {
        error "no net $phase to probe"
    }
    make_instance gating_probe_$phase sky130_fd_sc_hd__dfxtp_1
    connect_pin $phase gating_probe_$phase/CLK
}
sta::set_gated_clk_checks_enabled 1

# Report the gating checks and the time each enable latch borrows
foreach corner [dict keys $liberty] {
    puts "gating report corner $corner"
    report_checks -path_group [list {gated clock}] -path_delay min_max -corner $corner \
        -group_path_count 100 -endpoint_path_count 10 -digits 4
    foreach latch $latches {
        set cells [get_cells -quiet "${latch}\$*"]
        if {[llength $cells] != 1} {
            error "found [llength $cells] cells for the latch $latch, expected one"
        }
        puts "borrow report corner $corner latch $latch"
        report_checks -to [get_pins -of_objects $cells -filter "lib_pin_name == D"] -path_delay max \
            -corner $corner -group_path_count 10 -endpoint_path_count 10 -format full_clock_expanded -digits 4
    }
}
puts "gating report done"
