# Colshape core layout

# Sizes that still change
set integrator_fingers 15
set finger_width 2.0
set finger_length 0.6
set main_length 0.7
set pair_dummies 2
set c2_unit 4.6
set c3_unit 5.03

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

# Order the input pair in units of two fingers around a shared drain, mirrored from the outside in
# Each mirrored pair of units takes its side order against the running centroid difference,
# which cancels in groups of four units (ABBA). Every unit has tail at both ends, so the row
# has tail on the axis and at its outer ends, where the dummies stand.
set per_side [expr {$integrator_fingers + 1}]
if {$per_side % 2} {error "nscore: the input row needs an even count of fingers in each half"}
set units [expr {$per_side / 2}]
set unit_sides [lrepeat [expr {2 * $units}] {}]
set balance 0
for {set i 0} {$i < $units} {incr i} {
    set left $i
    set right [expr {2 * $units - 1 - $i}]
    set arm [expr {$right - $left}]
    if {$balance > 0} {
        lset unit_sides $left n; lset unit_sides $right p
        set balance [expr {$balance - $arm}]
    } else {
        lset unit_sides $left p; lset unit_sides $right n
        set balance [expr {$balance + $arm}]
    }
}
set sequence {}
foreach unit_side $unit_sides {lappend sequence $unit_side $unit_side}

# Check the centroids at the drawn places, one pitch apart with the axis dummy between the halves
set balance 0
for {set position 0} {$position < 2 * $per_side} {incr position} {
    set place [expr {$position < $per_side ? $position - $per_side : $position - $per_side + 1}]
    incr balance [expr {[lindex $sequence $position] eq "p" ? $place : -$place}]
}
if {$balance != 0} {error "nscore: the sides of the input pair don't share a centroid"}
puts "nscore: pair sides [join $sequence {}], centroid difference [expr {double($balance) / $per_side}] pitches"

# Name the pair fingers, main fingers in the middle, dummies at both ends and on the axis
# The dummies share the tail diffusion at the ends of the units, so they sit on tail and LVS
# drops them as shorted.
set pair_slots {}
for {set i 0} {$i < $pair_dummies} {incr i} {
    lappend devices DUML$i nfet_01v8 $finger_width $finger_length tail tail tail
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
        set length $main_length
    } else {
        set name XMI[string toupper $side][incr fingers($side)]
        set gate c3_$side
        set length $finger_length
    }
    lappend devices $name nfet_01v8 $finger_width $length x$side $gate tail
    lappend pair_slots $name
}
for {set i 0} {$i < $pair_dummies} {incr i} {
    lappend devices DUMR$i nfet_01v8 $finger_width $finger_length tail tail tail
    lappend pair_slots DUMR$i
}
lappend devices DUMC nfet_01v8 $finger_width $finger_length tail tail tail
lappend pair_slots DUMC

# Index the device table
foreach {name model width length drain gate source} $devices {
    if {[info exists device($name)]} {error "nscore: device $name listed twice"}
    if {![regexp {^[np]fet_01v8(_lvt)?$} $model]} {error "nscore: $name has unknown model $model"}
    if {$model eq "pfet_01v8_lvt" && $length < 0.35} {error "nscore: $name is a pfet_01v8_lvt shorter than 0.35 um"}
    if {$width < 0.42 || $length < 0.15} {error "nscore: $name is smaller than 0.42 by 0.15 um"}
    set device($name) [list $model $width $length $drain $gate $source]
}

# Floorplan, from the top: the capacitor array, the analog channel under it, the comparator
# on the axis with the switches on both sides of it, and the logic at the bottom.
# The comparator and the switches are drawn as a p half left of the axis and its mirror
# image, the n half, to the right, so that every p net has the wiring of its n net.

# Half rows: devices from the axis outward, p half then n half
set half_rows {
    row_n    {LNP BP1n BP2n}                   {LNN BN1n BN2n}
    row_p    {LPP BP1p BP2p}                   {LPN BN1p BN2p}
    reset    {RLP RXP}                         {RLN RXN}
    switch_n {XNS2pN XNS1pN XR2pN XR3pN}        {XNS2nN XNS1nN XR2nN XR3nN}
    switch_p {XNS2pP XNS1pP XR2pP XR3pP}        {XNS2nP XNS1nP XR2nP XR3nP}
}
set centre {TAIL CK1p CK2p CK1n CK2n}

# Logic rows: sections of one body net each, top row with the gates down
set logic_top {
    vddd {ISTp ISC1p ISC2p IH1p IH2p RBp0 RBp1 RAp0 RAp1 G1p0 G1p1 G1p2 G2p0 G2p1 G2p2
          G3p0 G3p1 G3p2 NS1D1p NS1D2p NS1D3p NS1D4p NS2D1p NS2D2p NS2D3p NS2D4p
          R2D1p R2D2p R2D3p R2D4p R3D1p R3D2p}
}
set logic_bottom {
    vss {ISTn ISC1n ISC2n IH1n IH2n RBn0 RBn1 RAn0 RAn1 G1n0 G1n1 G1n2 G2n0 G2n1 G2n2
         G3n0 G3n1 G3n2 NS1D1n NS1D2n NS1D3n NS1D4n NS2D1n NS2D2n NS2D3n NS2D4n
         R2D1n R2D2n R2D3n R2D4n R3D1n R3D2n}
}

# Check that every device is placed once
set slots [concat $pair_slots $centre]
foreach {row p_half n_half} $half_rows {set slots [concat $slots $p_half $n_half]}
foreach {body names} [concat $logic_top $logic_bottom] {set slots [concat $slots $names]}
foreach name $slots {
    if {![info exists device($name)]} {error "nscore: slot $name is not in the device table"}
    if {[info exists placed($name)]} {error "nscore: device $name placed twice"}
    set placed($name) 1
}
foreach name [array names device] {
    if {![info exists placed($name)]} {error "nscore: device $name has no slot"}
}
puts "nscore: [array size device] devices in the table"

# Return the devices of one half of a half row
proc half {row side} {
    global half_rows
    foreach {name p_half n_half} $half_rows {
        if {$name eq $row} {return [expr {$side < 0 ? $p_half : $n_half}]}
    }
    error "nscore: no half row $row"
}

# Name the n side of each net, and the p side of each n net
proc mirror {net} {
    set pairs {xp xn lp ln lp_n ln_n outp outn top_p top_n c3_p c3_n c2_p c2_n}
    foreach {p n} $pairs {
        if {$net eq $p} {return $n}
        if {$net eq $n} {return $p}
    }
    return $net
}

# Check that each half row is the mirror image of the other
foreach {row p_half n_half} $half_rows {
    if {[llength $p_half] != [llength $n_half]} {error "nscore: the halves of $row differ in length"}
    foreach p $p_half n $n_half {
        lassign $device($p) p_model p_width p_length
        lassign $device($n) n_model n_width n_length
        if {"$p_model $p_width $p_length" ne "$n_model $n_width $n_length"} {
            error "nscore: $p and $n in $row differ in size"
        }
    }
}

# Share the diffusion of the input row: the terminals from the axis outward alternate between
# tail and the drain of the unit that they split, as the left half names them
set terminals {}
for {set d 0} {$d <= $per_side} {incr d} {
    lappend terminals [expr {$d % 2 ? "x[lindex $sequence [expr {$per_side - $d}]]" : "tail"}]
}
for {set d 0} {$d < $per_side} {incr d} {
    set own x[lindex $sequence [expr {$per_side - 1 - $d}]]
    if {[lsort [lrange $terminals $d [expr {$d + 1}]]] ne [lsort [list tail $own]]} {
        error "nscore: finger $d of the input row can't share its diffusion"
    }
}

# Geometry in um
# Neighbouring fingers share one contact column, 0.29 um between their gates
set finger_pitch [expr {$finger_length + 0.29}]
set main_extra [expr {$main_length - $finger_length}]
if {$main_extra < 0} {error "nscore: the main finger must not be shorter than the unit finger"}
set row_end [expr {($per_side + $pair_dummies + 0.5) * $finger_pitch + $main_extra + 0.145}]

# Place finger d and contact column k of a half, counted from the axis
# The longer main finger, innermost, widens its own two gaps, so that every shared column stays
# at the contact distance from both of its gates.
proc finger_u {d} {
    global finger_pitch main_extra
    return [expr {($d + 1) * $finger_pitch + ($d >= 1 ? $main_extra : $main_extra / 2.0)}]
}
proc column_u {k} {
    global finger_pitch main_extra
    return [expr {($k + 0.5) * $finger_pitch + ($k >= 1 ? $main_extra : 0)}]
}
set row_n_pitch 2.2
set row_n_pin 0.75
set row_p_pitch 1.8
set row_p_pin 0.6
set switch_pitch 1.8
set switch_pin 0.6
set top_pitch 2.2
set top_pin 0.75
set bottom_pitch 1.8
set bottom_pin 0.6
set track_width 0.42
set supply_width 1.0
set track_space 0.3
set pitch_x [expr {$c3_unit + 1.85}]
set pitch_y [expr {$c3_unit + 1.95}]
if {$c2_unit > $c3_unit} {error "nscore: the C2 unit must not be larger than the C3 unit"}
if {$c3_unit < 4.0 || $c3_unit > 6.0} {error "nscore: the C3 unit must lie between 4 and 6 um"}
set ports {top_p top_n vcm comp_clk share_top share_c3 hold outp outn vdda vddd vss}
set switch_gates {r3 r3_n r2 r2_n ns1 ns1_n ns2 ns2_n}

# Heights: the input row's diffusion starts at zero, the rest follows from it
set analog_levels {}
foreach {net above} {top_p 1.1 vcm 1.9 c3_n 2.7 c3_p 4.3 c2_p 5.9} {
    lappend analog_levels $net [expr {$finger_width + $above}]
}
set c2_hops [list [expr {$finger_width + 6.55}] [expr {$finger_width + 7.2}]]
set tail_levels {xn -0.55 xp -1.1 tail -2.0}
set latch_levels {ln -5.25 lp_n -5.25 xp -5.95 outp -5.95 lp -6.65}
set clock_levels {clk_b -11.35 clk_n -13.85 comp_clk -14.55}
set tail_centre -2.9
set row_n_edge -3.4
set row_n_tap -4.35
set row_n_places {4.6 6.8 9.0}
set tail_drop 3.1
set drain_balance 1.02
set latch_balance -0.70
set row_p_edge -7.65
set row_p_rail -10.15
set row_p_places {1.8 7.2 9.0}
set reset_places {3.6 5.4}
set buffer_p_edge -12.85
set buffer_n_edge -15.45
set ground_bus -17.05
set logic_top_rail -18.55
set switch_edge -1.6
set switch_rail 1.2
set gate_top -2.6
set array_bottom [expr {$finger_width + 11.25}]

# Widths in u, the distance from the axis
set comparator_strap [expr {$row_end + 1.3}]
set switch_start [expr {$comparator_strap + 1.0}]
set feed_start 38.5
set feed_pitch 0.7
set ground_strap 44.5
set supply_strap 45.5
set edge 46.2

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

# Mirror: u is the distance from the axis in the half being drawn
set side -1
proc hx {u} {
    global side
    return [expr {$side * $u}]
}
proc hrect {layer u1 y1 u2 y2} {rect $layer [hx $u1] $y1 [hx $u2] $y2}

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

# Land a via with the smallest pads, their long side along x or y
# Pads no wider than a track keep its edges straight where several land side by side.
proc via {level x y {lower x} {upper x}} {
    set sizes {
        1 {via1 0.26 {0.26 0.32} {0.26 0.32}}
        2 {via2 0.28 {0.28 0.37} {0.33 0.33}}
        3 {via3 0.32 {0.32 0.38} {0.33 0.33}}
    }
    lassign [dict get $sizes $level] cut size low high
    foreach metal [list $level [expr {$level + 1}]] pad [list $low $high] long [list $lower $upper] {
        lassign $pad short length
        if {$long eq "x"} {square metal$metal $x $y $length $short} else {square metal$metal $x $y $short $length}
    }
    square $cut $x $y $size
}

# Draw a tap: diffusion, contacts, local interconnect and metal1 along the longer side
proc tap {body x1 y1 x2 y2} {
    if {$body eq "vss"} {set diff psubdiff; set contact psubdiffcont} else {set diff nsubdiff; set contact nsubdiffcont}
    rect $diff $x1 $y1 $x2 $y2
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] x1 x2 y1 y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect locali [expr {$x1 + 0.04}] [expr {$ym - 0.165}] [expr {$x2 - 0.04}] [expr {$ym + 0.165}]
        rect $contact [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        rect metal1 [expr {$x1 + 0.06}] $y1 [expr {$x2 - 0.06}] $y2
        rect viali [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect locali [expr {$xm - 0.165}] [expr {$y1 + 0.04}] [expr {$xm + 0.165}] [expr {$y2 - 0.04}]
        rect $contact [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        rect metal1 $x1 [expr {$y1 + 0.06}] $x2 [expr {$y2 - 0.06}]
        rect viali [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
    }
}

# Generate one device cell for each distinct size and gate side
proc device_cell {model width length gate_up {both 0}} {
    global device_cells
    set key "$model $width $length $gate_up $both"
    if {![info exists device_cells($key)]} {
        set top [expr {$gate_up || $both}]
        set bottom [expr {!$gate_up || $both}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $width l $length nf 1 \
            guard 0 topc $top botc $bottom]
        set device_cells($key) $cell
    }
    return $device_cells($key)
}

proc place {cell x y {orientation {}}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    if {$orientation eq ""} {getcell $cell child 0 0} else {getcell $cell $orientation child 0 0}
}

# Device geometry: the generator shifts a device by half its gate contact's reach
proc geometry {model} {
    if {[string match nfet* $model]} {return {0.155 0.275}} else {return {0.18 0.32}}
}

# Place a half row; return its pins as net, u, height, kind and device
# The diffusion edge is the side of the gate contacts.
proc half_devices {names positions pin edge up} {
    global device
    set pins {}
    foreach name $names u $positions {
        lassign $device($name) model width length drain gate source
        lassign [geometry $model] offset reach
        set half [expr {$width / 2.0}]
        if {$up} {
            set middle [expr {$edge - $half}]
            set origin [expr {$middle + $offset}]
            set gate_y [expr {$edge + $reach}]
        } else {
            set middle [expr {$edge + $half}]
            set origin [expr {$middle - $offset}]
            set gate_y [expr {$edge - $reach}]
        }
        place [device_cell $model $width $length $up] [hx $u] $origin

        # Bring source and drain out to their pin columns, and keep the gate pad low
        set contact [expr {$length / 2.0 + 0.145}]
        hrect metal1 [expr {$u - $pin}] [expr {$middle - 0.15}] [expr {$u - $contact}] [expr {$middle + 0.15}]
        hrect metal1 [expr {$u + $contact}] [expr {$middle - 0.15}] [expr {$u + $pin}] [expr {$middle + 0.15}]
        hrect metal1 [expr {$u - 0.17}] [expr {$gate_y - 0.13}] [expr {$u + 0.17}] [expr {$gate_y + 0.13}]
        lappend pins [list $source [expr {$u - $pin}] $middle s $name $width $length]
        lappend pins [list $gate $u $gate_y g $name $width $length]
        lappend pins [list $drain [expr {$u + $pin}] $middle d $name $width $length]
    }
    return $pins
}

# Reach a track from a pin: a stack at the pin, a stub, a via onto the track
# Each track's extent in the half is kept, so that the tracks are drawn once all pins reach them.
proc reach {channel net u y stub level track_layer} {
    global extent
    set widths {1 0.23 2 0.2 3 0.3 4 0.3}
    set w [expr {[dict get $widths $stub] / 2.0}]
    if {$stub > 1} {stack [hx $u] $y 1 $stub}
    hrect metal$stub [expr {$u - $w}] $y [expr {$u + $w}] $level
    if {$stub < $track_layer} {via $stub [hx $u] $level} else {via $track_layer [hx $u] $level}
    extend $channel $net $u
}

proc extend {channel net u} {
    global extent side
    set key "$channel,$side,$net"
    if {[info exists extent($key)]} {
        lassign $extent($key) low high
        set extent($key) [list [expr {min($low, $u)}] [expr {max($high, $u)}]]
    } else {
        set extent($key) [list $u $u]
    }
}

# Draw the tracks of a channel in both halves
proc draw_tracks {channel levels layer width} {
    global extent side

    # Give a net of both halves the same extent in each, so that its wiring is symmetric
    foreach {net level} $levels {
        if {[mirror $net] ne $net} continue
        set left "$channel,-1,$net"
        set right "$channel,1,$net"
        if {![info exists extent($left)] || ![info exists extent($right)]} continue
        lassign $extent($left) low_left high_left
        lassign $extent($right) low_right high_right
        set extent($left) [list [expr {min($low_left, $low_right)}] [expr {max($high_left, $high_right)}]]
        set extent($right) $extent($left)
    }
    foreach half {-1 1} {
        set side $half
        foreach {net level} $levels {
            set key "$channel,$side,$net"
            if {![info exists extent($key)]} continue
            lassign $extent($key) low high
            hrect metal$layer [expr {$low - 0.2}] [expr {$level - $width / 2.0}] \
                [expr {$high + 0.2}] [expr {$level + $width / 2.0}]
        }
    }
}

# Cross the p and n tracks of a channel at the axis
# The p net leaves the left half on the level of its own side and enters the right half on
# the other level, the n net the other way. The n net stays on the track layer and the p net
# hops, or the other way round when the drawing is flipped.
proc crossover {layer hop own other span width {flip 1}} {
    global side
    set side $flip
    set w [expr {$width / 2.0}]
    set h [expr {$hop == 2 ? 0.15 : 0.17}]
    set low [expr {min($own, $other)}]
    set high [expr {max($own, $other)}]
    hrect metal$layer -$span [expr {$other - $w}] $w [expr {$other + $w}]
    hrect metal$layer -$w [expr {$low - $w}] $w [expr {$high + $w}]
    hrect metal$layer -$w [expr {$own - $w}] $span [expr {$own + $w}]
    set cut [expr {min($layer, $hop)}]
    via $cut [hx -$span] $own
    via $cut [hx $span] $other
    hrect metal$hop -$span [expr {$own - $h}] $h [expr {$own + $h}]
    hrect metal$hop -$h [expr {$low - $h}] $h [expr {$high + $h}]
    hrect metal$hop -$h [expr {$other - $h}] $span [expr {$other + $h}]
}

# Generate every device cell before the top cell is opened
foreach {row p_half n_half} $half_rows {
    set up [expr {$row eq "row_p"}]
    foreach name [concat $p_half $n_half] {
        lassign $device($name) model width length
        device_cell $model $width $length $up
    }
}
foreach name $pair_slots {
    lassign $device($name) model width length
    device_cell $model $width $length 1
}
lassign $device(TAIL) model width length
device_cell $model $width $length 1 1
foreach name {CK1p CK2p CK1n CK2n} up {0 0 1 1} {
    lassign $device($name) model width length
    device_cell $model $width $length $up
}
foreach row [list $logic_top $logic_bottom] gate_up {0 1} {
    foreach {body names} $row {
        foreach name $names {
            lassign $device($name) model width length
            device_cell $model $width $length $gate_up
        }
    }
}
set c3_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $c3_unit l $c3_unit]
set c2_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $c2_unit l $c2_unit]

drc off
snap internal
cellname create nscore
load nscore

# Input row: one diffusion across the axis, its fingers sharing sources and drains
# The drain columns and the inner tail columns run down into the tail channel, the gates up
# into the analog channel. A dummy on the axis and the dummies at both outer ends give every
# finger the same neighbours. The dummies' gates and the tail columns beside them join a metal2
# strap over the diffusion, so that no tail column runs down beside the drain crossover or past
# the outer drain columns.
puts "nscore: drawing the input row"
dict for {net level} $analog_levels {set analog($net) $level}
dict for {net level} $tail_levels {set tails($net) $level}
set finger_origin [expr {$finger_width / 2.0 + 0.155}]
set gate_y [expr {$finger_width + 0.275}]
set strap_y [expr {$finger_width / 2.0}]
set outer_terminal [expr {$per_side + $pair_dummies}]

# Place a dummy and tie its gate down to the strap
proc tie_dummy {name u} {
    global device finger_origin gate_y strap_y
    lassign $device($name) model width length
    place [device_cell $model $width $length 1] [hx $u] $finger_origin
    hrect metal1 [expr {$u - 0.17}] [expr {$gate_y - 0.13}] [expr {$u + 0.17}] [expr {$gate_y + 0.13}]
    stack [hx $u] $gate_y 1 2
    hrect metal2 [expr {$u - 0.15}] $strap_y [expr {$u + 0.15}] $gate_y
}

set side 1
tie_dummy DUMC 0
foreach half {-1 1} {
    set side $half

    # Place the fingers from the axis outward
    for {set d 0} {$d < $per_side} {incr d} {
        set u [finger_u $d]
        set position [expr {$side < 0 ? $per_side - 1 - $d : $per_side + $d}]
        set name [lindex $pair_slots [expr {$pair_dummies + $position}]]
        lassign $device($name) model width length drain gate source
        place [device_cell $model $width $length 1] [hx $u] $finger_origin
        hrect metal1 [expr {$u - 0.17}] [expr {$gate_y - 0.13}] [expr {$u + 0.17}] [expr {$gate_y + 0.13}]
        set net [expr {$side < 0 ? $gate : [mirror $gate]}]
        reach analog $net $u $gate_y 2 $analog($net) 3
    }

    # Place the dummies at the outer end
    for {set j 0} {$j < $pair_dummies} {incr j} {
        set name [lindex $pair_slots [expr {$side < 0 ? $pair_dummies - 1 - $j : $pair_dummies + 2 * $per_side + $j}]]
        tie_dummy $name [finger_u [expr {$per_side + $j}]]
    }

    # Run each inner column down to its track, and land the strap on the tail columns near its ends
    for {set d 0} {$d <= $outer_terminal} {incr d} {
        set u [column_u $d]
        set net [expr {$d <= $per_side ? [lindex $terminals $d] : "tail"}]
        if {$d > 0 && $d < $per_side} {
            hrect metal1 [expr {$u - 0.115}] $tails($net) [expr {$u + 0.115}] 0
            via 1 [hx $u] $tails($net) y x
            extend tail $net $u
        }
        if {$net eq "tail" && ($d <= 2 || $d >= $per_side - 2)} {via 1 [hx $u] $strap_y y x}
    }
    hrect metal2 0 [expr {$strap_y - 0.15}] [column_u 2] [expr {$strap_y + 0.15}]
    hrect metal2 [column_u [expr {$per_side - 2}]] [expr {$strap_y - 0.15}] \
        [column_u $outer_terminal] [expr {$strap_y + 0.15}]

    # Tie the substrate at the outer end to the comparator strap
    set tap_u [expr {$row_end + 0.6}]
    tap vss [hx [expr {$tap_u - 0.25}]] 0.0 [hx [expr {$tap_u + 0.25}]] $finger_width
    hrect metal1 $tap_u 0.85 $comparator_strap 1.35

    # Shield the drain track's end from the strap with a ground bar off the tap
    # The balancing stub on the drain track must see nothing but its own net and the supplies.
    set shield_start [expr {[column_u [expr {$per_side - 1}]] + 0.3}]
    hrect metal1 $shield_start -0.55 [expr {$tap_u + 0.25}] -0.25
    hrect metal1 [expr {$tap_u - 0.25}] -0.55 [expr {$tap_u + 0.25}] 0.5
    hrect metal2 $shield_start -0.55 [expr {$tap_u + 0.25}] -0.25
    via 1 [hx $tap_u] -0.4
}

# Tail channel: cross the drain tracks at the axis, join the tail track across it
foreach half {-1 1} {
    set side $half
    extend tail xp 0.7
    extend tail xn 0.7
    extend tail tail 0
}

# Tail device on the axis, turned so that it is its own mirror image
# Its drain rises to the tail track and its source falls to the tap of the latch row. Its
# gate contacts at both ends reach out on metal1 before they fall on metal4 past the latch
# to the clock under the p row, which keeps the clock away from the latch crossover.
puts "nscore: drawing the latch"
dict for {net level} $latch_levels {set latch($net) $level}
dict for {net level} $clock_levels {set clock($net) $level}
lassign $device(TAIL) model width length
place [device_cell $model $width $length 1 1] 0 $tail_centre 90
set strip [expr {$length / 2.0 + 0.145}]
rect metal1 -0.5 [expr {$tail_centre + $strip}] 0.5 $tails(tail)
via 1 0 $tails(tail) y x
rect metal1 -0.8 $row_n_tap 0.8 [expr {$tail_centre - $strip}]
set tail_gate [expr {$width / 2.0 + 0.275}]
foreach half {-1 1} {
    set side $half
    hrect metal1 [expr {$tail_gate - 0.13}] [expr {$tail_centre - 0.13}] $tail_drop [expr {$tail_centre + 0.13}]
    stack [hx $tail_drop] $tail_centre 1 4
    hrect metal4 [expr {$tail_drop - 0.15}] $clock(clk_b) [expr {$tail_drop + 0.15}] $tail_centre
    via 3 [hx $tail_drop] $clock(clk_b)
    extend clock clk_b $tail_drop
    extend clock clk_b 0
    extend latch lp 0.9
    extend latch ln 0.9
}

# Latch rows of both halves
# The n row has channels above and below: a pin reaches every track of its net, its sources
# fall to the tap under the gates. The p row's sources fall to the rail under it. The reset
# devices stand in the p row with their gates down, so that the clock stays under the row.
foreach half {-1 1} {
    set side $half
    set half_names(n) [half row_n $side]
    set half_names(p) [half row_p $side]
    set pins_n [half_devices $half_names(n) $row_n_places $row_n_pin $row_n_edge 0]
    set pins_p [half_devices $half_names(p) $row_p_places $row_p_pin $row_p_edge 1]
    lassign $device([lindex [half reset $side] 0]) model reset_width
    set pins_r [half_devices [half reset $side] $reset_places $row_p_pin [expr {$row_p_edge - $reset_width}] 0]
    foreach pin $pins_n {
        lassign $pin net u y kind
        set net [expr {$side < 0 ? $net : [mirror $net]}]
        if {$net eq "vss"} {
            hrect metal1 [expr {$u - 0.15}] [expr {$row_n_tap - 0.25}] [expr {$u + 0.15}] $y
            continue
        }
        set up [info exists tails($net)]
        set down [info exists latch($net)]
        if {!$up && !$down} {error "nscore: latch row pin of $net has no track"}
        stack [hx $u] $y 1 [expr {$down ? 4 : 3}]
        if {$up} {reach tail $net $u $y 3 $tails($net) 2}
        if {$down} {reach latch $net $u $y 4 $latch($net) 3}
    }
    foreach pin $pins_p {
        lassign $pin net u y kind name width length
        set net [expr {$side < 0 ? $net : [mirror $net]}]
        if {$net eq "vdda"} {
            set column [expr {$kind eq "s" ? $u + $row_p_pin - $length / 2.0 - 0.145 : $u - $row_p_pin + $length / 2.0 + 0.145}]
            hrect metal1 [expr {$column - 0.115}] $row_p_rail [expr {$column + 0.115}] $y
            continue
        }
        if {![info exists latch($net)]} {error "nscore: latch row pin of $net has no track"}
        reach latch $net $u $y 2 $latch($net) 3
    }
    foreach pin $pins_r {
        lassign $pin net u y kind name width length
        set net [expr {$side < 0 ? $net : [mirror $net]}]
        if {$net eq "vdda"} {
            set column [expr {$kind eq "s" ? $u + $row_p_pin - $length / 2.0 - 0.145 : $u - $row_p_pin + $length / 2.0 + 0.145}]
            hrect metal1 [expr {$u - 0.15}] [expr {$y - $width / 2.0}] $column $y
            hrect metal1 [expr {$u - 0.15}] $row_p_rail [expr {$u + 0.15}] $y
        } elseif {$kind eq "g"} {
            reach clock $net $u $y 2 $clock($net) 3
        } else {
            reach latch $net $u $y 2 $latch($net) 3
        }
    }
}

# Tap of the n row and rail of the p row, each to its strap or port
set row_n_end [expr {[lindex $row_n_places end] + $row_n_pitch / 2.0}]
set row_p_end [expr {max([lindex $row_p_places end], [lindex $reset_places end]) + $row_p_pitch / 2.0}]
tap vss -$row_n_end [expr {$row_n_tap - 0.5}] $row_n_end $row_n_tap
foreach half {-1 1} {
    set side $half
    hrect metal1 [expr {$row_n_end - 0.3}] [expr {$row_n_tap - 0.4}] $comparator_strap [expr {$row_n_tap - 0.1}]
    via 1 [hx $comparator_strap] [expr {$row_n_tap - 0.25}]
}
tap vdda -$row_p_end [expr {$row_p_rail - 0.25}] $row_p_end [expr {$row_p_rail + 0.25}]
rect nwell [expr {-$row_p_end - 0.5}] [expr {$buffer_p_edge - 0.8}] [expr {$row_p_end + 0.5}] [expr {$row_p_edge + 0.9}]

# The outputs end at the sides of the comparator, where the latch of the next stage attaches
set output_port [expr {$comparator_strap - 0.9}]
foreach half {-1 1} {
    set side $half
    extend latch outp $output_port
}

# Clock buffer on the axis under the p row, so that the clock reaches both halves alike
# Its p devices share the p row's well and rail, its n devices sit on the ground bus.
set side 1
set pins [concat [half_devices {CK1p CK2p} {-1.2 1.2} 0.6 $buffer_p_edge 0] [half_devices {CK1n CK2n} {-1.2 1.2} 0.6 $buffer_n_edge 1]]
foreach pin $pins {
    lassign $pin net u y kind name width length
    set column [expr {$kind eq "s" ? $u + 0.6 - $length / 2.0 - 0.145 : $u - 0.6 + $length / 2.0 + 0.145}]
    if {$net eq "vdda"} {
        rect metal1 [expr {$column - 0.115}] $y [expr {$column + 0.115}] $row_p_rail
    } elseif {$net eq "vss"} {
        rect metal1 [expr {$column - 0.115}] $ground_bus [expr {$column + 0.115}] $y
    } else {
        reach clock $net $u $y 2 $clock($net) 3
    }
}
extend clock comp_clk -$edge
tap vss -2.7 [expr {$ground_bus - 0.25}] 2.7 [expr {$ground_bus + 0.25}]

# Switch rows beside the comparator, sources and drains up into the analog channel, gates
# down into a channel of their own that the logic feeds from the outer end
# The gate tracks alternate between n and p gates, so that an edge on one gate pushes its
# neighbours' switches further off rather than on.
puts "nscore: drawing the switches"
set level $gate_top
foreach net $switch_gates {
    set gate_level($net) $level
    set level [expr {$level - 0.7}]
}
set index 0
foreach net $switch_gates {
    set feed($net) [expr {$feed_start + $index * $feed_pitch}]
    incr index
}
foreach half {-1 1} {
    set side $half
    set half_names(n) [half switch_n $side]
    set half_names(p) [half switch_p $side]
    set n_first [expr {$switch_start + $switch_pitch}]
    set p_start [expr {$n_first + ([llength $half_names(n)] + 1) * $switch_pitch}]
    set p_first [expr {$p_start + $switch_pitch}]
    set n_places {}
    set p_places {}
    for {set k 0} {$k < [llength $half_names(n)]} {incr k} {lappend n_places [expr {$n_first + $k * $switch_pitch}]}
    for {set k 0} {$k < [llength $half_names(p)]} {incr k} {lappend p_places [expr {$p_first + $k * $switch_pitch}]}
    set pins [concat [half_devices $half_names(n) $n_places $switch_pin $switch_edge 0] \
        [half_devices $half_names(p) $p_places $switch_pin $switch_edge 0]]
    foreach pin $pins {
        lassign $pin net u y kind
        set net [expr {$side < 0 ? $net : [mirror $net]}]
        if {$kind eq "g"} {
            reach gate $net $u $y 2 $gate_level($net) 3
            extend gate $net $feed($net)
        } else {
            reach analog $net $u $y 2 $analog($net) 3
        }
    }

    # Rails on top, the nwell over the p section
    set n_end [expr {$n_first + ([llength $half_names(n)] - 0.5) * $switch_pitch}]
    set p_end [expr {$p_first + ([llength $half_names(p)] - 0.5) * $switch_pitch}]
    tap vss [hx [expr {$switch_start - 0.6}]] [expr {$switch_rail - 0.25}] [hx [expr {$n_end - 0.3}]] [expr {$switch_rail + 0.25}]
    tap vddd [hx [expr {$p_start - 0.6}]] [expr {$switch_rail - 0.25}] [hx [expr {$p_end - 0.3}]] [expr {$switch_rail + 0.25}]
    hrect nwell [expr {$p_start - 0.9}] [expr {$switch_edge - 0.8}] $p_end [expr {$switch_rail + 0.6}]
    hrect metal1 $comparator_strap [expr {$switch_rail - 0.15}] [expr {$switch_start - 0.5}] [expr {$switch_rail + 0.15}]
    via 1 [hx $comparator_strap] $switch_rail
    hrect metal1 [expr {$p_end - 0.4}] [expr {$switch_rail - 0.15}] $supply_strap [expr {$switch_rail + 0.15}]
    via 1 [hx $supply_strap] $switch_rail
}

# Analog channel: the top plates run out to the ports, vcm joins across the axis
foreach half {-1 1} {
    set side $half
    extend analog top_p $edge
    extend analog vcm $edge
    extend analog vcm 0
    extend analog c3_p 0.9
    extend analog c3_n 0.9
}

# Capacitor array, drawn half by half from the axis outward
# Each half holds nine C3 units of each side, with equal sums of their column numbers so that
# both sides share one centroid; each row reaches the gap above or below it with the units of
# its own side and the other way with the rest, so that each half gap carries one net to its
# bus at the outer end. Rows of one side keep the gap tracks off the other side's plates.
# The C2 units stand next to the axis and cross under the array.
puts "nscore: drawing the capacitor array"
set unit_pattern {
    {c2_p c3_p c3_p c3_p} down
    {c2_n c3_n c3_n c3_n} down
    {c3_p c3_n c3_n c3_p} up
    {c3_p c3_p c3_p c3_p} down
    {c3_n c3_n c3_n c3_n} down
}
set sums {}
foreach net {c3_p c3_n} {
    set units_of_side 0
    set column_sum 0
    foreach {units reach} $unit_pattern {
        foreach unit $units h {0 1 2 3} {
            if {$unit eq $net} {incr units_of_side; incr column_sum $h}
        }
    }
    lappend sums "$units_of_side $column_sum"
}
if {[lindex $sums 0] ne [lindex $sums 1]} {error "nscore: the C3 sides of the array don't share a centroid ($sums)"}
set plate_inner [expr {0.73 + $c3_unit / 2.0 - 0.195}]
set plate_gap 2.78
set plate_half [expr {($c3_unit + 1.86) / 2.0}]
set plate_high [expr {$c3_unit / 2.0 + 0.2}]
set plate_edge [expr {$c3_unit / 2.0 - 0.25}]
for {set h 0} {$h <= 4} {incr h} {set unit_u($h) [expr {$plate_gap + $plate_inner + $h * $pitch_x}]}
for {set r -1} {$r <= 5} {incr r} {set row_y($r) [expr {$array_bottom + ($r + 1) * $pitch_y}]}
for {set g 0} {$g <= 5} {incr g} {set gap_y($g) [expr {$row_y([expr {$g - 1}]) + $pitch_y / 2.0}]}
set bus(c3_p) [expr {$unit_u(4) + $plate_half + 0.6}]
set bus(c3_n) [expr {$bus(c3_p) + 2.0}]

foreach half {-1 1} {
    set side $half
    set orientation [expr {$side < 0 ? "h" : ""}]
    for {set r -1} {$r <= 5} {incr r} {
        hrect metal3 [expr {$unit_u(0) - $plate_half}] [expr {$row_y($r) - $plate_high}] \
            [expr {$unit_u(4) + $plate_half}] [expr {$row_y($r) + $plate_high}]
        for {set h 0} {$h <= 4} {incr h} {
            set u $unit_u($h)
            set y $row_y($r)
            set net dummy
            if {$r >= 0 && $r <= 4 && $h <= 3} {set net [lindex $unit_pattern [expr {2 * $r}] $h]}
            set cell [expr {[string match c2* $net] ? $c2_cell : $c3_cell}]
            place $cell [hx $u] $y $orientation
            set plate [expr {$u - 0.73}]
            if {$net eq "dummy"} {
                hrect metal4 $plate [expr {$y - 0.5}] [expr {$u + $plate_half - 0.26}] [expr {$y + 0.5}]
                continue
            }
            if {[string match c2* $net]} continue

            set own [expr {$net eq "c3_p"}]
            set up [expr {$own == ([lindex $unit_pattern [expr {2 * $r + 1}]] eq "up")}]
            set g [expr {$up ? $r + 1 : $r}]
            if {$up} {
                hrect metal4 [expr {$plate - 0.15}] [expr {$y + $plate_edge}] [expr {$plate + 0.15}] [expr {$gap_y($g) + 0.15}]
            } else {
                hrect metal4 [expr {$plate - 0.15}] [expr {$gap_y($g) - 0.15}] [expr {$plate + 0.15}] [expr {$y - $plate_edge}]
            }
            if {[info exists gap_net($side,$g)] && $gap_net($side,$g) ne $net} {
                error "nscore: gap $g of the array carries both $gap_net($side,$g) and $net"
            }
            set gap_net($side,$g) $net
            if {![info exists gap_low($side,$g)] || $plate < $gap_low($side,$g)} {set gap_low($side,$g) $plate}
        }
    }

    # Join the bottom plates of the outer column, and ground them at the strap
    hrect metal3 [expr {$unit_u(4) - $plate_half}] $row_y(-1) [expr {$unit_u(4) + $plate_half}] $row_y(5)
    hrect metal3 [expr {$unit_u(4)}] [expr {$row_y(-1) - 0.5}] $ground_strap [expr {$row_y(-1) + 0.5}]
    via 2 [hx $ground_strap] $row_y(-1) y x

    # Run each half gap to its bus, and the buses down to the analog channel
    for {set g 0} {$g <= 5} {incr g} {
        if {![info exists gap_net($side,$g)]} continue
        set net $gap_net($side,$g)
        hrect metal4 [expr {$gap_low($side,$g) - 0.17}] [expr {$gap_y($g) - 0.17}] [expr {$bus($net) + 0.17}] [expr {$gap_y($g) + 0.17}]
        stack [hx $bus($net)] $gap_y($g) 2 4
        lappend bus_top($side,$net) $gap_y($g)
    }
    foreach net {c3_p c3_n} {
        set top [tcl::mathfunc::max {*}$bus_top($side,$net)]
        hrect metal2 [expr {$bus($net) - 0.15}] $analog($net) [expr {$bus($net) + 0.15}] $top
        via 2 [hx $bus($net)] $analog($net)
        extend analog $net $bus($net)
    }
}

# C2 units next to the axis: each lower unit falls to its side's track, each upper unit
# falls to a hop that crosses the axis under the array to the other side's descent
# The verticals keep 1 um from each other and 0.6 um from the plates, which are wide metal4.
set c2_plate_inner [expr {$unit_u(0) - 0.73 - $c2_unit / 2.0 + 0.195}]
set descent 2.01
set riser 0.67
lassign $c2_hops low_hop high_hop
foreach sign {-1 1} hop [list $low_hop $high_hop] {
    rect metal4 [expr {$sign * ($descent - 0.17)}] [expr {$row_y(0) - 0.17}] [expr {$sign * ($c2_plate_inner + 0.1)}] [expr {$row_y(0) + 0.17}]
    rect metal4 [expr {$sign * ($riser - 0.17)}] [expr {$row_y(1) - 0.17}] [expr {$sign * ($c2_plate_inner + 0.1)}] [expr {$row_y(1) + 0.17}]
    rect metal4 [expr {$sign * $descent - 0.17}] $analog(c2_p) [expr {$sign * $descent + 0.17}] [expr {$row_y(0) + 0.17}]
    rect metal4 [expr {$sign * $riser - 0.17}] [expr {$hop - 0.165}] [expr {$sign * $riser + 0.17}] [expr {$row_y(1) + 0.17}]
    via 3 [expr {$sign * $riser}] $hop
    via 3 [expr {-$sign * $descent}] $hop
    rect metal3 [expr {$sign * ($riser + 0.19)}] [expr {$hop - 0.16}] [expr {-$sign * ($descent + 0.19)}] [expr {$hop + 0.16}]
}
foreach half {-1 1} {
    set side $half
    via 3 [hx $descent] $analog(c2_p)
    extend analog c2_p $descent
}

# Balance the crossovers: each puts its hopping net on another metal than its partner. Two
# stubs take the difference back, each near nothing but its own net and the supplies. One runs
# a drain track on past its outer column, so that the drains fall alike until the latch acts;
# the other hangs under a latch p device's drain and sets the decision. A positive length
# loads the p side, a negative one the n side.
set side [expr {$drain_balance < 0 ? 1 : -1}]
set drain_end [lindex $extent(tail,$side,xp) 1]
hrect metal2 $drain_end [expr {$tails(xp) - 0.15}] [expr {$drain_end + 0.2 + abs($drain_balance)}] [expr {$tails(xp) + 0.15}]
set side [expr {$latch_balance < 0 ? 1 : -1}]
set flag [expr {[lindex $row_p_places 0] + $row_p_pin}]
set flag_top [expr {$row_p_edge - [lindex $device(LPP) 1] / 2.0}]
if {$latch_balance != 0} {
    set column [expr {[lindex $row_p_places 0] + [lindex $device(LPP) 2] / 2.0 + 0.03}]
    hrect metal1 $column [expr {$flag_top - 0.13 - abs($latch_balance)}] [expr {$flag + 0.15}] $flag_top
}

# Draw the channels and their crossovers
draw_tracks analog $analog_levels 3 0.34
draw_tracks tail $tail_levels 2 0.3
draw_tracks latch $latch_levels 3 0.34
draw_tracks clock $clock_levels 3 0.34
draw_tracks gate [concat {*}[lmap net $switch_gates {list $net $gate_level($net)}]] 3 0.34
crossover 3 4 $analog(c3_p) $analog(c3_n) 0.7 0.34
crossover 2 3 $tails(xp) $tails(xn) 0.5 0.3 -1
crossover 3 2 $latch(lp) $latch(ln) 0.7 0.34 1

# Comparator straps from the input row down to the ground bus
foreach x [list -$comparator_strap $comparator_strap] {
    rect metal2 [expr {$x - 0.15}] $ground_bus [expr {$x + 0.15}] $switch_rail
    via 1 $x $ground_bus
}
rect metal1 -$ground_strap [expr {$ground_bus - 0.3}] $ground_strap [expr {$ground_bus + 0.3}]

# Logic block: two rows with a channel of packed tracks between them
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
    global device top_pin bottom_pin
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
        lassign [geometry $model] offset reach
        set half [expr {$width / 2.0}]
        if {$up} {
            set middle [expr {$diff_edge - $half}]
            set origin [expr {$middle + $offset}]
            set gate_y [expr {$diff_edge + $reach}]
        } else {
            set middle [expr {$diff_edge + $half}]
            set origin [expr {$middle - $offset}]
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
        if {$body ne "vss"} {
            rect nwell [expr {$first - $pitch / 2.0}] $well_low [expr {$last + $pitch / 2.0}] $well_high
        }
        tap $body $x1 [expr {$rail - 0.25}] $x2 [expr {$rail + 0.25}]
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

# Centre both rows on the axis
puts "nscore: drawing the logic"
set top_width [expr {[llength [row_slots $logic_top 0 $top_pitch]] * $top_pitch + $top_pitch}]
set bottom_width [expr {[llength [row_slots $logic_bottom 0 $bottom_pitch]] * $bottom_pitch + $bottom_pitch}]
if {$top_width / 2.0 > $feed_start - 1.0} {error "nscore: the logic rows reach the gate feeds"}
set top_slots [row_slots $logic_top [expr {-$top_width / 2.0 + $top_pitch}] $top_pitch]
set bottom_slots [row_slots $logic_bottom [expr {-$bottom_width / 2.0 + $bottom_pitch}] $bottom_pitch]

# Assign channel tracks, supplies first, the rest packed from the left
# The logic inputs run to the left edge, the switch gates to their feeds at both ends.
set supplies {vss vddd}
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
foreach net {share_top share_c3 hold} {
    if {![info exists low($net)]} {error "nscore: logic input $net has no pin"}
    set low($net) -$edge
}
foreach net $switch_gates {
    if {![info exists low($net)]} {error "nscore: switch gate $net has no driver"}
    set low($net) -$feed($net)
    set high($net) $feed($net)
}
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

# Keep the switch gates together in their alternating order, where the first of them fell
set first [lsearch -exact -index 2 $tracks [lindex $switch_gates 0]]
foreach net $switch_gates {
    set index [lsearch -exact -index 2 $tracks $net]
    if {[llength [lindex $tracks $index]] != 3} {error "nscore: switch gate $net shares a channel track"}
    set first [expr {min($first, $index)}]
}
set rest {}
foreach track $tracks {
    if {[lsearch -exact $switch_gates [lindex $track 2]] < 0} {lappend rest $track}
}
set gates [lmap net $switch_gates {lindex $tracks [lsearch -exact -index 2 $tracks $net]}]
set tracks [concat [lrange $rest 0 [expr {$first - 1}]] $gates [lrange $rest $first end]]
puts "nscore: [array size low] logic nets on [llength $tracks] channel tracks"

# Stack the tracks above the bottom row, and hang the block under the ground bus
set widest_bottom [widest $logic_bottom]
set widest_top [widest $logic_top]
set y [expr {0.8 + $widest_bottom + 0.275 + 0.19 + 0.4}]
foreach track $tracks {
    set width [lindex $track 0]
    foreach net [lrange $track 2 end] {
        set track_y($net) [expr {$y + $width / 2.0}]
        set track_half($net) [expr {$width / 2.0}]
    }
    set y [expr {$y + $width + $track_space}]
}
set top_edge [expr {$y - $track_space + 0.3 + 0.33 + 0.32}]
set shift [expr {$logic_top_rail - ($top_edge + $widest_top + 0.8)}]
set bottom_rail $shift
set bottom_edge [expr {$shift + 0.8 + $widest_bottom}]
set top_edge [expr {$top_edge + $shift}]
foreach net [array names track_y] {set track_y($net) [expr {$track_y($net) + $shift}]}

set bottom_pins [draw_row $bottom_slots bottom $bottom_edge $bottom_rail]
set top_pins [draw_row $top_slots top $top_edge $logic_top_rail]
draw_taps $bottom_slots $bottom_pitch $bottom_rail 0 0
draw_taps $top_slots $top_pitch $logic_top_rail [expr {$top_edge - 0.7}] [expr {$logic_top_rail + 0.6}]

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

# Feed the switch gates from both ends of the logic channel
foreach net $switch_gates {
    foreach x [list -$feed($net) $feed($net)] {
        rect metal2 [expr {$x - 0.1}] $track_y($net) [expr {$x + 0.1}] $gate_level($net)
        via 2 $x $track_y($net) y x
        via 2 $x $gate_level($net) y x
    }
}

# Supply straps at both edges: ground from the logic rail to the array, the logic supply
# from its rail to the switch rails
foreach x [list -$ground_strap $ground_strap] {
    rect metal2 [expr {$x - 0.3}] $bottom_rail [expr {$x + 0.3}] [expr {$array_bottom + 0.5}]
    foreach y [list $bottom_rail $ground_bus] {via 1 $x $y y x}
}
foreach x [list -$supply_strap $supply_strap] {
    rect metal2 [expr {$x - 0.3}] $logic_top_rail [expr {$x + 0.3}] [expr {$switch_rail + 0.3}]
    via 1 $x $logic_top_rail y x
}
rect metal1 -$ground_strap [expr {$bottom_rail - 0.15}] $ground_strap [expr {$bottom_rail + 0.15}]
rect metal1 -$supply_strap [expr {$logic_top_rail - 0.15}] $supply_strap [expr {$logic_top_rail + 0.15}]

# Label the ports: the outputs at the sides of the comparator, the rest at the edges
puts "nscore: labelling the ports"
set port_place [list \
    top_p [list -$edge $analog(top_p) metal3] top_n [list $edge $analog(top_p) metal3] \
    vcm [list -$edge $analog(vcm) metal3] comp_clk [list -$edge $clock(comp_clk) metal3] \
    share_top [list -$edge $track_y(share_top) metal3] share_c3 [list -$edge $track_y(share_c3) metal3] \
    hold [list -$edge $track_y(hold) metal3] outp [list -$output_port $latch(outp) metal3] \
    outn [list $output_port $latch(outp) metal3] vdda [list [expr {-$row_p_end + 0.3}] $row_p_rail metal1] \
    vddd [list -$supply_strap [expr {$switch_rail - 1.0}] metal2] vss [list -$ground_strap [expr {$ground_bus + 1.0}] metal2]]
set index 1
foreach net $ports {
    lassign [dict get $port_place $net] x y layer
    set x [expr {$x > 0 ? $x - 0.15 : $x + 0.15}]
    if {abs($x) > $edge - 1.0} {
        if {$x > 0} {rect $layer [expr {$x - 0.15}] [expr {$y - 0.17}] $edge [expr {$y + 0.17}]} else {rect $layer -$edge [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$y + 0.17}]}
    }
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $net c $layer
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
