# SETUP
set out [lindex $argv end]
drc off
snap internal
cellname rename (UNNAMED) ilmatch_core
load ilmatch_core -silent

proc device {kind name x y args} {
    set params [dict merge [sky130::${kind}_defaults] $args]
    select top cell
    box position $x $y
    set cell [magic::gencell sky130::$kind $name {*}$params]
    return $cell
}

# INPUT STAGE

# BIAS

# FOLLOWER

# PASSIVES

# GUARD RINGS AND TAPS

# WIRING

# PORTS

# WRITE
select top cell
gds write $out
quit -noprompt
