# SETUP
set out [lindex $argv end]
drc off
snap internal
cellname rename (UNNAMED) ilmatch_core
load ilmatch_core -silent

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Places a kit transistor with its lower left corner at x y (um) and records where its
# source/drain strips and gate contact rows fall. The kit draws every strip 0.29 um wide at a
# fixed pitch, and a pfet's n-well reaches 0.18 um past its diffusion.
proc device {kind name x y args} {
    global dev
    set params [dict merge [sky130::${kind}_defaults] {guard 0} $args]
    select top cell
    box position ${x}um ${y}um
    magic::gencell sky130::$kind $name {*}$params
    select cell $name
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    set nf [dict get $params nf]
    if {[string match *pfet* $kind]} {
        lassign {0.18 0.5 0.32} inset edge gate_row
    } else {
        lassign {0 0.44 0.275} inset edge gate_row
    }
    set left [expr {$x1 + $inset}]
    set pitch [expr {($x2 - $inset - $left - 0.29) / $nf}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [grid [expr {$left + 0.145 + $j * $pitch}]]
    }
    set bottom [expr {$y1 + ([dict get $params botc] ? $edge : 0.13)}]
    set top [expr {$y2 - ([dict get $params topc] ? $edge : 0.13)}]
    set dev($name) [dict create box [list $x1 $y1 $x2 $y2] strips $strips \
        bottom $bottom top $top l [dict get $params l] \
        gate_top [expr {$top + $gate_row}] gate_bottom [expr {$bottom - $gate_row}]]
}

proc geometry {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc strip {name index} {
    return [lindex [geometry $name strips] $index]
}

# Strips of one parity (0 or 1) joined by a metal2 bar from y1 to y2, returned as x1 x2.
proc bar {name parity y1 y2} {
    set strips [geometry $name strips]
    set used {}
    for {set j $parity} {$j < [llength $strips]} {incr j 2} {
        lappend used [lindex $strips $j]
    }
    foreach x $used {
        rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    set x1 [expr {[lindex $used 0] - 0.2}]
    set x2 [expr {[lindex $used end] + 0.2}]
    rect metal2 $x1 $y1 $x2 $y2
    return [list $x1 $x2]
}

# Gate contact row (top or bottom) strapped by a metal1 bar of the given height, doubled in
# metal2 when it is tall enough, and returned as y1 y2. Below 0.26 um of length the pads of
# neighbouring fingers sit closer than the poly and li spacing, so the row is filled.
proc gate_bar {name side height {x1 ""} {x2 ""} {doubled 1}} {
    set strips [geometry $name strips]
    if {$x1 eq ""} {set x1 [expr {[lindex $strips 0] + 0.15}]}
    if {$x2 eq ""} {set x2 [expr {[lindex $strips end] - 0.15}]}
    set row [geometry $name gate_$side]
    if {[geometry $name l] < 0.26} {
        rect poly [expr {[lindex $strips 0] + 0.175}] [expr {$row - 0.165}] \
            [expr {[lindex $strips end] - 0.175}] [expr {$row + 0.165}]
        rect li [expr {[lindex $strips 0] + 0.175}] [expr {$row - 0.085}] \
            [expr {[lindex $strips end] - 0.175}] [expr {$row + 0.085}]
    }
    if {$side eq "top"} {
        set y1 [expr {$row - 0.115}]
        set y2 [expr {$y1 + $height}]
    } else {
        set y2 [expr {$row + 0.115}]
        set y1 [expr {$y2 - $height}]
    }
    rect metal1 $x1 $y1 $x2 $y2
    if {$doubled && $height >= 0.5} {
        rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        rect metal2 $x1 $y1 $x2 $y2
    }
    return [list $y1 $y2]
}

# Via stack from metal "from" up to metal "to" over one box, with every metal between.
proc stack {from to x1 y1 x2 y2} {
    set cuts {via1 via2 via3}
    for {set level $from} {$level < $to} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] \
            [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
    rect metal$to $x1 $y1 $x2 $y2
}

proc vertical {x y1 y2} {
    rect metal3 $x $y1 [expr {$x + 0.7}] $y2
}

# Stack of vias 0.7 um wide at x inside a band y1 y2.
proc landing {x band from to} {
    stack $from $to $x [expr {[lindex $band 0] + 0.1}] [expr {$x + 0.7}] [expr {[lindex $band 1] - 0.1}]
}

proc right {name} {
    return [lindex [geometry $name box] 2]
}

# Tap ring (psd on the substrate, nsd in a well) on the centre line of the given box,
# contacted all round and covered in metal1.
proc ring {tap x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $tap]
    foreach {a1 b1 a2 b2 along} [list $x1 $y1 $x2 $y1 x  $x1 $y2 $x2 $y2 x \
            $x1 $y1 $x1 $y2 y  $x2 $y1 $x2 $y2 y] {
        rect $tap [expr {$a1 - 0.215}] [expr {$b1 - 0.215}] [expr {$a2 + 0.215}] [expr {$b2 + 0.215}]
        rect li [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
        if {$along eq "x"} {
            set cut [list [expr {$a1 + 0.3}] [expr {$b1 - 0.085}] [expr {$a2 - 0.3}] [expr {$b2 + 0.085}]]
        } else {
            set cut [list [expr {$a1 - 0.085}] [expr {$b1 + 0.3}] [expr {$a2 + 0.085}] [expr {$b2 - 0.3}]]
        }
        rect $contact {*}$cut
        rect mcon {*}$cut
        rect metal1 [expr {$a1 - 0.115}] [expr {$b1 - 0.115}] [expr {$a2 + 0.115}] [expr {$b2 + 0.115}]
    }
}

# INPUT STAGE
# Below L 0.26 um the kit contacts alternate fingers at one end only; min_allc 0 asks for every
# finger to be contacted at both ends, which the gate resistance on the board assumes.
set finger {w 5 l 0.15 min_allc 0}
set row 42
device sky130_fd_pr__nfet_01v8 MR 4 $row {*}$finger nf 4
lassign [geometry MR box] mr_x1 - mr_x2
device sky130_fd_pr__nfet_01v8 M1 [expr {$mr_x2 + 1.6}] $row {*}$finger nf 48
lassign [geometry M1 box] m1_x1 - m1_x2
device sky130_fd_pr__nfet_01v8 M2 [expr {$m1_x2 + 4.0}] $row {*}$finger nf 48
lassign [geometry M2 box] m2_x1 - m2_x2
set low [list [expr {$row + 0.74}] [expr {$row + 1.74}]]
set high [list [expr {$row + 3.64}] [expr {$row + 4.64}]]

lassign [bar MR 0 {*}$low] - mr_source
lassign [bar MR 1 {*}$high] - mr_drain
rect metal2 [expr {$mr_x1 - 1.2}] [lindex $high 0] $mr_drain [lindex $high 1]
rect metal2 [expr {$mr_x1 - 2.0}] [lindex $low 0] $mr_source [lindex $low 1]
set mr_gate_top [gate_bar MR top 1.0 [expr {$mr_x1 - 1.2}]]
set mr_gate_bottom [gate_bar MR bottom 1.0 [expr {$mr_x1 - 1.2}]]

bar M1 0 {*}$low
bar M1 1 {*}$high
set m1_gate_top [gate_bar M1 top 1.0 [expr {$m1_x1 - 1.2}] [expr {$m1_x2 + 1.2}]]
set m1_gate_bottom [gate_bar M1 bottom 1.0 [expr {$m1_x1 - 1.2}] [expr {$m1_x2 + 1.2}]]

bar M2 0 {*}$high
bar M2 1 {*}$low
set m2_gate_top [gate_bar M2 top 1.0 "" [expr {$m2_x2 + 1.2}]]
set m2_gate_bottom [gate_bar M2 bottom 1.0 "" [expr {$m2_x2 + 1.2}]]

# Cascode node: M1's drains and M2's sources are two devices, so their bars are joined in metal
rect metal2 [expr {$m1_x1 + 0.3}] [lindex $high 0] [expr {$m2_x2 - 0.3}] [lindex $high 1]

set ring_bottom [expr {[lindex $m1_gate_bottom 0] - 0.7}]
set ring_top [expr {[lindex $m1_gate_top 1] + 0.7}]

# FOLLOWER
device sky130_fd_pr__nfet_01v8 MSF [expr {$m2_x2 + 4.6}] $row {*}$finger nf 36
lassign [geometry MSF box] msf_x1 - msf_x2
set out_band [list [expr {$row + 3.79}] [expr {$row + 4.59}]]
device sky130_fd_pr__nfet_01v8 MSK [expr {$msf_x2 + 3.0}] [expr {$row + 3.56}] w 1 l 1 nf 20 botc 0
lassign [geometry MSK box] msk_x1 - msk_x2

bar MSF 0 {*}$low
lassign [bar MSF 1 {*}$high] out_x1
lassign [bar MSK 1 {*}$out_band] - out_x2
rect metal2 $out_x1 [lindex $out_band 0] $out_x2 [lindex $out_band 1]
set msf_gate_top [gate_bar MSF top 1.0 [expr {$msf_x1 - 1.2}]]
set msf_gate_bottom [gate_bar MSF bottom 1.0 [expr {$msf_x1 - 1.2}]]
set msk_gate [gate_bar MSK top 0.6 "" [expr {$msk_x2 + 1.2}] 0]

# BIAS
set mirror {w 5 l 2 nf 16}
set core {w 5 l 3 nf 2}
set mirror_rows {{MPRA MPRB MPRC} {MP1 MP2 MPK}}
set mirror_drains {MPRA vbn MPRB vbn MPRC vbn MP1 vgn MP2 vgp MPK vbsk}
set mirror_x 21
set mirror_y 4

# PMOS mirror, one row of units at a time sharing source and gate bars
set y $mirror_y
foreach names $mirror_rows {
    set x $mirror_x
    foreach name $names {
        device sky130_fd_pr__pfet_01v8 $name $x $y {*}$mirror
        set x [expr {[right $name] + 1.6}]
        set vdd_band($name) [list [expr {$y + 0.75}] [expr {$y + 2.75}]]
        set drain_band($name) [list [expr {$y + 3.25}] [expr {$y + 5.25}]]
        bar $name 0 {*}$vdd_band($name)
        set drain($name) [bar $name 1 {*}$drain_band($name)]
    }
    set first [lindex $names 0]
    set mirror_right [right [lindex $names end]]
    set gate_top($first) [gate_bar $first top 0.8 [expr {$mirror_x - 1.6}] [expr {$mirror_right - 0.3}]]
    set gate_bottom($first) [gate_bar $first bottom 0.8 [expr {$mirror_x - 1.6}] [expr {$mirror_right - 0.3}]]
    foreach name [lrange $names 0 end-1] next [lrange $names 1 end] {
        if {[dict get $mirror_drains $name] eq [dict get $mirror_drains $next]} {
            rect metal2 [lindex $drain($name) 1] [lindex $drain_band($name) 0] \
                [lindex $drain($next) 0] [lindex $drain_band($name) 1]
        }
    }
    set y [expr {$y + 6.6}]
}
lassign $mirror_rows lower upper
set mirror_bottom [lindex $gate_bottom([lindex $lower 0]) 0]
set mirror_top [lindex $gate_top([lindex $upper 0]) 1]
set mirror_ring [list 6.5 [expr {$mirror_bottom - 0.7}] [expr {$mirror_right + 1.5}] [expr {$mirror_top + 0.7}]]

set x [lindex $drain(MP2) 0]
rect metal2 $x [lindex $drain_band(MP2) 0] [expr {$x + 0.6}] [lindex $gate_top(MP1) 1]

device sky130_fd_pr__pfet_01v8 MSP 8 [expr {[lindex $drain_band(MP1) 0] + 0.29}] w 0.42 l 10 nf 1
set msp_band [list [expr {[geometry MSP bottom] + 0.08}] [expr {[geometry MSP top] - 0.08}]]
set msp_gate [gate_bar MSP top 0.4 "" "" 0]

# Core, MB1 in the middle of the MB2 units, with the start-up devices and MKR beside it
set core_y [expr {[lindex $mirror_ring 3] + 3.7}]
set core_top [expr {$core_y + 5.44}]
device sky130_fd_pr__nfet_01v8 MSU 8 [expr {$core_top - 0.55}] w 0.42 l 1 nf 1 botc 0
device sky130_fd_pr__nfet_01v8 MSD [expr {[right MSU] + 0.6}] [expr {$core_top - 1.13}] w 1 l 1 nf 1 botc 0
set x [expr {[right MSD] + 1.6}]
foreach name {MB2A MB2B MB1 MB2C MB2D} {
    device sky130_fd_pr__nfet_01v8 $name $x $core_y {*}$core
    set x [expr {[right $name] + 1.2}]
}
device sky130_fd_pr__nfet_01v8 MKR [expr {$x + 0.45}] [expr {$core_top - 1.13}] w 1 l 1 nf 1 botc 0
set core_x1 [lindex [geometry MB2A box] 0]
set core_x2 [right MB2D]

set track(ns) [list [expr {$core_y + 0.64}] [expr {$core_y + 1.54}]]
set track(vss) [list [expr {$core_y + 1.74}] [expr {$core_y + 2.64}]]
set track(vgp) [list [expr {$core_y + 3.24}] [expr {$core_y + 4.14}]]
set track(vgn) [list [expr {$core_y + 4.34}] [expr {$core_y + 5.24}]]
foreach name {MB2A MB2B MB2C MB2D} {
    bar $name 0 {*}$track(ns)
    bar $name 1 {*}$track(vgp)
}
bar MB1 0 {*}$track(vss)
lassign [bar MB1 1 {*}$track(vgn)] mb1_drain
rect metal2 $core_x1 [lindex $track(ns) 0] [expr {$core_x2 + 1.0}] [lindex $track(ns) 1]
rect metal2 [expr {[strip MSU 1] - 0.15}] [lindex $track(vgp) 0] [expr {$core_x2 - 0.3}] [lindex $track(vgp) 1]
set core_gate_top [gate_bar MB1 top 0.8 [expr {[strip MSD 0] + 0.15}] [expr {$core_x2 - 0.15}]]
set core_gate_bottom [gate_bar MB1 bottom 0.8 [expr {$core_x1 - 1.2}] [expr {$core_x2 - 0.15}]]
rect metal2 $mb1_drain [lindex $track(vgn) 0] [expr {$mb1_drain + 0.4}] [lindex $core_gate_top 1]
set core_ring [list 6.5 [expr {[lindex $core_gate_bottom 0] - 0.7}] [expr {[right MKR] + 1.5}] \
    [expr {[lindex $core_gate_top 1] + 0.7}]]

set msu_gate [gate_bar MSU top 0.4 "" "" 0]
gate_bar MSD top 0.4 "" "" 0
set mkr_gate [gate_bar MKR top 0.4 "" "" 0]
rect metal1 [expr {[strip MKR 0] - 0.115}] [expr {[geometry MKR top] - 0.2}] \
    [expr {[strip MKR 0] + 0.6}] [lindex $mkr_gate 1]

# PASSIVES

# GUARD RINGS AND TAPS
ring psd [expr {$mr_x1 - 1.8}] $ring_bottom [expr {$m1_x2 + 1.8}] $ring_top
ring psd [expr {$m2_x1 - 0.9}] $ring_bottom [expr {$m2_x2 + 1.8}] $ring_top
ring psd [expr {$msf_x1 - 1.8}] $ring_bottom [expr {$msk_x2 + 1.8}] $ring_top
ring psd {*}$core_ring
ring nsd {*}$mirror_ring
lassign $mirror_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]

# Sources of the small devices run straight down to their ring
foreach {x -} [geometry MSK strips] {
    rect metal1 [expr {$x - 0.115}] $ring_bottom [expr {$x + 0.115}] [geometry MSK bottom]
}
foreach {name index} {MSU 0 MSD 1 MKR 1} {
    set x [strip $name $index]
    rect metal1 [expr {$x - 0.115}] [lindex $core_ring 1] [expr {$x + 0.115}] [geometry $name bottom]
}

# WIRING
set top_edge 56.5
set track(src) {50.0 51.0}
set track(out) {50.0 51.0}
set track(drn) {51.5 53.0}
set track(vdd) {53.5 55.0}
set track(vbsk) {33.0 34.0}
set track(ns_up) {35.0 36.0}

# Gate straps joining the top and bottom bars
foreach {x bottom_bar top_bar y2} [list \
        [expr {$mr_x1 - 1.15}] $mr_gate_bottom $mr_gate_top $top_edge \
        [expr {$m1_x1 - 1.15}] $m1_gate_bottom $m1_gate_top $top_edge \
        [expr {$m1_x2 + 0.45}] $m1_gate_bottom $m1_gate_top [lindex $m1_gate_top 1] \
        [expr {$m2_x2 + 0.45}] $m2_gate_bottom $m2_gate_top $top_edge \
        [expr {$msf_x1 - 1.15}] $msf_gate_bottom $msf_gate_top [lindex $track(drn) 1] \
        [expr {$core_x1 - 1.15}] $core_gate_bottom $core_gate_top [lindex $core_gate_top 1] \
        [expr {$mirror_x - 1.55}] $gate_bottom(MPRA) $gate_top(MP1) [lindex $gate_top(MP1) 1]] {
    landing $x $bottom_bar 2 3
    landing $x $top_bar 2 3
    vertical $x [lindex $bottom_bar 0] $y2
}

# vbn: the replica's diode and the mirror's three outputs on a spine up the left edge
set x [expr {$mr_x1 - 1.15}]
landing $x $high 2 3
rect metal2 [expr {$x - 0.05}] [lindex $drain_band(MPRA) 0] [lindex $drain(MPRA) 0] [lindex $drain_band(MPRA) 1]
landing $x $drain_band(MPRA) 2 3
vertical $x [lindex $drain_band(MPRA) 0] [lindex $mr_gate_bottom 0]

# src and drn
foreach offset {4.0 11.5 19.0} {
    set x [expr {$m1_x1 + $offset}]
    landing $x $low 2 3
    vertical $x [lindex $low 0] [lindex $track(src) 1]
    landing $x $track(src) 3 4
    set x [expr {$m2_x1 + $offset}]
    landing $x $low 2 3
    vertical $x [lindex $low 0] [lindex $track(drn) 1]
    landing $x $track(drn) 3 4
}
landing [expr {$msf_x1 - 1.15}] $track(drn) 3 4
rect metal4 0 [lindex $track(src) 0] [expr {$m1_x1 + 19.7}] [lindex $track(src) 1]
rect metal4 [expr {$m2_x1 + 4.0}] [lindex $track(drn) 0] 150 [lindex $track(drn) 1]

# Follower output and supply
set x [expr {$msf_x2 + 1.15}]
landing $x $out_band 2 3
vertical $x [lindex $out_band 0] [lindex $track(out) 1]
landing $x $track(out) 3 4
rect metal4 $x [lindex $track(out) 0] 150 [lindex $track(out) 1]
foreach offset {4.0 12.0} {
    set x [expr {$msf_x1 + $offset}]
    landing $x $low 2 3
    vertical $x [lindex $low 0] [lindex $track(vdd) 1]
    landing $x $track(vdd) 3 4
}
rect metal4 [expr {$msf_x1 + 4.0}] [lindex $track(vdd) 0] 150 [lindex $track(vdd) 1]

# Mirror supply: the source bars of both rows to the n-tap ring, the ring to the supply track
lassign $mirror_ring ring_x1 - ring_x2
foreach name [list $lower $upper] {
    set band $vdd_band([lindex $name 0])
    rect metal2 [expr {$ring_x1 - 0.2}] [lindex $band 0] [expr {$ring_x2 + 0.2}] [lindex $band 1]
    stack 1 2 [expr {$ring_x1 - 0.2}] [lindex $band 0] [expr {$ring_x1 + 0.2}] [lindex $band 1]
    stack 1 2 [expr {$ring_x2 - 0.2}] [lindex $band 0] [expr {$ring_x2 + 0.2}] [lindex $band 1]
}
set x [expr {$ring_x2 + 4.0}]
set band $drain_band(MPRA)
rect metal1 $ring_x2 [lindex $band 0] [expr {$x + 0.7}] [lindex $band 1]
landing $x $band 1 3
vertical $x [lindex $band 0] [lindex $track(vdd) 1]
landing $x $track(vdd) 3 4
lassign [bar MSP 0 {*}$msp_band] msp_source
rect metal2 $msp_source [lindex $vdd_band(MP1) 0] [expr {$msp_source + 0.4}] [lindex $msp_band 1]

# vgn and vgp between the mirror and the core
set x [expr {$mirror_x + 4.0}]
landing $x $drain_band(MP1) 2 3
vertical $x [lindex $drain_band(MP1) 0] [lindex $core_gate_bottom 1]
landing $x $core_gate_bottom 2 3
set x [expr {[strip MB2C 1] - 0.35}]
landing $x $gate_top(MP1) 2 3
vertical $x [lindex $gate_top(MP1) 0] [lindex $track(vgp) 1]
landing $x $track(vgp) 2 3
set y [geometry MSU bottom]
bar MSU 1 [expr {$y + 0.08}] [expr {$y + 0.34}]
rect metal2 [expr {[strip MSU 1] - 0.2}] [lindex $track(vgp) 0] [expr {[strip MSU 1] + 0.2}] [expr {$y + 0.34}]

# MB1's source to the ring, ns up the right side to the resistor
set x [expr {[strip MB1 0] + 0.3}]
set y [lindex $core_ring 3]
landing $x $track(vss) 2 3
vertical $x [lindex $track(vss) 0] [expr {$y + 0.2}]
stack 1 3 $x [expr {$y - 0.2}] [expr {$x + 0.7}] [expr {$y + 0.2}]
set x [expr {$core_x2 + 0.2}]
landing $x $track(ns) 2 3
vertical $x [lindex $track(ns) 0] [lindex $track(ns_up) 1]
landing $x $track(ns_up) 3 4
rect metal4 $x [lindex $track(ns_up) 0] 140.7 [lindex $track(ns_up) 1]
landing 140 $track(ns_up) 3 4
vertical 140 [lindex $track(ns_up) 0] $top_edge

# Start-up: su from MSP's drain to MSD's drain and MSU's gate, MSP's gate to vss
set su_band [list [expr {[lindex $mirror_ring 3] + 0.9}] [expr {[lindex $mirror_ring 3] + 1.5}]]
lassign [bar MSP 1 {*}$msp_band] - msp_drain
rect metal2 [expr {$msp_drain - 0.4}] [lindex $msp_band 0] $msp_drain [lindex $su_band 1]
set x [expr {[strip MSD 0] - 0.35}]
rect metal2 $x [lindex $su_band 0] $msp_drain [lindex $su_band 1]
landing $x $su_band 2 3
set y [geometry MSD bottom]
set band [list [expr {$y + 0.1}] [expr {$y + 0.9}]]
bar MSD 0 {*}$band
landing $x $band 2 3
vertical $x [lindex $su_band 0] [lindex $msu_gate 1]
stack 1 3 [expr {[strip MSU 1] - 0.9}] [lindex $msu_gate 0] [expr {[strip MSU 1] - 0.3}] [lindex $msu_gate 1]
rect metal3 [expr {[strip MSU 1] - 0.95}] [lindex $msu_gate 0] [expr {$x + 0.7}] [lindex $msu_gate 1]
set x [expr {[strip MSP 0] + 0.3}]
set y [lindex $core_ring 1]
stack 1 3 $x [lindex $msp_gate 0] [expr {$x + 0.7}] [lindex $msp_gate 1]
vertical $x [lindex $msp_gate 0] [expr {$y + 0.2}]
stack 1 3 $x [expr {$y - 0.2}] [expr {$x + 0.7}] [expr {$y + 0.2}]

# vbsk: MPK's drain to MKR and to MSK's gate
set x [expr {[strip MKR 0] + 0.05}]
stack 1 3 $x [lindex $mkr_gate 0] [expr {$x + 0.6}] [lindex $mkr_gate 1]
vertical $x [lindex $mkr_gate 0] [lindex $track(vbsk) 1]
landing $x $track(vbsk) 3 4
set x [expr {$mirror_right - 5.0}]
landing $x $drain_band(MPK) 2 3
vertical $x [lindex $drain_band(MPK) 0] [lindex $track(vbsk) 1]
landing $x $track(vbsk) 3 4
set x [expr {$msk_x2 + 0.45}]
stack 1 3 $x [lindex $msk_gate 0] [expr {$x + 0.7}] [lindex $msk_gate 1]
vertical $x [lindex $track(vbsk) 0] [lindex $msk_gate 1]
landing $x $track(vbsk) 3 4
rect metal4 [strip MKR 0] [lindex $track(vbsk) 0] [expr {$mirror_right - 4.3}] [lindex $track(vbsk) 1]

# vss: the rings of the input row tied together, the replica's source, a spine on the left edge
foreach y [list $ring_bottom $ring_top] {
    rect metal1 [expr {$m1_x2 + 1.8}] [expr {$y - 0.115}] [expr {$msf_x1 - 1.8}] [expr {$y + 0.115}]
}
stack 1 2 [expr {$mr_x1 - 2.0}] [lindex $low 0] [expr {$mr_x1 - 1.6}] [lindex $low 1]
foreach {x2 y} [list [lindex $core_ring 0] [lindex $core_ring 3] [expr {$mr_x1 - 1.8}] [expr {$row + 2.7}]] {
    rect metal1 0.6 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    stack 1 3 0.6 [expr {$y - 0.2}] 1.4 [expr {$y + 0.2}]
}
vertical 0.6 [expr {[lindex $core_ring 3] - 0.2}] $top_edge
stack 3 4 0.6 37.0 1.4 38.0
rect metal4 0 37.0 1.4 38.0
rect metal4 0 57.5 3.0 58.5

# PORTS
foreach {name x1 y1 x2 y2} [list \
        vdd 149 [lindex $track(vdd) 0] 150 [lindex $track(vdd) 1] \
        vss 0 37.0 1 38.0 \
        rfin 0 57.5 1 58.5 \
        src 0 [lindex $track(src) 0] 1 [lindex $track(src) 1] \
        drn 149 [lindex $track(drn) 0] 150 [lindex $track(drn) 1] \
        out 149 [lindex $track(out) 0] 150 [lindex $track(out) 1]] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal4
}

# WRITE
select top cell
gds write $out
quit -noprompt
