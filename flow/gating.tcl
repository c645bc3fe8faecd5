# Clock gate checks
set results $env(GATING_RESULTS)
set liberty $env(GATING_LIBERTY)
set gates $env(GATING_GATES)

# Load the routed block at every corner
define_corners {*}[dict keys $liberty]
dict for {corner path} $liberty {
    read_liberty -corner $corner $path
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set block [ord::get_db_block]
set gate_master {^sky130_fd_sc_hd__dlclkp_[0-9]+$}
set buffer_master {^sky130_fd_sc_hd__((clk)?buf|bufbuf|clkdlybuf4s[0-9]+|dlygate4sd[0-9]|dlymetal6s[0-9]s)_[0-9]+$}
set inverter_master {^sky130_fd_sc_hd__(clk)?inv(lp)?_[0-9]+$}

proc net_driver {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            return $iterm
        }
    }
    error "net [$net getName] has no driving cell"
}

# Follow a phase port back through buffers to its clock gate
proc phase_gate {phase} {
    global block gate_master buffer_master
    set port [$block findBTerm $phase]
    if {$port eq "NULL"} {
        error "no port $phase"
    }
    set net [$port getNet]
    for {set step 0} {$step < 20} {incr step} {
        set driver [net_driver $net]
        set instance [$driver getInst]
        set master [[$instance getMaster] getName]
        if {[regexp $gate_master $master] && [[$driver getMTerm] getName] eq "GCLK"} {
            return $instance
        }
        if {![regexp $buffer_master $master]} {
            error "$phase is driven by [$instance getName] ($master), not through buffers from a clock gate"
        }
        set net [[$instance findITerm A] getNet]
    }
    error "$phase passes more than 20 buffers"
}

# Follow a gate's clock pin back to the clk port, counting inversions
proc clock_sense {gate} {
    global buffer_master inverter_master
    set net [[$gate findITerm CLK] getNet]
    set inversions 0
    for {set step 0} {$step < 20} {incr step} {
        foreach port [$net getBTerms] {
            if {[$port getName] eq "clk"} {
                return [expr {$inversions % 2 ? "inverted" : "direct"}]
            }
        }
        set instance [[net_driver $net] getInst]
        set master [[$instance getMaster] getName]
        if {[regexp $inverter_master $master]} {
            incr inversions
        } elseif {![regexp $buffer_master $master]} {
            error "the clock of [$gate getName] passes [$instance getName] ($master)"
        }
        set net [[$instance findITerm A] getNet]
    }
    error "the clock of [$gate getName] passes more than 20 cells"
}

# Describe the gates as routed
puts "gating structure"
set count 0
foreach instance [$block getInsts] {
    if {[regexp $gate_master [[$instance getMaster] getName]]} {
        incr count
    }
}
puts "gate cells $count"
foreach phase $gates {
    set gate [phase_gate $phase]
    puts "gate $phase cell [$gate getName] master [[$gate getMaster] getName] clock [clock_sense $gate]"
}

# Report the worst setup and hold check on each gate's enable pin
# Time the flip-flops' set and reset arcs too, because rst_n changes the enables through them, and a
# change near a latch's closing edge could still cut or start a pulse.
set sta_preset_clear_arcs_enabled 1
foreach corner [dict keys $liberty] {
    foreach phase $gates {
        set gate [phase_gate $phase]
        puts "gating report corner $corner gate $phase"
        report_checks -to [get_pins [$gate getName]/GATE] -path_delay min_max -corner $corner \
            -group_path_count 1 -endpoint_path_count 1 -digits 4
    }
}
puts "gating report done"
