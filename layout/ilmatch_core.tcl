# SETUP
set out [lindex $argv end]
set edge 158.0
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

# Places a kit device with its lower left corner at x y (um). For a transistor it also records
# where the source/drain strips and gate contact rows fall. The kit draws every strip 0.29 um
# wide at a fixed pitch, and a pfet's n-well reaches 0.18 um past its diffusion.
proc device {kind name x y args} {
    global dev
    set fet [string match *fet* $kind]
    set params [dict merge [sky130::${kind}_defaults] [expr {$fet ? {guard 0} : {}}] $args]
    select top cell
    box position ${x}um ${y}um
    set cell [magic::gencell sky130::$kind $name {*}$params]
    if {!$fet} {
        return $cell
    }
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
    set bottom [expr {$y1 + ([dict get $params botc] ? $edge : 0.13 + $inset)}]
    set top [expr {$y2 - ([dict get $params topc] ? $edge : 0.13 + $inset)}]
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

# Strips of one parity (0 or 1) joined by a metal2 bar from y1 to y2, returned as x1 x2. Strips
# drawn without the kit's metal1 get their li contacts under the bar when bare is 1.
proc bar {name parity y1 y2 {bare 0}} {
    set strips [geometry $name strips]
    set used {}
    for {set j $parity} {$j < [llength $strips]} {incr j 2} {
        lappend used [lindex $strips $j]
    }
    foreach x $used {
        if {$bare} {
            rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        }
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
    set cuts {via1 via2 via3 via4}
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
# M1 and its replica MR are each two rows of 2.5 um fingers, one over the other, whose facing
# gate rows are merged into one middle bar. The upper row's drains sit on the cascode strap.
set finger {w 5 l 0.15 min_allc 0}
set half {w 2.5 l 0.15 min_allc 0}
set input_y 42
set lower_y [expr {$input_y - 0.58}]
set upper_y [expr {$input_y + 2.9}]
device sky130_fd_pr__nfet_01v8 MR 5.5 $lower_y {*}$half nf 3
device sky130_fd_pr__nfet_01v8 MRU 5.5 $upper_y {*}$half nf 3
lassign [geometry MR box] mr_x1 - mr_x2
device sky130_fd_pr__nfet_01v8 M1 [expr {$mr_x2 + 1.6}] $lower_y {*}$half nf 48 viasrc 0
device sky130_fd_pr__nfet_01v8 M1U [expr {$mr_x2 + 1.6}] $upper_y {*}$half nf 48 viasrc 0
lassign [geometry M1 box] m1_x1 - m1_x2

# Cascode row, M2 and the dump cascode MD in groups of 12, 23, 24, 23 and 12 fingers as M2 MD M2
# MD M2, so both centroids fall in the middle. MD's groups start on a source strip and end on a
# drain strip.
# The strips on mid (M1's drains, the cascodes' sources) and MD's drain strips carry metal1 only
# under their bars, because full strips beside their neighbours put 46 fF more on mid (signoff
# extract, extracted). The li left in series on mid is about 35 ohm per strip, 1.4 ohm at M1's
# drain and at M2's source and 1.5 ohm at MD's source, so the split between M2 and MD holds.
set cascode_row {M2A 12 MDA 23 M2B 24 MDB 23 M2C 12}
set x [expr {$m1_x2 + 4.0}]
foreach {name nf} $cascode_row {
    set trim [expr {[string match MD* $name] ? {viasrc 0 viadrn 0} : {viadrn 0}}]
    device sky130_fd_pr__nfet_01v8 $name $x $input_y {*}$finger nf $nf {*}$trim
    set x [expr {[right $name] + 1.0}]
}
set m2_x1 [lindex [geometry M2A box] 0]
set m2_x2 [right M2C]
set low [list [expr {$input_y + 0.74}] [expr {$input_y + 1.74}]]
set high [list [expr {$input_y + 3.64}] [expr {$input_y + 4.64}]]
set lower_source [list [expr {$input_y + 0.16}] [expr {$input_y + 0.86}]]
set lower_drain [list [expr {$input_y + 1.36}] [expr {$input_y + 2.06}]]
set upper_source [list [expr {$input_y + 4.94}] [expr {$input_y + 5.54}]]
set upper_drain [list [expr {$input_y + 3.94}] [expr {$input_y + 4.64}]]

# Both rows of a split device: sources to their bars, drains to the lower bar and the given
# upper band joined by metal2 over the middle gate bar at the given drain strips, gate bars at the
# outer ends and a filled middle bar, which carries no metal2. Returns the outer gate bars and
# the middle one.
proc split_rows {lower upper x1 x2 jumpers upper_drain} {
    global lower_source lower_drain upper_source
    set sources [list [bar $lower 0 {*}$lower_source] [bar $upper 0 {*}$upper_source]]
    bar $lower 1 {*}$lower_drain [string match M1 $lower]
    bar $upper 1 {*}$upper_drain [string match M1 $lower]
    foreach index $jumpers {
        set x [strip $lower $index]
        rect metal2 [expr {$x - 0.2}] [lindex $lower_drain 0] [expr {$x + 0.2}] [lindex $upper_drain 1]
    }
    set bottom [gate_bar $lower bottom 1.0 $x1 $x2]
    set top [gate_bar $upper top 1.0 $x1 $x2]
    set row [geometry $lower gate_top]
    set height [expr {[geometry $upper gate_bottom] - $row + 0.23}]
    set middle [gate_bar $lower top $height $x1 $x2 0]
    gate_bar $upper bottom $height $x1 $x2 0
    set strips [geometry $lower strips]
    rect poly [expr {[lindex $strips 0] - 0.1}] [expr {$row - 0.165}] \
        [expr {[lindex $strips end] + 0.1}] [expr {[geometry $upper gate_bottom] + 0.165}]
    rect li [expr {[lindex $strips 0] + 0.175}] [expr {$row - 0.085}] \
        [expr {[lindex $strips end] - 0.175}] [expr {[geometry $upper gate_bottom] + 0.085}]
    return [list $bottom $top $middle $sources]
}

lassign [split_rows MR MRU [expr {$mr_x1 - 1.2}] "" {1} $high] mr_gate_bottom mr_gate_top mr_gate_middle mr_sources
foreach band [list $lower_source $upper_source] source $mr_sources {
    rect metal2 [expr {$mr_x1 - 2.0}] [lindex $band 0] [lindex $source 1] [lindex $band 1]
}
lassign [split_rows M1 M1U [expr {$m1_x1 - 1.2}] [expr {$m1_x2 + 1.2}] {1 23 47} $upper_drain] \
    m1_gate_bottom m1_gate_top m1_gate_middle

foreach {name nf} $cascode_row {
    bar $name 0 {*}$high 1
    bar $name 1 {*}$low [string match MD* $name]
    set x2 [expr {$name eq "M2C" ? $m2_x2 + 1.2 : ""}]
    set cascode_top($name) [gate_bar $name top 1.0 "" $x2]
    set cascode_bottom($name) [gate_bar $name bottom 1.0 "" $x2]
}

# Cascode node: M1's drains and the cascodes' sources are separate devices, so their bars are
# joined in metal. The strap starts at M1's last drain strip, since over M1 it would only add
# capacitance to the middle gate bar.
rect metal2 [expr {$m1_x2 - 1.0}] [lindex $high 0] [expr {$m2_x2 - 0.3}] [lindex $high 1]

set ring_bottom [expr {[lindex $m1_gate_bottom 0] - 0.7}]
set ring_top [expr {[lindex $m1_gate_top 1] + 0.7}]

# Replica cascode MRC over MR, and the vcas diode MCAS beside it, in a ring on top of M1's
set stack_y [expr {$ring_top + 1.42}]
device sky130_fd_pr__nfet_01v8 MRC $mr_x1 $stack_y {*}$finger nf 3
device sky130_fd_pr__nfet_01v8 MCAS $m1_x1 $stack_y {*}$finger nf 1
set stack_low [list [expr {$stack_y + 0.74}] [expr {$stack_y + 1.74}]]
set stack_high [list [expr {$stack_y + 3.64}] [expr {$stack_y + 4.64}]]

bar MRC 0 {*}$stack_low
lassign [bar MRC 1 {*}$stack_high] - mrc_drain
rect metal2 [expr {$mr_x1 - 1.2}] [lindex $stack_high 0] $mrc_drain [lindex $stack_high 1]
set stack_gate_top [gate_bar MRC top 1.0 [expr {$mr_x1 - 0.6}] [expr {[strip MCAS 1] + 0.3}]]
set stack_gate_bottom [gate_bar MRC bottom 1.0 [expr {$mr_x1 - 0.6}] [expr {[strip MCAS 1] + 0.3}]]
gate_bar MCAS top 1.0
gate_bar MCAS bottom 1.0

# MCAS is a diode from its left strip; its right strip is ncas
set x [strip MCAS 0]
bar MCAS 0 {*}$stack_high
rect metal2 [expr {$x - 0.2}] [lindex $stack_high 0] [expr {$x + 0.2}] [lindex $stack_gate_top 1]
set ncas_x [expr {[right MCAS] + 0.45}]
bar MCAS 1 {*}$stack_low
rect metal2 [expr {[strip MCAS 1] - 0.2}] [lindex $stack_low 0] [expr {$ncas_x + 0.7}] [lindex $stack_low 1]
set stack_ring [list [expr {$mr_x1 - 1.8}] $ring_top [expr {$ncas_x + 1.7}] \
    [expr {[lindex $stack_gate_top 1] + 0.7}]]

# nrd is MR's drain bar and MRC's source bar, joined by one jumper over the gate bars and ring
set x [expr {$mr_x1 + 0.45}]
landing $x $high 2 3
landing $x $stack_low 2 3
vertical $x [lindex $high 0] [lindex $stack_low 1]

# FOLLOWER
device sky130_fd_pr__nfet_01v8 MSF [expr {$m2_x2 + 4.6}] $input_y {*}$finger nf 36
lassign [geometry MSF box] msf_x1 - msf_x2
set out_band [list [expr {$input_y + 3.79}] [expr {$input_y + 4.59}]]
device sky130_fd_pr__nfet_01v8 MSK [expr {$msf_x2 + 3.0}] [expr {$input_y + 3.56}] w 1 l 1 nf 22 botc 0
lassign [geometry MSK box] msk_x1 - msk_x2

bar MSF 0 {*}$low
lassign [bar MSF 1 {*}$high] out_x1
lassign [bar MSK 1 {*}$out_band] - out_x2
rect metal2 $out_x1 [lindex $out_band 0] $out_x2 [lindex $out_band 1]
set msf_gate_top [gate_bar MSF top 1.0 [expr {$msf_x1 - 1.2}]]
set msf_gate_bottom [gate_bar MSF bottom 1.0 [expr {$msf_x1 - 1.2}]]
set msk_gate [gate_bar MSK top 0.6 "" [expr {$msk_x2 + 1.2}] 0]

# Boost sink MSK2 over its source switch MNW, in a ring of their own under MSK
set boost_y 30.5
device sky130_fd_pr__nfet_01v8 MNW [expr {$msk_x1 + 7.0}] $boost_y {*}$finger nf 6
lassign [geometry MNW box] mnw_x1 - mnw_x2
device sky130_fd_pr__nfet_01v8 MSK2 [expr {$mnw_x2 + 1.8}] [expr {$boost_y + 2.5}] w 1 l 1 nf 13 botc 0
lassign [geometry MSK2 box] msk2_x1 - msk2_x2
set boost_low [list [expr {$boost_y + 0.74}] [expr {$boost_y + 1.74}]]
set boost_high [list [expr {$boost_y + 3.64}] [expr {$boost_y + 4.64}]]
set msk2_band [list [expr {$boost_y + 2.73}] [expr {$boost_y + 3.53}]]

bar MNW 0 {*}$boost_high
lassign [bar MNW 1 {*}$boost_low] - boost_x
set mnw_gate_top [gate_bar MNW top 1.0 [expr {$mnw_x1 - 1.2}]]
set mnw_gate_bottom [gate_bar MNW bottom 1.0 [expr {$mnw_x1 - 1.2}]]
set boost_ring [list [expr {$mnw_x1 - 1.8}] [expr {[lindex $mnw_gate_bottom 0] - 0.7}] \
    [expr {$msk2_x2 + 1.8}] [expr {[lindex $mnw_gate_top 1] + 0.7}]]

# MSK2's sources drop to MNW's drain bar
lassign [bar MSK2 0 {*}$boost_low] msk2_source
foreach {x -} [geometry MSK2 strips] {
    rect metal1 [expr {$x - 0.115}] [lindex $boost_low 1] [expr {$x + 0.115}] [geometry MSK2 bottom]
}
rect metal2 $boost_x [lindex $boost_low 0] $msk2_source [lindex $boost_low 1]
bar MSK2 1 {*}$msk2_band
set msk2_gate [gate_bar MSK2 top 0.6 "" [expr {$msk2_x2 + 1.2}] 0]

# Capacitors of the mode devices: gmd's beside the switches, vcasd's and vbsk's in a row under
# the bias. Their bottom plates are all vss.
device sky130_fd_pr__cap_mim_m3_1 cgmd 0 0 w 22.36 l 22.36
device sky130_fd_pr__cap_mim_m3_1 ccd 0 0 w 20 l 20
device sky130_fd_pr__cap_mim_m3_1 cbsk 0 0 w 20 l 20 ny 3
foreach {name angle x y} {cgmd 180 111.0 3.0  ccd 0 134.0 -24.5  cbsk 90 64.0 -24.5} {
    select cell $name
    if {$angle} {rotate $angle}
    move to ${x}um ${y}um
}

# MODE SWITCHES
# Three inverter columns, each pfet over its nfet: hl to hl_n, hl_n to vbst, and hl_n to gmd.
# MPS has its own well, tied to its source vcasd.
set mode_x 141.5
set mode_y 3.0
set nfet_y [expr {$mode_y + 0.9}]
set pfet_y [expr {$mode_y + 8.3}]
foreach {nfet pfet width offset} {MNA MPA 2 2.0 MNB MPB 2 5.5 MNS MPS 4 12.5} {
    set x [expr {$mode_x + $offset}]
    device sky130_fd_pr__nfet_01v8 $nfet $x $nfet_y w 1 l 0.15 nf 1 botc 0
    device sky130_fd_pr__pfet_01v8 $pfet [expr {$x - 0.18}] $pfet_y w $width l 0.15 nf 1 topc 0
    set gate_n [gate_bar $nfet top 0.5 [expr {$x - 1.2}] "" 0]
    set gate_p [gate_bar $pfet bottom 0.5 [expr {$x - 1.2}] "" 0]
    set column($nfet) [expr {$x - 1.0}]
    stack 1 2 [expr {$x - 1.05}] [lindex $gate_n 0] [expr {$x - 0.55}] [lindex $gate_n 1]
    stack 1 2 [expr {$x - 1.05}] [lindex $gate_p 0] [expr {$x - 0.55}] [lindex $gate_p 1]
    rect metal2 [expr {$x - 1.0}] [lindex $gate_n 0] [expr {$x - 0.6}] [lindex $gate_p 1]
    set bottom [geometry $nfet bottom]
    bar $nfet 1 [expr {$bottom + 0.1}] [expr {$bottom + 0.9}]
    set bottom [geometry $pfet bottom]
    set drain_band($pfet) [list [expr {$bottom + 0.6}] [expr {$bottom + 1.4}]]
    bar $pfet 1 {*}$drain_band($pfet)
    set x [strip $nfet 1]
    rect metal2 [expr {$x - 0.2}] [expr {[geometry $nfet bottom] + 0.1}] [expr {$x + 0.2}] [lindex $drain_band($pfet) 1]
}
set nfet_ring [list [expr {$mode_x + 0.2}] $mode_y [expr {[right MPS] + 1.2}] [expr {[lindex $gate_n 1] + 0.7}]]
set well_bottom [expr {[lindex $gate_p 0] - 0.7}]
set vdd_ring [list [expr {$mode_x + 0.2}] $well_bottom [expr {[right MPB] + 1.2}] [expr {[lindex [geometry MPA box] 3] + 0.7}]]
set vcasd_ring [list [expr {[lindex [geometry MPS box] 0] - 1.62}] $well_bottom [expr {[right MPS] + 1.2}] \
    [expr {[lindex [geometry MPS box] 3] + 0.7}]]
ring psd {*}$nfet_ring
foreach box [list $vdd_ring $vcasd_ring] {
    ring nsd {*}$box
    lassign $box x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}

# Sources to the rings: the nfets down to vss, the pfets up to their wells
foreach name {MNA MNB MNS} {
    set x [strip $name 0]
    rect metal1 [expr {$x - 0.115}] [lindex $nfet_ring 1] [expr {$x + 0.115}] [geometry $name bottom]
}
foreach name {MPA MPB} ring [list $vdd_ring $vdd_ring] {
    set x [strip $name 0]
    rect metal1 [expr {$x - 0.115}] [geometry $name top] [expr {$x + 0.115}] [lindex $ring 3]
}
set x [strip MPS 0]
rect metal1 [expr {$x - 0.115}] [geometry MPS top] [expr {$x + 0.115}] [lindex $vcasd_ring 3]

# hl in metal4 from the right edge, hl_n across the columns in metal3, gmd in metal3 to its MIM
set hl_band [list [expr {$mode_y + 4.2}] [expr {$mode_y + 4.9}]]
set x $column(MNA)
stack 2 4 [expr {$x - 0.15}] [lindex $hl_band 0] [expr {$x + 0.55}] [lindex $hl_band 1]
rect metal4 [expr {$x - 0.15}] [lindex $hl_band 0] $edge [lindex $hl_band 1]
set hl_n_band [list [expr {$mode_y + 4.2}] [expr {$mode_y + 4.7}]]
set x [strip MNA 1]
stack 2 3 [expr {$x - 0.35}] [lindex $hl_n_band 0] [expr {$x + 0.35}] [lindex $hl_n_band 1]
foreach name {MNB MNS} {
    stack 2 3 [expr {$column($name) - 0.15}] [lindex $hl_n_band 0] [expr {$column($name) + 0.55}] [lindex $hl_n_band 1]
}
rect metal3 [expr {$x - 0.35}] [lindex $hl_n_band 0] [expr {$column(MNS) + 0.55}] [lindex $hl_n_band 1]
set gmd_band [list [expr {$mode_y + 5.3}] [expr {$mode_y + 5.8}]]
set x [strip MNS 1]
stack 2 3 [expr {$x - 0.35}] [lindex $gmd_band 0] [expr {$x + 0.35}] [lindex $gmd_band 1]
rect metal3 138.5 [lindex $gmd_band 0] [expr {$x + 0.35}] [lindex $gmd_band 1]
stack 3 4 138.5 [lindex $gmd_band 0] 139.2 [lindex $gmd_band 1]
rect metal4 133.5 [lindex $gmd_band 0] 139.2 [lindex $gmd_band 1]

# BIAS
set mirror {w 5 l 2 nf 8}
set core {w 5 l 0.5 nf 7}
set mirror_rows {{MPR1 MPR2 MPR3} {MPC MP1 MP2 MPK}}
set mirror_drains {MPR1 vbn MPR2 vbn MPR3 vbn MPC vcas MP1 vgn MP2 vgp MPK vbsk}
set mirror_x 21
set mirror_y 4

# PMOS mirror, one row of units at a time sharing source and gate bars, MP1 and MP2 in the
# middle of the upper row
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
rect metal2 $x [lindex $drain_band(MP2) 0] [expr {$x + 0.6}] [lindex $gate_top(MPC) 1]

device sky130_fd_pr__pfet_01v8 MSP 8 [expr {[lindex $drain_band(MPC) 0] + 0.29}] w 0.42 l 10 nf 1
set msp_band [list [expr {[geometry MSP bottom] + 0.08}] [expr {[geometry MSP top] - 0.08}]]
set msp_gate [gate_bar MSP top 0.4 "" "" 0]

# Core, MB1 in the middle of the MB2 units, with the start-up devices and MKR beside it
set core_y [expr {[lindex $mirror_ring 3] + 3.7}]
set core_top [expr {$core_y + 5.44}]
device sky130_fd_pr__nfet_01v8 MSU 8 [expr {$core_top - 0.55}] w 0.42 l 1 nf 1 botc 0
device sky130_fd_pr__nfet_01v8 MSD [expr {[right MSU] + 0.6}] $core_y w 5 l 1 nf 4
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
lassign [bar MB1 0 {*}$track(vss)] - mb1_source
lassign [bar MB1 1 {*}$track(vgn)] mb1_drain
lassign [bar MSD 0 {*}$track(vss)] msd_source
lassign [bar MSD 1 {*}$track(vgn)] msd_drain
rect metal2 $msd_source [lindex $track(vss) 0] $mb1_source [lindex $track(vss) 1]
rect metal2 $core_x1 [lindex $track(ns) 0] [expr {$core_x2 + 1.0}] [lindex $track(ns) 1]
rect metal2 [expr {[strip MSU 1] - 0.15}] [lindex $track(vgp) 0] [expr {$core_x2 - 0.3}] [lindex $track(vgp) 1]
set core_gate_top [gate_bar MB1 top 0.8 [expr {[strip MSD 0] + 0.15}] [expr {$core_x2 - 0.15}]]
set core_gate_bottom [gate_bar MB1 bottom 0.8 [expr {$core_x1 - 1.2}] [expr {$core_x2 - 0.15}]]
rect metal2 $mb1_drain [lindex $track(vgn) 0] [expr {$mb1_drain + 0.4}] [lindex $core_gate_top 1]
set core_ring [list 6.5 [expr {[lindex $core_gate_bottom 0] - 0.7}] [expr {[right MKR] + 1.5}] \
    [expr {[lindex $core_gate_top 1] + 0.7}]]

set msu_gate [gate_bar MSU top 0.4 "" "" 0]
set mkr_gate [gate_bar MKR top 0.4 "" "" 0]
rect metal1 [expr {[strip MKR 0] - 0.115}] [expr {[geometry MKR top] - 0.2}] \
    [expr {[strip MKR 0] + 0.6}] [lindex $mkr_gate 1]

# POWER-DOWN
# A row of nfets under the mirror, each with its gate column up to en_n in metal3: the
# pull-downs on vbn, su, vgn and vbsk, and en's inverter MNE. The inverter's pfet MPE and MEGP
# (vgp to vdd) sit over them in a well of their own, their gates joined in metal1 as en.
set pd_y -12.0
set pd_nfet_y [expr {$pd_y + 0.9}]
set pd_pfet_y [expr {$pd_y + 8.3}]
set en_band [list [expr {$pd_y + 4.2}] [expr {$pd_y + 4.9}]]
set en_n_band [list [expr {$pd_y + 5.3}] [expr {$pd_y + 5.8}]]
foreach {nfet width x} {MEBN 1 6.0 MESU 0.42 11.5 MEGN 1 17.5 MNE 1 24.0 MEBK 1 33.0} {
    device sky130_fd_pr__nfet_01v8 $nfet $x $pd_nfet_y w $width l 0.15 nf 1 botc 0
    set gate_n [gate_bar $nfet top 0.5 [expr {$x - 1.2}] "" 0]
    set pd_gate($nfet) $gate_n
    set pd_column($nfet) [expr {$x - 1.0}]
    stack 1 2 [expr {$x - 1.05}] [lindex $gate_n 0] [expr {$x - 0.55}] [lindex $gate_n 1]
    set bottom [geometry $nfet bottom]
    set pd_pad($nfet) [list [expr {$bottom + 0.1}] [expr {$bottom + 0.9}]]
    if {$width < 1} {
        bar $nfet 1 [expr {$bottom + 0.08}] [expr {$bottom + 0.34}]
        set pd_pad($nfet) [list [expr {$bottom - 0.46}] [expr {$bottom + 0.34}]]
    } else {
        bar $nfet 1 {*}$pd_pad($nfet)
    }
    set strip_x [strip $nfet 0]
    rect metal1 [expr {$strip_x - 0.115}] $pd_y [expr {$strip_x + 0.115}] $bottom
    if {$nfet eq "MNE"} continue
    rect metal2 [expr {$x - 1.0}] [lindex $gate_n 0] [expr {$x - 0.6}] [lindex $en_n_band 1]
    stack 2 3 [expr {$x - 1.15}] [lindex $en_n_band 0] [expr {$x - 0.45}] [lindex $en_n_band 1]

    # drain pad beside the device, for its feed from above
    set pad_x [expr {$x + 1.05}]
    set pd_feed($nfet) $pad_x
    rect metal2 [expr {[strip $nfet 1] - 0.2}] [lindex $pd_pad($nfet) 0] [expr {$pad_x + 0.7}] \
        [expr {$width < 1 ? $bottom + 0.34 : [lindex $pd_pad($nfet) 1]}]
    stack 2 4 $pad_x [lindex $pd_pad($nfet) 0] [expr {$pad_x + 0.7}] [lindex $pd_pad($nfet) 1]
}
set pd_gate_top [lindex $gate_n 1]

foreach {pfet width x} {MPE 2 24.0 MEGP 1 28.0} {
    device sky130_fd_pr__pfet_01v8 $pfet [expr {$x - 0.18}] $pd_pfet_y w $width l 0.15 nf 1 topc 0
    set gate_p [gate_bar $pfet bottom 0.5 [expr {$x - 1.2}] "" 0]
    set bottom [geometry $pfet bottom]
    set pd_pad($pfet) [expr {$width < 2 ? [list [expr {$bottom + 0.1}] [expr {$bottom + 0.9}]] \
        : [list [expr {$bottom + 0.6}] [expr {$bottom + 1.4}]]}]
    bar $pfet 1 {*}$pd_pad($pfet)
}
rect metal1 [expr {[strip MPE 1] - 0.15}] [lindex $gate_p 0] [expr {28.0 - 1.2}] [lindex $gate_p 1]

# en's inverter: input column from MNE's gate to MPE's, output from MNE's drain to MPE's and
# onto the en_n track
set x 24.0
stack 1 2 [expr {$x - 1.05}] [lindex $gate_p 0] [expr {$x - 0.55}] [lindex $gate_p 1]
rect metal2 [expr {$x - 1.0}] [lindex $pd_gate(MNE) 0] [expr {$x - 0.6}] [lindex $gate_p 1]
stack 2 4 [expr {$x - 1.15}] [lindex $en_band 0] [expr {$x - 0.45}] [lindex $en_band 1]
set strip_x [strip MNE 1]
rect metal2 [expr {$strip_x - 0.2}] [lindex $pd_pad(MNE) 0] [expr {$strip_x + 0.2}] [lindex $pd_pad(MPE) 1]
stack 2 3 [expr {$strip_x - 0.35}] [lindex $en_n_band 0] [expr {$strip_x + 0.35}] [lindex $en_n_band 1]
rect metal3 [expr {$pd_column(MEBN) - 0.15}] [lindex $en_n_band 0] [expr {$pd_column(MEBK) + 0.55}] [lindex $en_n_band 1]

# MEGP's drain pad, for vgp from above
set pd_feed(MEGP) [expr {28.0 + 1.05}]
rect metal2 [expr {[strip MEGP 1] - 0.2}] [lindex $pd_pad(MEGP) 0] [expr {$pd_feed(MEGP) + 0.7}] [lindex $pd_pad(MEGP) 1]
landing $pd_feed(MEGP) $pd_pad(MEGP) 2 3

# rings: vss under the nfets, vdd round the pfets, their sources straight to them
set pd_nfet_ring [list 4.2 $pd_y [expr {[right MEBK] + 1.2}] [expr {$pd_gate_top + 0.7}]]
set pd_vdd_ring [list 22.2 [expr {[lindex $gate_p 0] - 0.7}] [expr {[right MEGP] + 1.2}] \
    [expr {[lindex [geometry MPE box] 3] + 0.7}]]
ring psd {*}$pd_nfet_ring
ring nsd {*}$pd_vdd_ring
lassign $pd_vdd_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
foreach name {MPE MEGP} {
    set strip_x [strip $name 0]
    rect metal1 [expr {$strip_x - 0.115}] [geometry $name top] [expr {$strip_x + 0.115}] $y2
}

# PASSIVES
# Stubs of ilmatch_passives, whose origin is placed at (passive_x, passive_y), in um
#   net   layer  x0      y0     x1      y1
#   rfin  met4     0.00  47.06    1.60  47.86
#   g     met4     0.00  35.80    1.60  36.60
#   src   met4    99.40  35.20  100.00  37.00
#   vcas  met4   144.26  37.26  145.50  38.06
#   vss   met4   144.26  26.00  145.50  26.80
#   vss   met4     1.50   0.00    2.30   2.80
#   vbn   met4   143.45  12.30  144.75  13.10
#   drn   met2    23.70   0.00   24.40   5.20
#   vdd   met2    48.90   0.00   49.60  12.20
#   ns    met1    35.285  0.00   35.885   3.56
#   ncas  met1    63.635  0.00   64.235  14.50
#   vcas  met1    65.525  0.00   66.125  14.50
#   vcasd met2    73.035  0.00   73.735  23.00
set passive_x 0
set passive_y 67.0

load ilmatch_passives -silent

# MIM arrays
device sky130_fd_pr__cap_mim_m3_1 ct 0 0 w 20 l 21
device sky130_fd_pr__cap_mim_m3_1 cbn 0 0 w 20 l 20 ny 3
device sky130_fd_pr__cap_mim_m3_1 cdc 0 0 w 20 l 20 ny 4
device sky130_fd_pr__cap_mim_m3_1 cex 0 0 w 9 l 9
device sky130_fd_pr__cap_mim_m3_1 ccas 0 0 w 20 l 20 ny 2

# resistor array
# The inner dummies in slots 7 and 8 put the centroid of the seven RQ units on RS in slot 5. The
# two units of the string in parallel with RS follow at the end of the row.
set tank_slots [concat {dummy rq rq rq rq rs rq dummy dummy rq rq dummy} [lrepeat 2 rss] dummy]
set string_slots [concat dummy [lrepeat 10 rb] dummy [lrepeat 9 rcas] [lrepeat 5 rd] dummy]
device sky130_fd_pr__res_high_po_1p41 tank_row 0 0 l 5 nx [llength $tank_slots] viagl 100 viagr 100
device sky130_fd_pr__res_high_po_1p41 string_row 0 0 l 5 nx [llength $string_slots] viagl 100 viagr 100

# placement
# Cdc faces its bottom-plate strip (rfin) to the top edge, so g reaches its top plates from RB below.
foreach {name angle x y} {
    ct 180 1.5 2.5  cbn 270 78.75 2.5  tank_row 0 24.6 2.5  string_row 0 24.6 13.32
    cdc 270 1.5 26.0  cex 0 89.1 26.0  ccas 90 101.16 26.0
} {
    select cell $name
    if {$angle} {rotate $angle}
    move to ${x}um ${y}um
}

# Unit centres and head pads follow the generator's pitch (1.89 um) and heads for W 1.41, L 5.
set unit {}
for {set slot 0} {$slot < [llength $string_slots]} {incr slot} {
    lappend unit [expr {24.6 + 1.535 + 1.89 * $slot}]
}
set heads [dict create tank_top {10.355 12.46} tank_bottom {3.36 5.465} \
    string_top {21.175 23.28} string_bottom {14.18 16.285}]

proc head_link {slot pad} {
    global unit heads
    lassign [dict get $heads $pad] y0 y1
    rect m1 [expr {[lindex $unit $slot] + 0.5}] $y0 [expr {[lindex $unit $slot+1] - 0.5}] $y1
}

# Ties a head to its ring, whose li strip (vss, 0.17 um wide) starts at ring_y.
proc ring_tie {slot y0 y1 ring_y} {
    global unit
    set x [lindex $unit $slot]
    rect m1 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    rect mcon [expr {$x - 0.085}] $ring_y [expr {$x + 0.085}] [expr {$ring_y + 0.17}]
}

# dummies shorted to the rings
foreach row {tank string} ring_right [lmap row {tank string} {
        expr {24.6 + 1.89 * [llength [set ${row}_slots]] + 0.905}}] {
    set last [expr {[llength [set ${row}_slots]] - 1}]
    foreach side {top bottom} {
        lassign [dict get $heads ${row}_$side] y0 y1
        rect m1 24.75 $y0 [expr {[lindex $unit 0] - 0.5}] $y1
        rect m1 [expr {[lindex $unit $last] + 0.5}] $y0 $ring_right $y1
    }
}
foreach slot [lrange [lsearch -all $tank_slots dummy] 1 end-1] {
    ring_tie $slot 12.3 13.2 12.97
    ring_tie $slot 2.55 3.56 2.68
}

# RQ from drn to vdd
foreach kind $tank_slots x [lrange $unit 0 [llength $tank_slots]-1] {
    if {$kind ne "rq"} continue
    rect via1 [expr {$x - 0.3}] 10.75 [expr {$x + 0.3}] 12.05
    rect via1 [expr {$x - 0.3}] 3.75 [expr {$x + 0.3}] 5.05
}
rect m2 [expr {[lindex $unit 1] - 0.655}] 10.6 49.6 12.2
rect m2 48.9 0 49.6 12.2
rect m2 23.7 3.6 [expr {[lindex $unit 10] + 0.655}] 5.2
rect m2 23.7 0 24.4 5.2

# RS from ns to vss
set slot [lsearch $tank_slots rs]
set x [lindex $unit $slot]
rect m1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 3.56
ring_tie $slot 12.3 13.2 12.97

# RS's string from ns at the first unit's bottom head to vss at the last unit's bottom head,
# with ns taken along the bottom edge from RS
set first [lsearch $tank_slots rss]
set last [lindex [lsearch -all $tank_slots rss] end]
for {set slot $first} {$slot < $last} {incr slot} {
    head_link $slot [expr {($slot - $first) % 2 ? "tank_bottom" : "tank_top"}]
}
set x [lindex $unit $first]
rect m1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 3.56
rect m1 35.285 0 [expr {$x + 0.3}] 0.6
ring_tie $last 2.55 3.56 2.68

# RB from g to vbn, head to head
for {set slot 1} {$slot < 10} {incr slot} {
    head_link $slot [expr {$slot % 2 ? "string_bottom" : "string_top"}]
}
foreach x [list [lindex $unit 1] [lindex $unit 10]] {
    rect m1 [expr {$x - 0.3}] 23.0 [expr {$x + 0.3}] 24.85
    rect m2 [expr {$x - 0.35}] 24.1 [expr {$x + 0.35}] 24.8
    rect via1 [expr {$x - 0.25}] 24.2 [expr {$x + 0.25}] 24.7
    rect via2 [expr {$x - 0.25}] 24.2 [expr {$x + 0.25}] 24.7
}

# RCAS from ncas to vss, head to head, after a dummy at slot 11
for {set slot 12} {$slot < 20} {incr slot} {
    head_link $slot [expr {$slot % 2 ? "string_top" : "string_bottom"}]
}
set x [lindex $unit 20]
rect m1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 14.5
ring_tie 11 13.44 14.3 13.5
ring_tie 11 23.12 24.02 23.79
ring_tie 12 23.12 24.02 23.79

# RD from vcas to vcasd, head to head
for {set slot 21} {$slot < 25} {incr slot} {
    head_link $slot [expr {$slot % 2 ? "string_top" : "string_bottom"}]
}
set x [lindex $unit 21]
rect m1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 14.5
set x [lindex $unit 25]
rect m2 [expr {$x - 0.35}] 0 [expr {$x + 0.35}] 23.0
rect via1 [expr {$x - 0.3}] 21.5 [expr {$x + 0.3}] 22.9

# g from RB to the top plates of Cdc and Cex
set x [lindex $unit 1]
rect m3 [expr {$x - 0.35}] 24.1 [expr {$x + 0.35}] 24.8
rect via3 [expr {$x - 0.25}] 24.2 [expr {$x + 0.25}] 24.7
rect m4 [expr {$x - 0.35}] 24.1 [expr {$x + 0.35}] 26.8
rect m4 87.5 34.6 91.0 36.5

# vbn from RB to Cbn
# Unrelated met3 keeps 1.34 um from every MIM (capm.11), which sets this jog and the drn stack below.
rect m3 [expr {[lindex $unit 10] - 0.35}] 24.15 78.15 24.75
rect m3 77.55 12.3 78.15 24.75
rect via3 77.6 12.45 78.1 12.95
rect m4 77.55 12.35 79.25 13.05

# drn to Ct
rect m3 24.55 3.6 25.25 5.2
rect via2 24.65 3.8 25.15 5.0
rect via3 24.65 3.8 25.15 5.0
rect m4 22.5 3.6 25.25 5.2

# vss through rings, plates and strips
foreach y {7.91 18.73} {
    rect m3 23.36 [expr {$y - 0.4}] 25.0 [expr {$y + 0.4}]
    rect m1 24.35 [expr {$y - 0.4}] 24.98 [expr {$y + 0.4}]
    rect m2 24.35 [expr {$y - 0.4}] 25.0 [expr {$y + 0.4}]
    rect via1 24.45 [expr {$y - 0.25}] 24.9 [expr {$y + 0.25}]
    rect via2 24.45 [expr {$y - 0.25}] 24.9 [expr {$y + 0.25}]
}
rect m1 76.43 22.5 77.1 23.3
rect m2 76.35 22.5 77.1 23.3
rect m3 76.35 22.5 77.1 23.3
rect via1 76.5 22.6 77.0 23.2
rect via2 76.5 22.6 77.0 23.2
rect via3 76.5 22.6 77.0 23.2
rect m4 76.35 22.4 79.25 24.36
rect m4 102.0 23.84 114.5 26.52

# stubs
foreach {net layer x0 y0 x1 y1} {
    rfin m4 0.0 47.06 1.6 47.86
    g m4 0.0 35.8 1.6 36.6
    src m4 99.4 35.2 100.0 37.0
    vcas m4 144.26 37.26 145.5 38.06
    vss m4 144.26 26.0 145.5 26.8
    vss m4 1.5 0.0 2.3 2.8
    vbn m4 143.45 12.3 144.75 13.1
    drn m2 23.7 0.0 24.4 5.2
    vdd m2 48.9 0.0 49.6 12.2
    ns m1 35.285 0.0 35.885 3.56
    ncas m1 63.635 0.0 64.235 14.5
    vcas m1 65.525 0.0 66.125 14.5
    vcasd m2 73.035 0.0 73.735 23.0
} {
    rect $layer $x0 $y0 $x1 $y1
    label $net c $layer
}

load ilmatch_core
getcell ilmatch_passives child 0 0 parent ${passive_x}um ${passive_y}um

# GUARD RINGS AND TAPS
ring psd [expr {$mr_x1 - 1.8}] $ring_bottom [expr {$m1_x2 + 1.8}] $ring_top
ring psd {*}$stack_ring
ring psd [expr {$m2_x1 - 0.9}] $ring_bottom [expr {$m2_x2 + 1.8}] $ring_top
ring psd [expr {$msf_x1 - 1.8}] $ring_bottom [expr {$msk_x2 + 1.8}] $ring_top
ring psd {*}$boost_ring
ring psd {*}$core_ring
ring nsd {*}$mirror_ring
lassign $mirror_ring x1 y1 x2 y2
rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]

# Sources of the small devices run straight down to their ring
foreach {x -} [geometry MSK strips] {
    rect metal1 [expr {$x - 0.115}] $ring_bottom [expr {$x + 0.115}] [geometry MSK bottom]
}
foreach {name index} {MSU 0 MKR 1} {
    set x [strip $name $index]
    rect metal1 [expr {$x - 0.115}] [lindex $core_ring 1] [expr {$x + 0.115}] [geometry $name bottom]
}

# WIRING
set track(src) {50.0 51.0}
set track(out) {50.0 51.0}
set track(drn) {51.5 53.0}
set track(vdd) {53.5 55.0}
set track(vbsk) {33.0 34.0}
set track(ns_up) {35.0 36.0}
set track(vcas_low) {38.4 39.2}
set track(gmd) {37.0 38.0}
set track(vbst) {28.3 28.9}
set track(vcasd) {56.0 57.0}

# Channel under the passives, one metal4 track per net
set channel(ns) {59.0 60.0}
set channel(vcas) {60.5 61.5}
set channel(vbn) {62.0 63.0}
set channel(ncas) {63.5 64.5}
set channel(g) {65.0 66.0}

# Gate straps joining the top and bottom bars
foreach {x bottom_bar top_bar y2} [list \
        [expr {$mr_x1 - 1.15}] $mr_gate_bottom $mr_gate_top [lindex $mr_gate_top 1] \
        [expr {$m1_x1 - 1.15}] $m1_gate_bottom $m1_gate_top [lindex $channel(g) 1] \
        [expr {$m1_x2 + 0.45}] $m1_gate_bottom $m1_gate_top [lindex $m1_gate_top 1] \
        [expr {$m2_x2 + 0.45}] $cascode_bottom(M2C) $cascode_top(M2C) [lindex $channel(vcas) 1] \
        [expr {$msf_x1 - 1.15}] $msf_gate_bottom $msf_gate_top [lindex $track(drn) 1] \
        [expr {$core_x1 - 1.15}] $core_gate_bottom $core_gate_top [lindex $core_gate_top 1] \
        [expr {$mirror_x - 1.55}] $gate_bottom(MPR1) $gate_top(MPC) [lindex $gate_top(MPC) 1]] {
    landing $x $bottom_bar 2 3
    landing $x $top_bar 2 3
    vertical $x [lindex $bottom_bar 0] $y2
}
foreach {x bar} [list [expr {$mr_x1 - 1.15}] $mr_gate_middle [expr {$m1_x1 - 1.15}] $m1_gate_middle \
        [expr {$m1_x2 + 0.45}] $m1_gate_middle] {
    stack 1 3 $x [expr {[lindex $bar 0] + 0.1}] [expr {$x + 0.7}] [expr {[lindex $bar 1] - 0.1}]
}

# vbn: the mirror's three outputs, MR's gate and MRC's drain on a spine up the left edge
set x [expr {$mr_x1 - 1.15}]
rect metal2 [expr {$x - 0.05}] [lindex $drain_band(MPR1) 0] [lindex $drain(MPR1) 0] [lindex $drain_band(MPR1) 1]
landing $x $drain_band(MPR1) 2 3
landing $x $stack_high 2 3
vertical $x [lindex $drain_band(MPR1) 0] [lindex $channel(vbn) 1]
landing $x $channel(vbn) 3 4

# vcas: MPC's drain under the core to a spine left of the rings, up to the stacked gates and
# across to M2's gate strap
set vcas_x [expr {$mr_x1 - 2.8}]
set x [expr {[lindex [geometry MPC box] 0] + 4.0}]
landing $x $drain_band(MPC) 2 3
vertical $x [lindex $drain_band(MPC) 0] [lindex $track(vcas_low) 1]
landing $x $track(vcas_low) 3 4
rect metal4 $vcas_x [lindex $track(vcas_low) 0] [expr {$x + 0.7}] [lindex $track(vcas_low) 1]
landing $vcas_x $track(vcas_low) 3 4
foreach bar [list $stack_gate_bottom $stack_gate_top] {
    rect metal2 $vcas_x [lindex $bar 0] [expr {$mr_x1 - 0.5}] [lindex $bar 1]
    landing $vcas_x $bar 2 3
}
vertical $vcas_x [lindex $track(vcas_low) 0] [lindex $channel(vcas) 1]
landing $vcas_x $channel(vcas) 3 4
landing [expr {$m2_x2 + 0.45}] $channel(vcas) 3 4

# ncas up from MCAS's source
landing $ncas_x $stack_low 2 3
vertical $ncas_x [lindex $stack_low 0] [lindex $channel(ncas) 1]
landing $ncas_x $channel(ncas) 3 4

# src
foreach offset {4.0 11.5 19.0} {
    set x [expr {$m1_x1 + $offset}]
    landing $x $lower_source 2 3
    landing $x $upper_source 2 3
    vertical $x [lindex $lower_source 0] [lindex $track(src) 1]
    landing $x $track(src) 3 4
}
rect metal4 0 [lindex $track(src) 0] [expr {$m1_x1 + 19.7}] [lindex $track(src) 1]

# Cascode row: M2's drains up to drn and its gates up to vcas, MD's drains up to vdd and its
# gates down to gmd. Offsets are from each device's left edge.
set gmd_start $edge
foreach {name drains gate} {M2A {1.0} 3.3 MDA {2.0 7.5} 4.8 M2B {1.5 9.0} 5.3 MDB {2.0 7.5} 4.8 M2C {2.5} ""} {
    set x1 [lindex [geometry $name box] 0]
    set net [expr {[string match MD* $name] ? "vdd" : "drn"}]
    foreach offset $drains {
        set x [expr {$x1 + $offset}]
        landing $x $low 2 3
        vertical $x [lindex $low 0] [lindex $track($net) 1]
        landing $x $track($net) 3 4
    }
    if {$gate eq ""} continue
    set x [expr {$x1 + $gate}]
    landing $x $cascode_bottom($name) 2 3
    landing $x $cascode_top($name) 2 3
    if {$net eq "vdd"} {
        set gmd_start [expr {min($gmd_start, $x)}]
        vertical $x [lindex $track(gmd) 0] [lindex $cascode_top($name) 1]
        landing $x $track(gmd) 3 4
    } else {
        vertical $x [lindex $cascode_bottom($name) 0] [lindex $channel(vcas) 1]
        landing $x $channel(vcas) 3 4
    }
}
landing [expr {$msf_x1 - 1.15}] $track(drn) 3 4
rect metal4 23.7 [lindex $track(drn) 0] $edge [lindex $track(drn) 1]

# Follower output and supply
set x [expr {$msf_x2 + 1.15}]
landing $x $out_band 2 3
vertical $x [lindex $out_band 0] [lindex $track(out) 1]
landing $x $track(out) 3 4
rect metal4 $x [lindex $track(out) 0] $edge [lindex $track(out) 1]
foreach offset {4.0 12.0} {
    set x [expr {$msf_x1 + $offset}]
    landing $x $low 2 3
    vertical $x [lindex $low 0] [lindex $track(vdd) 1]
    landing $x $track(vdd) 3 4
}
rect metal4 [lindex [geometry MDA box] 0] [lindex $track(vdd) 0] $edge [lindex $track(vdd) 1]

# Mirror supply: the source bars of both rows to the n-tap ring, the ring to the supply track
lassign $mirror_ring ring_x1 - ring_x2
foreach name [list $lower $upper] {
    set band $vdd_band([lindex $name 0])
    rect metal2 [expr {$ring_x1 - 0.2}] [lindex $band 0] [expr {$ring_x2 + 0.2}] [lindex $band 1]
    stack 1 2 [expr {$ring_x1 - 0.2}] [lindex $band 0] [expr {$ring_x1 + 0.2}] [lindex $band 1]
    stack 1 2 [expr {$ring_x2 - 0.2}] [lindex $band 0] [expr {$ring_x2 + 0.2}] [lindex $band 1]
}
set x [expr {$ring_x2 + 4.0}]
set band $drain_band(MPR1)
rect metal1 $ring_x2 [lindex $band 0] [expr {$x + 0.7}] [lindex $band 1]
landing $x $band 1 3
vertical $x [lindex $band 0] [lindex $track(vdd) 1]
landing $x $track(vdd) 3 4
lassign [bar MSP 0 {*}$msp_band] msp_source
rect metal2 $msp_source [lindex $vdd_band(MPC) 0] [expr {$msp_source + 0.4}] [lindex $msp_band 1]

# vgn and vgp between the mirror and the core
set x [expr {[lindex [geometry MP1 box] 0] + 4.0}]
landing $x $drain_band(MP1) 2 3
vertical $x [lindex $drain_band(MP1) 0] [lindex $core_gate_bottom 1]
landing $x $core_gate_bottom 2 3
set x [expr {[strip MB2C 1] - 0.35}]
landing $x $gate_top(MPC) 2 3
vertical $x [lindex $gate_top(MPC) 0] [lindex $track(vgp) 1]
landing $x $track(vgp) 2 3
set y [geometry MSU bottom]
bar MSU 1 [expr {$y + 0.08}] [expr {$y + 0.34}]
rect metal2 [expr {[strip MSU 1] - 0.2}] [lindex $track(vgp) 0] [expr {[strip MSU 1] + 0.2}] [expr {$y + 0.34}]

# MB1's and MSD's sources to the ring, ns up the right side to the resistor
set x [expr {[strip MB1 0] + 0.3}]
set y [lindex $core_ring 3]
landing $x $track(vss) 2 3
vertical $x [lindex $track(vss) 0] [expr {$y + 0.2}]
stack 1 3 $x [expr {$y - 0.2}] [expr {$x + 0.7}] [expr {$y + 0.2}]
set x [expr {$core_x2 + 0.2}]
landing $x $track(ns) 2 3
vertical $x [lindex $track(ns) 0] [lindex $track(ns_up) 1]
landing $x $track(ns_up) 3 4
set ns_x 150.5
rect metal4 $x [lindex $track(ns_up) 0] [expr {$ns_x + 0.7}] [lindex $track(ns_up) 1]
landing $ns_x $track(ns_up) 3 4
vertical $ns_x [lindex $track(ns_up) 0] [lindex $channel(ns) 1]
landing $ns_x $channel(ns) 3 4

# Start-up: su from MSP's drain to MSD's drain and MSU's gate, MSP's gate down to en_n
set su_band [list [expr {[lindex $mirror_ring 3] + 0.9}] [expr {[lindex $mirror_ring 3] + 1.5}]]
lassign [bar MSP 1 {*}$msp_band] - msp_drain
rect metal2 [expr {$msp_drain - 0.4}] [lindex $msp_band 0] $msp_drain [lindex $su_band 1]
set x [expr {[strip MSD 0] - 0.35}]
rect metal2 $x [lindex $su_band 0] $msp_drain [lindex $su_band 1]
landing $x $su_band 2 3
rect metal2 $x [lindex $track(vgn) 0] $msd_drain [lindex $track(vgn) 1]
landing $x $track(vgn) 2 3
vertical $x [lindex $su_band 0] [lindex $msu_gate 1]
stack 1 3 [expr {[strip MSU 1] - 0.9}] [lindex $msu_gate 0] [expr {[strip MSU 1] - 0.3}] [lindex $msu_gate 1]
rect metal3 [expr {[strip MSU 1] - 0.95}] [lindex $msu_gate 0] [expr {$x + 0.7}] [lindex $msu_gate 1]
set x [expr {[strip MSP 0] + 0.3}]
stack 1 3 $x [lindex $msp_gate 0] [expr {$x + 0.7}] [lindex $msp_gate 1]
vertical $x [lindex $en_n_band 0] [lindex $msp_gate 1]

# vbsk: MPK's drain to MKR and to MSK's gate
set mkr_x [expr {[strip MKR 0] + 0.05}]
stack 1 3 $mkr_x [lindex $mkr_gate 0] [expr {$mkr_x + 0.6}] [lindex $mkr_gate 1]
vertical $mkr_x [lindex $mkr_gate 0] [lindex $track(vbsk) 1]
landing $mkr_x $track(vbsk) 3 4
set mpk_x [expr {$mirror_right - 5.0}]
landing $mpk_x $drain_band(MPK) 2 3
vertical $mpk_x [lindex $drain_band(MPK) 0] [lindex $track(vbsk) 1]
landing $mpk_x $track(vbsk) 3 4
set msk_x [expr {$msk_x2 + 0.45}]
stack 1 3 $msk_x [lindex $msk_gate 0] [expr {$msk_x + 0.7}] [lindex $msk_gate 1]
vertical $msk_x [lindex $track(vbsk) 0] [lindex $msk_gate 1]
landing $msk_x $track(vbsk) 3 4
rect metal4 [expr {min($mkr_x, $mpk_x)}] [lindex $track(vbsk) 0] [expr {max($msk_x, $msk2_x2 + 0.45) + 0.7}] \
    [lindex $track(vbsk) 1]

# vbsk down to its MIM
stack 3 4 $mpk_x -1.0 [expr {$mpk_x + 0.7}] -0.3
vertical $mpk_x -1.0 [lindex $drain_band(MPK) 0]
rect metal4 $mpk_x -3.5 [expr {$mpk_x + 0.7}] -0.3

# Boost: MSK2's drain up to out, its gate down to vbsk, MNW's gate to vbst and its sources to
# the ring
set x [expr {$msk2_x1 + 3.0}]
landing $x $msk2_band 2 3
vertical $x [lindex $msk2_band 0] [lindex $track(out) 1]
landing $x $track(out) 3 4
set x [expr {$msk2_x2 + 0.45}]
stack 1 3 $x [lindex $msk2_gate 0] [expr {$x + 0.7}] [lindex $msk2_gate 1]
vertical $x [lindex $track(vbsk) 0] [lindex $msk2_gate 1]
landing $x $track(vbsk) 3 4
set x [expr {$mnw_x1 - 1.15}]
landing $x $mnw_gate_bottom 2 3
landing $x $mnw_gate_top 2 3
vertical $x [lindex $track(vbst) 0] [lindex $mnw_gate_top 1]
stack 3 4 $x [lindex $track(vbst) 0] [expr {$x + 0.7}] [lindex $track(vbst) 1]
set x [lindex $boost_ring 0]
rect metal2 $x [lindex $boost_high 0] [expr {$mnw_x1 + 0.3}] [lindex $boost_high 1]
stack 1 2 [expr {$x - 0.2}] [lindex $boost_high 0] [expr {$x + 0.2}] [lindex $boost_high 1]

# vbst from MPB's drain
set x [expr {[strip MPB 1] - 0.35}]
stack 2 4 $x [lindex $drain_band(MPB) 0] [expr {$x + 0.7}] [lindex $drain_band(MPB) 1]
rect metal4 $x [lindex $drain_band(MPB) 0] [expr {$x + 0.7}] [lindex $track(vbst) 1]
rect metal4 [expr {$mnw_x1 - 1.15}] [lindex $track(vbst) 0] [expr {$x + 0.7}] [lindex $track(vbst) 1]

# gmd: MD's gate track to the top plate of its MIM
set gmd_x 114.0
rect metal4 $gmd_start [lindex $track(gmd) 0] [expr {$gmd_x + 0.7}] [lindex $track(gmd) 1]
landing $gmd_x $track(gmd) 3 4
vertical $gmd_x 28.0 [lindex $track(gmd) 1]
stack 3 4 $gmd_x 28.0 [expr {$gmd_x + 0.7}] 28.7
rect metal4 $gmd_x 24.0 [expr {$gmd_x + 0.7}] 28.7

# vcasd from the passives down the right edge to MPS's well and the top plate of its MIM
set vcasd_x 157.0
rect metal4 73.035 [lindex $track(vcasd) 0] [expr {$vcasd_x + 0.7}] [lindex $track(vcasd) 1]
stack 3 4 $vcasd_x [lindex $track(vcasd) 0] [expr {$vcasd_x + 0.7}] [lindex $track(vcasd) 1]
vertical $vcasd_x -1.0 [lindex $track(vcasd) 1]
set y [lindex $vcasd_ring 3]
rect metal1 [lindex $vcasd_ring 2] [expr {$y - 0.2}] [expr {$vcasd_x + 0.7}] [expr {$y + 0.2}]
stack 1 3 $vcasd_x [expr {$y - 0.2}] [expr {$vcasd_x + 0.7}] [expr {$y + 0.2}]
stack 3 4 $vcasd_x -1.0 [expr {$vcasd_x + 0.7}] -0.3
rect metal4 150.0 -1.0 [expr {$vcasd_x + 0.7}] -0.3
rect metal4 150.0 -6.0 150.7 -0.3

# vdd to the inverters' well from the mirror's ring
set y [expr {[lindex $vdd_ring 1] + 1.0}]
set x [lindex $vdd_ring 0]
rect metal2 [expr {[lindex $mirror_ring 2] - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]
stack 1 2 [expr {[lindex $mirror_ring 2] - 0.2}] $y [expr {[lindex $mirror_ring 2] + 0.2}] [expr {$y + 0.4}]
stack 1 2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}]

# vss of the mode devices: the boost ring to the follower's, the MIM plates to both rings
set x [lindex $boost_ring 0]
rect metal1 [expr {$x - 0.115}] [lindex $boost_ring 3] [expr {$x + 0.115}] $ring_bottom
rect metal3 130.0 25.0 130.7 [expr {[lindex $boost_ring 1] + 0.2}]
stack 1 3 130.0 [expr {[lindex $boost_ring 1] - 0.2}] 130.7 [expr {[lindex $boost_ring 1] + 0.2}]
set x [lindex $nfet_ring 0]
rect metal3 135.0 [expr {$mode_y + 0.5}] [expr {$x + 0.2}] [expr {$mode_y + 1.5}]
stack 1 3 [expr {$x - 0.2}] [expr {$mode_y + 0.5}] [expr {$x + 0.2}] [expr {$mode_y + 1.5}]
rect metal3 134.3 -5.0 135.0 3.5
rect metal3 128.0 -15.0 135.0 -10.0

# vss: the rings of the input row tied together, the replica's source, a spine on the left edge
foreach y [list $ring_bottom $ring_top] {
    rect metal1 [expr {$m1_x2 + 1.8}] [expr {$y - 0.115}] [expr {$msf_x1 - 1.8}] [expr {$y + 0.115}]
}
foreach band [list $lower_source $upper_source] {
    stack 1 2 [expr {$mr_x1 - 2.0}] [lindex $band 0] [expr {$mr_x1 - 1.6}] [lindex $band 1]
}
set vss_x 1.55
foreach {x2 y} [list [lindex $core_ring 0] [lindex $core_ring 3] [expr {$mr_x1 - 1.8}] [expr {$input_y + 2.7}]] {
    rect metal1 $vss_x [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    stack 1 3 $vss_x [expr {$y - 0.2}] [expr {$vss_x + 0.7}] [expr {$y + 0.2}]
}
vertical $vss_x [expr {[lindex $core_ring 3] - 0.2}] [expr {$passive_y + 0.8}]
stack 3 4 $vss_x 37.0 [expr {$vss_x + 0.7}] 38.0
rect metal4 0 37.0 [expr {$vss_x + 0.7}] 38.0

# vss on the right: the follower's ring to the passives' right-hand stub
set x [expr {$msk_x2 + 1.8}]
set y [expr {$input_y + 1.5}]
stack 1 2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 1.0}]
set vss_right 147.4
rect metal2 $x $y [expr {$vss_right + 0.8}] [expr {$y + 1.0}]
stack 2 3 $vss_right $y [expr {$vss_right + 0.8}] [expr {$y + 1.0}]
set turn [expr {$passive_y - 2.0}]
vertical $vss_right $y [expr {$turn + 1.0}]
stack 3 4 $vss_right $turn [expr {$vss_right + 0.8}] [expr {$turn + 1.0}]
rect metal4 $vss_right $turn [expr {$vss_right + 0.8}] [expr {$passive_y + 26.8}]
rect metal4 144.26 [expr {$passive_y + 26.0}] [expr {$vss_right + 0.8}] [expr {$passive_y + 26.8}]

# Power-down feeds: vbn, su, vgn and vbsk down to their pull-downs in metal4, vgp to MEGP in
# metal3, the well's ring to the mirror's, and the nfets' ring to the vss spine
set x [expr {$mr_x1 - 1.15}]
vertical $x 0.2 [lindex $drain_band(MPR1) 0]
stack 3 4 $x 0.2 [expr {$x + 0.7}] 0.9
rect metal4 $x 0.2 [expr {$pd_feed(MEBN) + 0.7}] 0.9
rect metal4 $pd_feed(MEBN) [lindex $pd_pad(MEBN) 0] [expr {$pd_feed(MEBN) + 0.7}] 0.9

set x [expr {[strip MSD 0] - 0.35}]
stack 3 4 $x [lindex $su_band 0] [expr {$x + 0.7}] [lindex $su_band 1]
set vgn_x [expr {$core_x1 - 1.15}]
stack 3 4 $vgn_x [expr {[lindex $core_gate_bottom 0] + 0.1}] [expr {$vgn_x + 0.7}] [expr {[lindex $core_gate_bottom 1] - 0.1}]
foreach {x y2 name} [list $x [lindex $su_band 1] MESU $vgn_x [lindex $core_gate_bottom 1] MEGN] {
    set pad_x $pd_feed($name)
    rect metal4 $x -1.2 [expr {$x + 0.7}] $y2
    rect metal4 $x -1.2 [expr {$pad_x + 0.7}] -0.5
    rect metal4 $pad_x [lindex $pd_pad($name) 0] [expr {$pad_x + 0.7}] -0.5
}

set pad_x $pd_feed(MEBK)
rect metal4 $pad_x [lindex $pd_pad(MEBK) 0] [expr {$pad_x + 0.7}] -0.9
rect metal4 $pad_x -1.6 [expr {$mpk_x + 0.7}] -0.9

set x [expr {$mirror_x - 1.55}]
set pad_x $pd_feed(MEGP)
vertical $x -1.0 [lindex $gate_bottom(MPR1) 1]
rect metal3 $x -1.0 [expr {$pad_x + 0.7}] -0.3
vertical $pad_x [lindex $pd_pad(MEGP) 0] -0.3

lassign $pd_vdd_ring - - - y
rect metal1 26.0 $y 26.4 [lindex $mirror_ring 1]

lassign $pd_nfet_ring x y
rect metal1 $vss_x [expr {$y + 1.4}] $x [expr {$y + 1.8}]
stack 1 3 $vss_x [expr {$y + 1.4}] [expr {$vss_x + 0.7}] [expr {$y + 1.8}]
vertical $vss_x [expr {$y + 1.4}] [expr {[lindex $core_ring 3] + 0.2}]

# en from the right edge to the inverter's input column
set en_band_top {1.5 2.0}
set x [expr {$pd_column(MNE) - 0.15}]
rect metal4 $x [lindex $en_band 0] [expr {$x + 0.7}] [lindex $en_band_top 1]
rect metal4 $x [lindex $en_band_top 0] $edge [lindex $en_band_top 1]

# PASSIVE STUBS
# drn, ns, vdd, ncas, vcas and vcasd have met1 or met2 stubs on the bottom edge, reached in
# metal3 from their tracks.
stack 3 4 $vss_x $passive_y [expr {$vss_x + 0.7}] [expr {$passive_y + 0.8}]
foreach {x from band} [list 23.7 2 $track(drn) 35.285 1 $channel(ns) \
        48.9 2 $track(vdd) 63.635 1 $channel(ncas) 65.525 1 $channel(vcas) 73.035 2 $track(vcasd)] {
    set width [expr {$from == 1 ? 0.6 : 0.7}]
    stack 3 4 $x [expr {[lindex $band 0] + 0.1}] [expr {$x + $width}] [expr {[lindex $band 1] - 0.1}]
    rect metal3 $x [lindex $band 0] [expr {$x + $width}] [expr {$passive_y + 0.8}]
    stack $from 3 $x $passive_y [expr {$x + $width}] [expr {$passive_y + 0.8}]
}
rect metal4 $ncas_x [lindex $channel(ncas) 0] 64.235 [lindex $channel(ncas) 1]
rect metal4 35.285 [lindex $channel(ns) 0] [expr {$ns_x + 0.7}] [lindex $channel(ns) 1]

# g up the left edge to its stub on Cdc's top plates
landing [expr {$m1_x1 - 1.15}] $channel(g) 3 4
rect metal4 0 [lindex $channel(g) 0] [expr {$m1_x1 - 0.45}] [lindex $channel(g) 1]
rect metal4 0 [lindex $channel(g) 0] 1.1 [expr {$passive_y + 36.6}]

# vbn up beside Cbn, vcas up the right edge
rect metal4 [expr {$mr_x1 - 1.15}] [lindex $channel(vbn) 0] 144.55 [lindex $channel(vbn) 1]
rect metal4 143.75 [lindex $channel(vbn) 0] 144.55 [expr {$passive_y + 13.1}]
rect metal4 $vcas_x [lindex $channel(vcas) 0] 149.7 [lindex $channel(vcas) 1]
rect metal4 148.9 [lindex $channel(vcas) 0] 149.7 [expr {$passive_y + 38.06}]
rect metal4 144.26 [expr {$passive_y + 37.26}] 149.7 [expr {$passive_y + 38.06}]

# src reaches its stub between Cex and Ccas from above, so it crosses in metal5
set y [expr {$passive_y + 36.4}]
stack 4 5 98.8 $y 100.4 [expr {$y + 1.6}]
stack 4 5 26.9 49.4 28.5 51.0
rect metal5 26.9 49.4 28.5 58.0
rect metal5 26.9 56.4 100.4 58.0
rect metal5 98.8 56.4 100.4 [expr {$y + 1.6}]
set rfin_y [expr {$passive_y + 47.06}]
rect metal4 0 $rfin_y 1.0 [expr {$rfin_y + 0.8}]

# PORTS
foreach {name x1 y1 x2 y2} [list \
        vdd [expr {$edge - 1}] [lindex $track(vdd) 0] $edge [lindex $track(vdd) 1] \
        vss 0 37.0 1 38.0 \
        rfin 0 $rfin_y 1 [expr {$rfin_y + 0.8}] \
        src 0 [lindex $track(src) 0] 1 [lindex $track(src) 1] \
        drn [expr {$edge - 1}] [lindex $track(drn) 0] $edge [lindex $track(drn) 1] \
        out [expr {$edge - 1}] [lindex $track(out) 0] $edge [lindex $track(out) 1] \
        hl [expr {$edge - 1}] [lindex $hl_band 0] $edge [lindex $hl_band 1] \
        en [expr {$edge - 1}] [lindex $en_band_top 0] $edge [lindex $en_band_top 1]] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal4
}

# Nets of the core that the testbenches probe
foreach {name x1 y1 x2 y2} [list \
        gmd 100 [lindex $track(gmd) 0] 101 [lindex $track(gmd) 1] \
        vcasd 100 [lindex $track(vcasd) 0] 101 [lindex $track(vcasd) 1] \
        vbst 120 [lindex $track(vbst) 0] 121 [lindex $track(vbst) 1]] {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal4
}

# WRITE
select top cell
gds write $out
quit -noprompt
