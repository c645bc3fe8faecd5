# Colshape core layout

# Sizes that still change
set integrator_fingers 15
set pair_dummies 2
set c2_unit 4.85
set c3_unit 4.95

# Switches: nfet model, W, L, then pfet model, W, L
set switches {
    NS1 nfet_01v8_lvt 0.42 0.15 pfet_01v8_lvt 0.84 0.35
    NS2 nfet_01v8_lvt 0.42 0.15 pfet_01v8_lvt 0.84 0.35
    R2  nfet_01v8_lvt 0.42 0.15 pfet_01v8_lvt 0.84 0.35
    R3  nfet_01v8_lvt 1.0  0.15 pfet_01v8_lvt 2.0  0.35
}

# Devices: name, model, W, L, drain, gate, source (the body follows the row section)
set devices {
    CK1n nfet_01v8 0.5  0.15 clk_n comp_clk vss
    CK1p pfet_01v8 1.0  0.15 clk_n comp_clk vdda
    CK2n nfet_01v8 1.0  0.15 clk_b clk_n vss
    CK2p pfet_01v8 2.0  0.15 clk_b clk_n vdda
    TAIL nfet_01v8 2.0  0.15 tail clk_b vss
    LNP  nfet_01v8 1.0  0.15 lp ln xp
    LNN  nfet_01v8 1.0  0.15 ln lp xn
    LPP  pfet_01v8 1.0  0.15 lp ln vdda
    LPN  pfet_01v8 1.0  0.15 ln lp vdda
    RLP  pfet_01v8 0.5  0.15 lp clk_b vdda
    RLN  pfet_01v8 0.5  0.15 ln clk_b vdda
    RXP  pfet_01v8 0.5  0.15 xp clk_b vdda
    RXN  pfet_01v8 0.5  0.15 xn clk_b vdda
    BP1n nfet_01v8 0.42 0.15 lp_n lp vss
    BP1p pfet_01v8 0.84 0.15 lp_n lp vdda
    BN1n nfet_01v8 0.42 0.15 ln_n ln vss
    BN1p pfet_01v8 0.84 0.15 ln_n ln vdda
    BP2n nfet_01v8 0.84 0.15 outp lp_n vss
    BP2p pfet_01v8 1.68 0.15 outp lp_n vdda
    BN2n nfet_01v8 0.84 0.15 outn ln_n vss
    BN2p pfet_01v8 1.68 0.15 outn ln_n vdda
    ISTn  nfet_01v8 0.42 0.15 st_n share_top vss
    ISTp  pfet_01v8 0.84 0.15 st_n share_top vddd
    ISC1n nfet_01v8 0.42 0.15 sc_n share_c3 vss
    ISC1p pfet_01v8 0.84 0.15 sc_n share_c3 vddd
    ISC2n nfet_01v8 0.42 0.15 sc sc_n vss
    ISC2p pfet_01v8 0.84 0.15 sc sc_n vddd
    IH1n  nfet_01v8 0.42 0.15 hold_n hold vss
    IH1p  pfet_01v8 0.84 0.15 hold_n hold vddd
    IH2n  nfet_01v8 0.42 0.15 hold_b hold_n vss
    IH2p  pfet_01v8 0.84 0.15 hold_b hold_n vddd
    RBn0  nfet_01v8 0.42 0.15 c3req_n sc rb_s0
    RBn1  nfet_01v8 0.42 0.15 rb_s0 hold_n vss
    RBp0  pfet_01v8 0.84 0.15 c3req_n sc vddd
    RBp1  pfet_01v8 0.84 0.15 c3req_n hold_n vddd
    RAn0  nfet_01v8 0.42 0.15 any_req st_n ra_s0
    RAn1  nfet_01v8 0.42 0.15 ra_s0 c3req_n vss
    RAp0  pfet_01v8 0.84 0.15 any_req st_n vddd
    RAp1  pfet_01v8 0.84 0.15 any_req c3req_n vddd
    G1n0  nfet_01v8 0.42 0.15 ns1_pre st_n vss
    G1n1  nfet_01v8 0.42 0.15 ns1_pre r2 vss
    G1n2  nfet_01v8 0.42 0.15 ns1_pre ns2 vss
    G1p0  pfet_01v8 1.26 0.15 g1_s0 st_n vddd
    G1p1  pfet_01v8 1.26 0.15 g1_s1 r2 g1_s0
    G1p2  pfet_01v8 1.26 0.15 ns1_pre ns2 g1_s1
    G2n0  nfet_01v8 0.42 0.15 ns2_pre c3req_n vss
    G2n1  nfet_01v8 0.42 0.15 ns2_pre r2 vss
    G2n2  nfet_01v8 0.42 0.15 ns2_pre ns1 vss
    G2p0  pfet_01v8 1.26 0.15 g2_s0 c3req_n vddd
    G2p1  pfet_01v8 1.26 0.15 g2_s1 r2 g2_s0
    G2p2  pfet_01v8 1.26 0.15 ns2_pre ns1 g2_s1
    G3n0  nfet_01v8 0.42 0.15 r2_pre any_req vss
    G3n1  nfet_01v8 0.42 0.15 r2_pre ns1 vss
    G3n2  nfet_01v8 0.42 0.15 r2_pre ns2 vss
    G3p0  pfet_01v8 1.26 0.15 g3_s0 any_req vddd
    G3p1  pfet_01v8 1.26 0.15 g3_s1 ns1 g3_s0
    G3p2  pfet_01v8 1.26 0.15 r2_pre ns2 g3_s1
    R3D1n nfet_01v8 0.84 0.15 r3_n hold_b vss
    R3D1p pfet_01v8 1.68 0.15 r3_n hold_b vddd
    R3D2n nfet_01v8 0.84 0.15 r3 r3_n vss
    R3D2p pfet_01v8 1.68 0.15 r3 r3_n vddd
}

# Add the driver chains of ns1, ns2 and r2
foreach chain {ns1 ns2 r2} {
    set upper [string toupper $chain]
    set nets [list ${chain}_pre ${chain}_d1 ${chain}_d2 ${chain}_n $chain]
    foreach stage {1 2 3 4} width {0.42 0.42 0.84 0.84} {
        set in [lindex $nets [expr {$stage - 1}]]
        set out [lindex $nets $stage]
        lappend devices ${upper}D${stage}n nfet_01v8 $width 0.15 $out $in vss
        lappend devices ${upper}D${stage}p pfet_01v8 [expr {2 * $width}] 0.15 $out $in vddd
    }
}

# Add the switches of both sides
foreach {switch nmodel nwidth nlength pmodel pwidth plength} $switches {
    set gate [string tolower $switch]
    foreach side {p n} {
        switch $switch {
            NS1 {set drain top_$side; set source c2_$side}
            NS2 {set drain c2_$side; set source c3_$side}
            R2  {set drain c2_$side; set source vcm}
            R3  {set drain c3_$side; set source vcm}
        }
        lappend devices X${switch}${side}N $nmodel $nwidth $nlength $drain $gate $source
        lappend devices X${switch}${side}P $pmodel $pwidth $plength $drain ${gate}_n $source
    }
}

# Order the input pair in mirrored pairs from the outside in
# Each mirrored pair takes its side order against the running centroid difference, which
# cancels in groups of four (ABBA); an odd count per side leaves one pitch over the count.
set per_side [expr {$integrator_fingers + 1}]
set sequence [lrepeat [expr {2 * $per_side}] {}]
set balance 0
for {set i 0} {$i < $per_side} {incr i} {
    set left $i
    set right [expr {2 * $per_side - 1 - $i}]
    set arm [expr {$right - $left}]
    if {$balance > 0} {
        lset sequence $left n; lset sequence $right p
        set balance [expr {$balance - $arm}]
    } else {
        lset sequence $left p; lset sequence $right n
        set balance [expr {$balance + $arm}]
    }
}
puts "nscore: pair sides [join $sequence {}], centroid difference [expr {double($balance) / $per_side}] pitches"

# Name the pair fingers, main fingers in the middle, dummies at both ends
set pair_slots {}
for {set i 0} {$i < $pair_dummies} {incr i} {
    lappend devices DUML$i nfet_01v8 1.0 0.3 vss vss vss
    lappend pair_slots DUML$i
}
set fingers(p) 0
set fingers(n) 0
set middle [expr {$per_side - 1}]
for {set position 0} {$position < 2 * $per_side} {incr position} {
    set side [lindex $sequence $position]
    if {$position == $middle || $position == $middle + 1} {
        set name XMM[string toupper $side]
        set gate top_$side
    } else {
        set name XMI[string toupper $side][incr fingers($side)]
        set gate c3_$side
    }
    lappend devices $name nfet_01v8 1.0 0.3 x$side $gate tail
    lappend pair_slots $name
}
for {set i 0} {$i < $pair_dummies} {incr i} {
    lappend devices DUMR$i nfet_01v8 1.0 0.3 vss vss vss
    lappend pair_slots DUMR$i
}

# Index the device table
foreach {name model width length drain gate source} $devices {
    if {[info exists device($name)]} {error "nscore: device $name listed twice"}
    if {![regexp {^[np]fet_01v8(_lvt)?$} $model]} {error "nscore: $name has unknown model $model"}
    if {$model eq "pfet_01v8_lvt" && $length < 0.35} {error "nscore: $name is a pfet_01v8_lvt shorter than 0.35 um"}
    if {$width < 0.42 || $length < 0.15} {error "nscore: $name is smaller than 0.42 by 0.15 um"}
    set device($name) [list $model $width $length $drain $gate $source]
}

# Rows: sections of one body net each, top row with the gates down
# The switches sit at the right end, next to the capacitor array, to keep C2 short.
set row_top {
    vddd {ISTp ISC1p ISC2p IH1p IH2p RBp0 RBp1 RAp0 RAp1 G1p0 G1p1 G1p2 G2p0 G2p1 G2p2
          G3p0 G3p1 G3p2 NS1D1p NS1D2p NS1D3p NS1D4p NS2D1p NS2D2p NS2D3p NS2D4p
          R2D1p R2D2p R2D3p R2D4p R3D1p R3D2p}
    vdda {CK1p CK2p RXP RLP LPP BP1p BP2p LPN RLN RXN BN1p BN2p}
    vddd {XNS1pP XNS1nP XR2pP XR2nP XNS2pP XNS2nP XR3pP XR3nP}
}
set row_bottom [list vss [concat {ISTn ISC1n ISC2n IH1n IH2n RBn0 RBn1 RAn0 RAn1 G1n0 G1n1 G1n2
          G2n0 G2n1 G2n2 G3n0 G3n1 G3n2 NS1D1n NS1D2n NS1D3n NS1D4n NS2D1n NS2D2n NS2D3n NS2D4n
          R2D1n R2D2n R2D3n R2D4n R3D1n R3D2n CK1n CK2n TAIL LNP BP1n BP2n} $pair_slots {LNN BN1n BN2n
          XNS1pN XNS1nN XR2pN XR2nN XNS2pN XNS2nN XR3pN XR3nN}]]

# Check that every device is placed once
foreach {body slots} [concat $row_top $row_bottom] {
    foreach name $slots {
        if {![info exists device($name)]} {error "nscore: row slot $name is not in the device table"}
        if {[info exists placed($name)]} {error "nscore: device $name placed twice"}
        set placed($name) 1
    }
}
foreach name [array names device] {
    if {![info exists placed($name)]} {error "nscore: device $name has no row slot"}
}
puts "nscore: [array size device] devices in the table"

# Geometry in um
set top_pitch 2.4
set top_pin 0.8
set bottom_pitch 1.8
set bottom_pin 0.6
set track_width 0.42
set supply_width 1.0
set track_space 0.3
set sensitive {top_p top_n c3_p c3_n c2_p c2_n}
set sensitive_space 1.2
set unit_pitch_x [expr {$c3_unit + 1.85}]
if {$c2_unit > $c3_unit} {error "nscore: the C2 unit must not be larger than the C3 unit"}
set supplies {vss vdda vddd}
set ports {top_p top_n vcm comp_clk share_top share_c3 hold outp outn vdda vddd vss}
set cap_nets {c3_p c3_n c2_p c2_n vss}

# Paint helpers
proc internal {value} {return [expr {round($value * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y width {height {}}} {
    if {$height eq {}} {set height $width}
    set w [expr {$width / 2.0}]
    set h [expr {$height / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# Stack vias from one metal to another at one point
# A metal3 pad passed through is tall because a lone metal3 island needs 0.24 um2.
proc stack {x y from to} {
    set pad(1) {0.34 0.26}
    set pad(2) {0.38 0.38}
    set pad(3) {0.38 0.38}
    set pad(4) {0.38 0.38}
    if {$from < 3 && $to > 3} {set pad(3) {0.38 0.66}}
    set cut(1) {via1 0.26}
    set cut(2) {via2 0.28}
    set cut(3) {via3 0.32}
    for {set level $from} {$level <= $to} {incr level} {
        square metal$level $x $y {*}$pad($level)
    }
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $cut($level) 0] $x $y [lindex $cut($level) 1]
    }
}

# Generate one device cell for each distinct size
proc device_cell {model width length gate_up} {
    global device_cells
    set key "$model $width $length $gate_up"
    if {![info exists device_cells($key)]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length nf 1 \
            guard 0 topc $gate_up botc [expr {1 - $gate_up}]]
        set device_cells($key) $cell
    }
    return $device_cells($key)
}

proc place {cell x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell $cell child 0 0
}

# Lay out the slots of a row: a tie to the body rail, the devices, one empty slot between sections
proc row_slots {row x pitch} {
    set slots {}
    foreach {body names} $row {
        lappend slots [list tie $body $x]
        set x [expr {$x + $pitch}]
        foreach name $names {
            lappend slots [list device $name $x]
            set x [expr {$x + $pitch}]
        }
        set x [expr {$x + $pitch}]
    }
    return $slots
}

# List the pins of a row as net and column
proc row_pins {slots pin} {
    global device
    set pins {}
    foreach slot $slots {
        lassign $slot kind name x
        if {$kind eq "tie"} {
            lappend pins [list $name $x]
        } else {
            lassign $device($name) model width length drain gate source
            lappend pins [list $source [expr {$x - $pin}]] [list $gate $x] [list $drain [expr {$x + $pin}]]
        }
    }
    return $pins
}

# Draw a row with its gates facing the channel; return its pins with their heights
proc draw_row {slots which diff_edge rail} {
    global device top_pitch top_pin bottom_pitch bottom_pin
    if {$which eq "top"} {
        set pin $top_pin; set up 0; set top_metal 4
    } else {
        set pin $bottom_pin; set up 1; set top_metal 2
    }
    if {$up} {set tie_y [expr {$diff_edge + 0.275}]} else {set tie_y [expr {$diff_edge - 0.32}]}
    set pins {}
    foreach slot $slots {
        lassign $slot kind name x
        if {$kind eq "tie"} {
            rect metal1 [expr {$x - 0.15}] $rail [expr {$x + 0.15}] $tie_y
            stack $x $tie_y 1 $top_metal
            lappend pins [list $name $x $tie_y]
            continue
        }
        lassign $device($name) model width length drain gate source
        set half [expr {$width / 2.0}]
        # Follow the generator: with one poly contact it shifts the device by half the contact's reach
        if {[string match nfet* $model]} {set offset 0.155; set reach 0.275} else {set offset 0.18; set reach 0.32}
        if {$up} {
            set origin [expr {$diff_edge - $half + $offset}]
            set middle [expr {$diff_edge - $half}]
            set gate_y [expr {$diff_edge + $reach}]
        } else {
            set origin [expr {$diff_edge + $half - $offset}]
            set middle [expr {$diff_edge + $half}]
            set gate_y [expr {$diff_edge - $reach}]
        }
        place [device_cell $model $width $length $up] $x $origin

        # Bring source and drain out to their pin columns
        set contact [expr {$length / 2.0 + 0.145}]
        rect metal1 [expr {$x - $pin}] [expr {$middle - 0.15}] [expr {$x - $contact}] [expr {$middle + 0.15}]
        rect metal1 [expr {$x + $contact}] [expr {$middle - 0.15}] [expr {$x + $pin}] [expr {$middle + 0.15}]
        stack [expr {$x - $pin}] $middle 1 $top_metal
        stack [expr {$x + $pin}] $middle 1 $top_metal

        # Keep the gate pad low: it sits 0.275 um from the drain and source metal
        stack $x $gate_y 1 $top_metal
        rect metal1 [expr {$x - 0.17}] [expr {$gate_y - 0.13}] [expr {$x + 0.17}] [expr {$gate_y + 0.13}]

        lappend pins [list $source [expr {$x - $pin}] $middle]
        lappend pins [list $gate $x $gate_y]
        lappend pins [list $drain [expr {$x + $pin}] $middle]
    }
    return $pins
}

# Draw the tap strip and well of each section
proc draw_taps {slots pitch rail well_low well_high} {
    set sections {}
    foreach slot $slots {
        lassign $slot kind name x
        if {$kind eq "tie"} {lappend sections [list $name $x $x]} else {lset sections end 2 $x}
    }
    foreach section $sections {
        lassign $section body first last
        set x1 [expr {$first - $pitch / 2.0 + 0.3}]
        set x2 [expr {$last + $pitch / 2.0 - 0.3}]
        if {$body eq "vss"} {
            set diff psubdiff; set contact psubdiffcont
        } else {
            set diff nsubdiff; set contact nsubdiffcont
            rect nwell [expr {$first - $pitch / 2.0}] $well_low [expr {$last + $pitch / 2.0}] $well_high
        }
        rect $diff $x1 [expr {$rail - 0.25}] $x2 [expr {$rail + 0.25}]
        rect locali [expr {$x1 + 0.04}] [expr {$rail - 0.165}] [expr {$x2 - 0.04}] [expr {$rail + 0.165}]
        rect $contact [expr {$x1 + 0.12}] [expr {$rail - 0.085}] [expr {$x2 - 0.12}] [expr {$rail + 0.085}]
        rect metal1 [expr {$x1 + 0.06}] [expr {$rail - 0.25}] [expr {$x2 - 0.06}] [expr {$rail + 0.25}]
        rect viali [expr {$x1 + 0.12}] [expr {$rail - 0.085}] [expr {$x2 - 0.12}] [expr {$rail + 0.085}]
    }
}

proc widest {row} {
    global device
    set most 0
    foreach {body names} $row {
        foreach name $names {set most [expr {max($most, [lindex $device($name) 1])}]}
    }
    return $most
}

# Generate every device cell before the top cell is opened
foreach row [list $row_top $row_bottom] gate_up {0 1} {
    foreach {body names} $row {
        foreach name $names {
            lassign $device($name) model width length
            device_cell $model $width $length $gate_up
        }
    }
}

drc off
snap internal
cellname create nscore
load nscore

# Place the rows in x
set bottom_slots [row_slots $row_bottom 2.0 $bottom_pitch]
set top_slots [row_slots $row_top 2.0 $top_pitch]
set rows_end [expr {max([lindex $bottom_slots end 2] + $bottom_pitch, [lindex $top_slots end 2] + $top_pitch)}]
set vertical_slots {}
foreach net $cap_nets {
    lappend vertical_slots [expr {$rows_end + 1.5 + [llength $vertical_slots]}]
    set vertical($net) [lindex $vertical_slots end]
}

# Assign channel tracks, supplies first, the rest packed from the left
foreach row {bottom top} {
    foreach pin [row_pins [set ${row}_slots] [set ${row}_pin]] {
        lassign $pin net x
        if {![info exists low($net)]} {set low($net) $x; set high($net) $x; set pull($net) 0.0; set count($net) 0}
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
        set pull($net) [expr {$pull($net) + ($row eq "top")}]
        incr count($net)
    }
}
foreach net $ports {
    if {![info exists low($net)]} {error "nscore: port $net has no pin"}
    set low($net) 0
}
foreach net $cap_nets {set high($net) $vertical($net)}
set tracks {}
foreach net $supplies {lappend tracks [list $supply_width $high($net) $net]}
set order {}
foreach net [array names low] {
    if {[lsearch -exact $supplies $net] < 0} {lappend order [list $low($net) $net]}
}
foreach item [lsort -real -index 0 $order] {
    set net [lindex $item 1]
    set done 0
    for {set i [llength $supplies]} {$i < [llength $tracks]} {incr i} {
        if {[lindex $tracks $i 1] + 1.5 < $low($net)} {
            lset tracks $i 1 $high($net)
            lset tracks $i end+1 $net
            set done 1
            break
        }
    }
    if {!$done} {lappend tracks [list $track_width $high($net) $net]}
}

# Order the tracks by the share of their pins in the top row, to keep the stubs short
set scored {}
foreach track $tracks {
    set pull_sum 0.0
    set count_sum 0
    foreach net [lrange $track 2 end] {
        set pull_sum [expr {$pull_sum + $pull($net)}]
        incr count_sum $count($net)
    }
    lappend scored [list [expr {$pull_sum / $count_sum}] $track]
}
set tracks {}
foreach item [lsort -real -index 0 $scored] {lappend tracks [lindex $item 1]}
set listing {}
foreach track $tracks {lappend listing [join [lrange $track 2 end] ,]}
puts "nscore: tracks from the bottom: [join $listing { }]"
puts "nscore: [array size low] nets on [llength $tracks] channel tracks"

# Stack the tracks above the bottom row
set widest_bottom [widest $row_bottom]
set widest_top [widest $row_top]
set bottom_rail 0.6
set bottom_edge [expr {$bottom_rail + 0.8 + $widest_bottom}]
set y [expr {$bottom_edge + 0.275 + 0.19 + 0.4}]
set last_quiet 1
foreach track $tracks {
    set width [lindex $track 0]
    set quiet 1
    foreach net [lrange $track 2 end] {
        if {[lsearch -exact $sensitive $net] >= 0} {set quiet 0}
    }
    if {!$quiet || !$last_quiet} {set y [expr {$y + $sensitive_space - $track_space}]}
    set last_quiet $quiet
    foreach net [lrange $track 2 end] {
        set track_y($net) [expr {$y + $width / 2.0}]
        set track_half($net) [expr {$width / 2.0}]
    }
    set y [expr {$y + $width + $track_space}]
}
set top_edge [expr {$y - $track_space + 0.3 + 0.33 + 0.32}]
set top_rail [expr {$top_edge + $widest_top + 0.8}]

# Plan the capacitor array right of the rows, beyond the verticals
# Rows 0, 1, 3 and 4 hold C3 in a checkerboard and row 2 holds C2 as p n, n p on both sides
# of the middle column, so that both pairs share the centre; a ring of dummies surrounds them.
proc unit_net {row column} {
    if {$row == 2} {
        return [lindex {dummy dummy c2_p c2_n dummy c2_n c2_p dummy dummy} $column]
    }
    set odd [expr {($row == 1 || $row == 3) ? 1 : 0}]
    return [expr {($column % 2 == $odd) ? "c3_p" : "c3_n"}]
}
set c3_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $c3_unit l $c3_unit]
set c2_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $c2_unit l $c2_unit]
load nscore
set plate_half [expr {($c3_unit + 1.86) / 2.0}]
set plate_high [expr {$c3_unit / 2.0 + 0.2}]

# Space the unit rows; the gaps beside the C2 row hold three tracks
# One track needs 1.34 um from a unit to the next row's plate, three need 2.45 um.
set single [expr {$c3_unit + 1.65}]
set triple [expr {$c3_unit + 2.45}]
set gap_pitch [list $single $single $triple $triple $single $single]
set array_height [expr [join $gap_pitch +] + 2 * $plate_high]
set row_y(0) [expr {max(0.35, ($top_rail + 0.25 - $array_height) / 2.0) + $plate_high}]
for {set j 0} {$j < 6} {incr j} {
    set row_y([expr {$j + 1}]) [expr {$row_y($j) + [lindex $gap_pitch $j]}]
    set gap_y($j) [expr {$row_y($j) + [lindex $gap_pitch $j] / 2.0}]
}

# Find each unit's net and gap track
# Even rows reach up for p and down for n, odd rows the other way, so that each gap
# carries one net, except beside the C2 row, where a grounded shield parts C2 from C3.
proc unit_track {j i} {
    global gap_y
    if {$i == 0 || $i == 10 || $j == 0 || $j == 6} {return {dummy 0}}
    set net [unit_net [expr {$j - 1}] [expr {$i - 1}]]
    if {$net eq "dummy"} {return {dummy 0}}
    if {[string match *_p $net] == ($j % 2 == 1)} {
        set gap $j
        set track [expr {$gap_y($gap) - ($gap == 2 || $gap == 3 ? 0.6 : 0)}]
    } else {
        set gap [expr {$j - 1}]
        set track [expr {$gap_y($gap) + ($gap == 2 || $gap == 3 ? 0.6 : 0)}]
    }
    return [list $net $track]
}
foreach net $cap_nets {set landings($net) {}}
set landings(vss) [list $row_y(0)]
for {set j 0} {$j <= 6} {incr j} {
    for {set i 0} {$i <= 10} {incr i} {
        lassign [unit_track $j $i] net track
        if {$net ne "dummy" && [lsearch -exact $landings($net) $track] < 0} {lappend landings($net) $track}
    }
}

# Order the verticals so that no metal3 crossing touches another net's landing
# Each channel track runs right to its own vertical, and the grounded tab left from the array
# to the vss vertical, each crossing the verticals on its way.
proc permutations {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
}
proc clear {y half landings} {
    foreach landing $landings {
        if {abs($landing - $y) < $half + 0.33 + 0.3} {return 0}
    }
    return 1
}
set chosen {}
foreach order [permutations $cap_nets] {
    set clash 0
    for {set far 0} {$far < [llength $order]} {incr far} {
        set far_net [lindex $order $far]
        for {set near 0} {$near < $far} {incr near} {
            set near_net [lindex $order $near]
            if {![clear $track_y($far_net) $track_half($far_net) $landings($near_net)]} {set clash 1}
            if {$near_net eq "vss" && ![clear $row_y(0) 0.5 [concat $landings($far_net) $track_y($far_net)]]} {set clash 1}
        }
    }
    if {!$clash} {set chosen $order; break}
}
if {$chosen eq ""} {error "nscore: no order of the verticals keeps the landings clear"}
foreach net $chosen slot $vertical_slots {set vertical($net) $slot; set high($net) $slot}
puts "nscore: verticals $chosen"

# Draw both rows and their taps
puts "nscore: drawing [llength $bottom_slots] bottom and [llength $top_slots] top slots"
set bottom_pins [draw_row $bottom_slots bottom $bottom_edge $bottom_rail]
set top_pins [draw_row $top_slots top $top_edge $top_rail]
draw_taps $bottom_slots $bottom_pitch $bottom_rail 0 0
draw_taps $top_slots $top_pitch $top_rail [expr {$top_edge - 0.7}] [expr {$top_rail + 0.6}]

# Draw the tracks, and the stubs that reach them from the rows
foreach net [array names track_y] {
    rect metal3 [expr {$low($net) - 0.3}] [expr {$track_y($net) - $track_half($net)}] \
        [expr {$high($net) + 0.3}] [expr {$track_y($net) + $track_half($net)}]
}
foreach pin $bottom_pins {
    lassign $pin net x y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $track_y($net)
    stack $x $track_y($net) 2 3
}
foreach pin $top_pins {
    lassign $pin net x y
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track_y($net)
    stack $x $track_y($net) 3 4
}

# Draw the capacitor array
puts "nscore: drawing the capacitor array"
set x0 [expr {[lindex $vertical_slots end] + 2.0 + $plate_half}]

# Join the bottom plates by the rows and the two outer columns
for {set j 0} {$j <= 6} {incr j} {
    rect metal3 [expr {$x0 - $plate_half}] [expr {$row_y($j) - $plate_high}] \
        [expr {$x0 + 10 * $unit_pitch_x + $plate_half}] [expr {$row_y($j) + $plate_high}]
}
foreach i {0 10} {
    set x [expr {$x0 + $i * $unit_pitch_x}]
    rect metal3 [expr {$x - $plate_half}] [expr {$row_y(0) - $plate_high}] [expr {$x + $plate_half}] [expr {$row_y(6) + $plate_high}]
}

# Place the units and run each top plate to its gap track
for {set j 0} {$j <= 6} {incr j} {
    for {set i 0} {$i <= 10} {incr i} {
        set x [expr {$x0 + $i * $unit_pitch_x}]
        set y $row_y($j)
        lassign [unit_track $j $i] net track
        if {[string match c2* $net]} {set size $c2_unit; set cell $c2_cell} else {set size $c3_unit; set cell $c3_cell}
        place $cell $x $y
        set plate_x [expr {$x - 0.73}]
        set plate_edge [expr {$size / 2.0 - 0.25}]
        if {$net eq "dummy"} {
            rect metal4 $plate_x [expr {$y - 0.5}] [expr {$x + $plate_half - 0.26}] [expr {$y + 0.5}]
        } elseif {$track > $y} {
            rect metal4 [expr {$plate_x - 0.15}] [expr {$y + $plate_edge}] [expr {$plate_x + 0.15}] [expr {$track + 0.15}]
            lappend gap_ends($net,$track) $plate_x
        } else {
            rect metal4 [expr {$plate_x - 0.15}] [expr {$track - 0.15}] [expr {$plate_x + 0.15}] [expr {$y - $plate_edge}]
            lappend gap_ends($net,$track) $plate_x
        }
    }
}

# Ground the shields at the right column, where no track runs
foreach gap {2 3} {
    set left [expr {$x0 - 0.3}]
    set right [expr {$x0 + 10 * $unit_pitch_x + 0.3}]
    rect metal4 $left [expr {$gap_y($gap) - 0.15}] $right [expr {$gap_y($gap) + 0.15}]
    square metal4 [expr {$right - 0.3}] $gap_y($gap) 0.44
    square via3 [expr {$right - 0.3}] $gap_y($gap) 0.32
}

# Run each gap track to its net's vertical, and the verticals down to the channel
foreach key [array names gap_ends] {
    lassign [split $key ,] net track
    set end [tcl::mathfunc::max {*}$gap_ends($key)]
    rect metal4 [expr {$vertical($net) - 0.2}] [expr {$track - 0.15}] [expr {$end + 0.15}] [expr {$track + 0.15}]
    stack $vertical($net) $track 2 4
    lappend reach($net) $track
}
lappend reach(vss) $row_y(0)
rect metal3 [expr {$vertical(vss) - 0.3}] [expr {$row_y(0) - 0.5}] [expr {$x0 - $plate_half}] [expr {$row_y(0) + 0.5}]
stack $vertical(vss) $row_y(0) 2 3
foreach net $cap_nets {
    lappend reach($net) $track_y($net)
    rect metal2 [expr {$vertical($net) - 0.15}] [tcl::mathfunc::min {*}$reach($net)] \
        [expr {$vertical($net) + 0.15}] [tcl::mathfunc::max {*}$reach($net)]
    stack $vertical($net) $track_y($net) 2 3
}

# Label the ports at the left end of their tracks
set index 1
foreach net $ports {
    square metal3 0.15 $track_y($net) 0.3 [expr {2 * $track_half($net)}]
    label $net c metal3
    port make $index
    incr index
}

# Write the layout
set output build/gds/nscore.gds
file mkdir [file dirname $output]
select top cell
set bounds [box values]
puts "nscore: cell is [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] by [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] um"
gds write $output
puts "nscore: wrote $output"
quit -noprompt
