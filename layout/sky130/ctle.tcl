# CTLE layout, SKY130

# Read the sizes file
proc read_sizes {path} {
    if {![file exists $path]} {
        error "sizes file $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    set section ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> section]} continue
        if {[regexp {^([A-Za-z0-9_]+)\s*=\s*"([^"]*)"$} $line -> key value]} {
        } elseif {[regexp {^([A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$path:$number: value of $key is not a number"
            }
        } elseif {[regexp {^([A-Za-z0-9_]+)\s*=\s*(true|false)$} $line -> key value]} {
        } else {
            error "$path:$number: line not understood: $line"
        }
        dict set sizes $section $key $value
    }
    return $sizes
}

proc size {section key} {
    global sizes
    if {![dict exists $sizes $section $key]} {
        error "sizes file has no $key in \[$section\]"
    }
    return [dict get $sizes $section $key]
}

# Take the sizes file from SIZES; every coordinate below is in um
if {![info exists env(SIZES)]} {
    error "set SIZES to the sizes file"
}
set sizes [read_sizes $env(SIZES)]
if {[size "" kit] ne "sky130"} {
    error "sizes file is for kit [size "" kit], not sky130"
}
foreach device {M1 M2 MD1 M3 M4 M5 MD2 RD1 RD2 RDD RS CS} {
    if {![dict exists $sizes device.$device]} {
        error "sizes file has no device $device"
    }
}

# Device drawing of the rows
source [file join [file dirname [file normalize [info script]]] devices.tcl]

# Label a port on metal at one point
proc port_label {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# Magic would load an old ctle.mag from this folder and draw over it
if {[llength [glob -nocomplain ctle*.mag]] > 0} {
    error "run in an empty folder: [glob ctle*.mag] exists"
}
load ctle -force
tech unlock *
snap internal
drc off

# Sizes of the rows
set pair_w [size device.M1 w]
set pair_l [size device.M1 l]
set pair_unit [size layout pair_unit_fingers]
foreach device {M2 MD1} {
    if {[size device.$device l] != $pair_l} {
        error "$device differs from M1 in l"
    }
}
if {[size device.M2 w] != $pair_w || [size device.MD1 w] != $pair_w} {
    error "M2 and MD1 must match M1 in w"
}
if {[size device.M1 fingers] != [size device.M2 fingers]} {
    error "M1 and M2 differ in fingers"
}
if {[size device.M1 fingers] % (4 * $pair_unit) != 0} {
    error "M1 fingers must be a multiple of four units of $pair_unit"
}
if {[size device.MD1 fingers] != 3 * $pair_unit} {
    error "MD1 must have [expr {3 * $pair_unit}] fingers, one unit at each row end and one in the middle"
}
set pair_units [expr {[size device.M1 fingers] / $pair_unit}]  ;# units of each side

set tail_w [size device.M3 w]
set tail_l [size device.M3 l]
set tail_unit [size layout tail_unit_fingers]
foreach device {M4 M5 MD2} {
    if {[size device.$device w] != $tail_w || [size device.$device l] != $tail_l} {
        error "$device differs from M3 in w or l"
    }
}
if {$tail_unit != 2} {
    error "the tail row is drawn in units of two fingers"
}
if {[size device.M3 fingers] != [size device.M4 fingers]} {
    error "M3 and M4 differ in fingers"
}
if {[size device.M5 fingers] != $tail_unit} {
    error "M5 must be one unit of $tail_unit fingers"
}
if {[size device.MD2 fingers] != 2} {
    error "MD2 must have two fingers, one at each row end"
}
set tail_units [expr {[size device.M3 fingers] / $tail_unit}]

# Row widths, so both rows centre on x = 0
set pair_island [expr {$pair_unit * $pair_l + ($pair_unit + 1) * $sd_width}]
set pair_width [expr {(2 * $pair_units + 3) * $pair_island + (2 * $pair_units + 2) * $island_gap}]
set tail_fingers [expr {2 * $tail_units * $tail_unit + $tail_unit + 2}]
set tail_width [expr {$tail_fingers * $tail_l + ($tail_fingers + 1) * $sd_width}]
set pair_left [grid [expr {-$pair_width / 2.0}]]
set tail_left [grid [expr {-$tail_width / 2.0}]]
set pair_right [expr {$pair_left + $pair_width}]
set tail_right [expr {$tail_left + $tail_width}]

# Vertical plan (um). A vss shield (metal2) lies on either side of each pair of
# buses (sources, outputs and inputs), so both buses of a pair see the same shield
# and each other.
# The tail buses stack in the order of the source buses at the same pitch, so the
# tail current runs down equal lengths of source line on both sides.
set source_bus 0.9      ;# height of the source buses
set source_gap 0.6      ;# between s1 and s2 and from each to its shield
set tail_bus $source_bus
set vss_bus 1.0         ;# height of the tail vss bus
set y_pair 0.0
set y_shield_pair [expr {$y_pair + $pair_w + 0.6}]
set y_s1 [expr {$y_shield_pair + 0.25 + $source_gap + $source_bus / 2.0}]
set y_s2 [expr {$y_s1 + $source_bus + $source_gap}]
set y_shield_source [expr {$y_s2 + $source_bus / 2.0 + $source_gap + 0.25}]
set y_outn [expr {$y_shield_source + 0.8}]
set y_outp [expr {$y_outn + 0.8}]
set y_shield_out [expr {$y_outp + 0.8}]
set y_shield_in [expr {$y_pair - 1.35}]
set y_inp [expr {$y_shield_in - 0.8}]
set y_inn [expr {$y_inp - 0.8}]
set y_shield_gate [expr {$y_inn - 0.8}]
set y_tail_s2 [expr {$y_shield_gate - 0.55 - $tail_bus / 2.0}]
set y_tail_s1 [expr {$y_tail_s2 - $tail_bus - $source_gap}]
set y_tail_vss [expr {$y_tail_s1 - $tail_bus / 2.0 - 0.55 - $vss_bus / 2.0}]
set y_tail [expr {$y_tail_vss - $vss_bus / 2.0 - 0.35 - $tail_w}]

# The output, input and tail buses cross over in the middle of the row, so that
# each device's units sit on the lower track in one half and on the upper track in
# the other, and the stripes and stubs of both devices have the same lengths on
# average. The source buses keep their tracks (see below).
# track KIND DEVICE X gives the bus height of A's or B's net at x.
set tracks [dict create \
    source [dict create A [list $y_s1 $y_s1] B [list $y_s2 $y_s2]] \
    output [dict create A [list $y_outn $y_outp] B [list $y_outp $y_outn]] \
    input [dict create A [list $y_inp $y_inn] B [list $y_inn $y_inp]] \
    tail [dict create A [list $y_tail_s1 $y_tail_s2] B [list $y_tail_s2 $y_tail_s1]]]
proc track {kind side x} {
    global tracks
    return [lindex [dict get $tracks $kind $side] [expr {$x < 0 ? 0 : 1}]]
}

# Crossover of two buses at x = 0: the net on the lower track left of the middle
# steps up in the bus's own layers, the other steps down in the jog layer above,
# through a row of cuts at each end so that the jog adds little resistance.
# layers: the bus's layers, lowest first; jog: the layer over them; cut: the via
# proc between the bus's top layer and the jog layer.
proc crossover {y_low y_high height layers jog cut} {
    set half [expr {$height / 2.0}]
    foreach layer $layers {
        rect $layer -0.5 [expr {$y_low - $half}] 0.5 [expr {$y_high + $half}]
    }
    set cut_half [expr {min(0.2, $half - 0.11)}]
    foreach x1 [list -2.6 1.4] x2 [list -1.4 2.6] y [list $y_high $y_low] {
        $cut $x1 [expr {$y - $cut_half}] $x2 [expr {$y + $cut_half}]
    }
    rect $jog -2.6 [expr {$y_high - $half}] -1.2 [expr {$y_high + $half}]
    rect $jog -1.8 [expr {$y_low - $half}] -1.2 [expr {$y_high + $half}]
    rect $jog -1.8 [expr {$y_low - $half}] 2.6 [expr {$y_low + $half}]
}

# Bus pair of one kind: the net on the lower track left of the middle continues on
# the upper track right of it, and the other net the other way round. Each track
# half has its own outer end.
proc bus_pair {y_low y_high height layers low_left high_left high_right low_right} {
    set half [expr {$height / 2.0}]
    foreach layer $layers {
        rect $layer $low_left [expr {$y_low - $half}] 0.5 [expr {$y_low + $half}]
        rect $layer $high_left [expr {$y_high - $half}] -1.2 [expr {$y_high + $half}]
        rect $layer -0.5 [expr {$y_high - $half}] $high_right [expr {$y_high + $half}]
        rect $layer 1.2 [expr {$y_low - $half}] $low_right [expr {$y_low + $half}]
    }
}

set source_line 1.5     ;# width of the metal3 source lines
set half_line [expr {$source_line / 2.0}]
set x_s1 [expr {$pair_left - 1.6}]
set x_s2 [expr {$pair_right + 1.6}]

# Run a metal1 stripe from a strip's top up to y_end and drop a via1 at its own bus.
# Stripes of one kind all end at the farthest bus of that kind, so both halves
# carry the same metal1 under the same buses.
proc stripe_to {x y_from y_bus y_end} {
    global stripe
    set half [expr {$stripe / 2.0}]
    rect m1 [expr {$x - $half}] $y_from [expr {$x + $half}] [expr {$y_end + 0.16}]
    via1_at $x $y_bus
}

# Order of 2n units of two devices A and B: ABBABAAB repeated, or ABBA for four.
# Each group of eight puts both devices' centroids and second moments of x on its
# centre, and the row's mirror image swaps A and B, so wiring drawn as a mirror
# image gives both devices the same paths.
proc interleave {count} {
    if {$count % 8 == 0} {
        set group {A B B A B A A B}
    } elseif {$count == 4} {
        set group {A B B A}
    } else {
        error "$count units cannot be interleaved in groups of eight"
    }
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [lindex $group [expr {$i % [llength $group]}]]
    }
    return $order
}

# Dummy unit on vss: its gates strapped below and tied to its strips
proc dummy_unit {x y w l fingers} {
    global stripe
    set unit [island $x $y $w $l [lrepeat [expr {$fingers + 1}] vss] [lrepeat $fingers strap]]
    set strap [gate_strap $y [dict get $unit gate_x] $l]
    set half [expr {$stripe / 2.0}]
    foreach strip_x [dict get $unit sd_x] {
        rect m1 [expr {$strip_x - $half}] [expr {$y - 0.665}] [expr {$strip_x + $half}] [expr {$y + 0.04}]
    }
    dict set unit strap $strap
    return $unit
}

# Pair row: a dummy unit, units of A and B, a dummy unit, each unit on its own island
# at one pitch, so every unit has the same neighbours
set x $pair_left
set left_dummy [dummy_unit $x $y_pair $pair_w $pair_l $pair_unit]
set x [expr {[dict get $left_dummy right] + $island_gap}]
set pattern [interleave [expr {2 * $pair_units}]]
set unit_centres {}
set count 0
foreach side $pattern {
    if {$count == $pair_units} {
        set middle_dummy [dummy_unit $x $y_pair $pair_w $pair_l $pair_unit]
        set x [expr {[dict get $middle_dummy right] + $island_gap}]
    }
    incr count
    set strips {}
    for {set i 0} {$i <= $pair_unit} {incr i} {
        lappend strips [expr {$i % 2 == 0 ? "source" : "drain"}]
    }
    set unit [island $x $y_pair $pair_w $pair_l $strips [lrepeat $pair_unit strap]]
    set strap [gate_strap $y_pair [dict get $unit gate_x] $pair_l]

    # sources and drains up to their buses, every stripe to the farthest
    foreach strip_x [dict get $unit sd_x] kind $strips {
        set y_from [expr {$y_pair + $pair_w - 0.04}]
        if {$kind eq "source"} {
            stripe_to $strip_x $y_from [track source $side $strip_x] [expr {$y_s2 + $source_bus / 2.0 - 0.2}]
        } else {
            stripe_to $strip_x $y_from [track output $side $strip_x] $y_outp
        }
    }

    # gate strap down to its input bus, every stub to the farther bus
    set centre [grid [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]]
    set y_bus [track input $side $centre]
    rect m1 [expr {$centre - 0.15}] [expr {$y_inn - 0.16}] [expr {$centre + 0.15}] [expr {$y_pair - 0.5}]
    via1_at $centre $y_bus
    lappend unit_centres [expr {($x + [dict get $unit right]) / 2.0}]
    set x [expr {[dict get $unit right] + $island_gap}]
}
set right_dummy [dummy_unit $x $y_pair $pair_w $pair_l $pair_unit]

# Output buses
bus_pair $y_outn $y_outp 0.5 m2 $pair_left $pair_left $pair_right $pair_right
crossover $y_outn $y_outp 0.5 m2 m3 via2_box

# Source buses in metal2 and metal3, joined by a via2 row along their length. The
# source node carries the degeneration current at high frequency, so the wiring
# must stay well below the MIM's own impedance. Each bus reaches out to its own
# line, s1 on the left and s2 on the right. They do not cross over: the tail
# current runs along them, and a crossover would give one net's half of it a
# path through the jog's cuts.
set half_bus [expr {$source_bus / 2.0}]
foreach y [list $y_s1 $y_s2] x1 [list [expr {$x_s1 - $half_line}] $pair_left] x2 [list $pair_right [expr {$x_s2 + $half_line}]] {
    rect m2 $x1 [expr {$y - $half_bus}] $x2 [expr {$y + $half_bus}]
    rect m3 $x1 [expr {$y - $half_bus}] $x2 [expr {$y + $half_bus}]
    via2_box [expr {$pair_left + 0.2}] [expr {$y - $half_bus + 0.1}] [expr {$pair_right - 0.2}] [expr {$y + $half_bus - 0.1}]
}

# Tail row: dummy, units of M3 and M4 around M5, dummy. The right half mirrors
# the left with M3 and M4 exchanged, so the vss and drain buses, fed the same way
# from both sides, give both tails the same drops.
set half {}
for {set i 0} {$i < $tail_units} {incr i} {
    lappend half [lindex {M3 M4 M4 M3} [expr {$i % 4}]]
}
if {[llength [lsearch -all $half M3]] * 2 != $tail_units} {
    error "tail pattern $half is not balanced"
}
set units [concat $half M5 [lreverse [string map {M3 M4 M4 M3} $half]]]
set strips {vss vss}
set gates {dummy}
foreach unit $units {
    lappend strips $unit vss
    lappend gates strap strap
}
lappend strips vss
lappend gates dummy
set tail [island $tail_left $y_tail $tail_w $tail_l $strips $gates]
set tail_gates [lrange [dict get $tail gate_x] 1 end-1]
gate_strap $y_tail $tail_gates $tail_l

# Tail sources and drains
foreach strip_x [dict get $tail sd_x] net $strips {
    set y_top [expr {$y_tail + $tail_w - 0.04}]
    switch $net {
        vss { stripe_up $strip_x $y_top $y_tail_vss }
        M3 { stripe_to $strip_x $y_top [track tail A $strip_x] $y_tail_s2 }
        M4 { stripe_to $strip_x $y_top [track tail B $strip_x] $y_tail_s2 }
        M5 {
            # the bias diode's drain joins the gate strap below
            set half_stripe [expr {$stripe / 2.0}]
            rect m1 [expr {$strip_x - $half_stripe}] [expr {$y_tail - 0.4}] [expr {$strip_x + $half_stripe}] [expr {$y_tail + 0.04}]
        }
    }
}

# Tail buses, each from its own source line across the tail row on its lower
# track, crossing over above the bias diode as the source buses do
bus_pair $y_tail_s1 $y_tail_s2 $tail_bus m2 [expr {min($tail_left, $x_s1 - $half_line)}] $tail_left \
    $tail_right [expr {max($tail_right, $x_s2 + $half_line)}]
crossover $y_tail_s1 $y_tail_s2 $tail_bus m2 m3 via2_box

# Guard ring: p-tap on vss around every NMOS, contacted along its length
set ring_left [expr {min($tail_left, $x_s1 - $half_line) - 1.5}]
set ring_right [expr {-$ring_left}]
set ring_top [expr {$y_shield_out + 0.75}]
set ring_bottom [expr {$y_tail - 0.665 - 1.0}]
set ring_width 0.5
ring_side [expr {$ring_left - $ring_width}] [expr {$ring_bottom - $ring_width}] [expr {$ring_right + $ring_width}] $ring_bottom
ring_side [expr {$ring_left - $ring_width}] $ring_top [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]
ring_side [expr {$ring_left - $ring_width}] [expr {$ring_bottom - $ring_width}] $ring_left [expr {$ring_top + $ring_width}]
ring_side $ring_right [expr {$ring_bottom - $ring_width}] [expr {$ring_right + $ring_width}] [expr {$ring_top + $ring_width}]
set ring_x_left [expr {$ring_left - $ring_width / 2.0}]
set ring_x_right [expr {$ring_right + $ring_width / 2.0}]

# Tail vss bus and the shields onto both sides of the ring. The tail bus is
# metal2 to metal4, with metal3 broken where the source lines cross it.
set half_vss [expr {$vss_bus / 2.0}]
set vss_left [expr {$ring_left - $ring_width}]
set vss_right [expr {$ring_right + $ring_width}]
rect m2 $vss_left [expr {$y_tail_vss - $half_vss}] $vss_right [expr {$y_tail_vss + $half_vss}]
rect m4 $vss_left [expr {$y_tail_vss - $half_vss}] $vss_right [expr {$y_tail_vss + $half_vss}]
set clearance [expr {$half_line + 0.3}]
foreach x1 [list $vss_left [expr {$x_s1 + $clearance}] [expr {$x_s2 + $clearance}]] \
        x2 [list [expr {$x_s1 - $clearance}] [expr {$x_s2 - $clearance}] $vss_right] {
    via2_box [expr {$x1 + 0.2}] [expr {$y_tail_vss - $half_vss + 0.1}] [expr {$x2 - 0.2}] [expr {$y_tail_vss - 0.05}]
    via3_box [expr {$x1 + 0.2}] [expr {$y_tail_vss + 0.05}] [expr {$x2 - 0.2}] [expr {$y_tail_vss + $half_vss - 0.1}]
    rect m3 $x1 [expr {$y_tail_vss - $half_vss}] $x2 [expr {$y_tail_vss + $half_vss}]
}
foreach y [list $y_shield_pair $y_shield_source $y_shield_out $y_shield_in $y_shield_gate] {
    bus $vss_left $vss_right $y
}
foreach y [list $y_tail_vss $y_shield_pair $y_shield_source $y_shield_out $y_shield_in $y_shield_gate] {
    via1_at $ring_x_left $y
    via1_at $ring_x_right $y
}

# Pair dummies to the ring in metal1, along their gate straps
foreach dummy [list $left_dummy $right_dummy] edge [list [expr {$ring_left - 0.1}] [expr {$ring_right + 0.1}]] {
    lassign [dict get $dummy strap] x1 x2
    rect m1 [expr {min($x1, $edge)}] [expr {$y_pair - 0.665}] [expr {max($x2, $edge)}] [expr {$y_pair - 0.335}]
}

# Middle dummy down to the vss shield under the row, from the centre of its gate strap
lassign [dict get $middle_dummy strap] x1 x2
set centre [grid [expr {($x1 + $x2) / 2.0}]]
rect m1 [expr {$centre - 0.15}] [expr {$y_shield_in - 0.16}] [expr {$centre + 0.15}] [expr {$y_pair - 0.5}]
via1_at $centre $y_shield_in

# Input buses across the whole block, inp entering on the left and inn on the right
set x_port_left [expr {$ring_left - $ring_width - 1.0}]
set x_port_right [expr {$ring_right + $ring_width + 1.0}]
bus_pair $y_inn $y_inp 0.5 m2 $x_port_left $x_port_left $x_port_right $x_port_right
crossover $y_inn $y_inp 0.5 m2 m3 via2_box

# Bias: metal2 under the gate strap from the left of the ring, dropping onto the
# strap at M5 in the middle, so the reference current runs along no tail gate.
# The line goes on to the right side of the ring, so both source lines cross it.
set y_bias [expr {$y_tail - 0.5}]
via1_at 0.0 $y_bias
rect m2 $x_port_left [expr {$y_bias - 0.165}] $vss_right [expr {$y_bias + 0.165}]

# Poly resistor from the kit's generator. The generator always draws at the
# origin, so each length gets its own subcell, placed with its origin on (x, y).
# Returns the centres of its top and bottom metal1 pads.
proc resistor {x y l {orientation 0}} {
    set name [string map {. p} "ctle_res_$l"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -force
        box values 0 0 0 0
        set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
            [dict create l $l guard 0 nx 1]]
        sky130::sky130_fd_pr__res_high_po_5p73_draw $parameters
        save $name
        load ctle
    }
    box [um $x] [um $y] [um $x] [um $y]
    getcell $name $orientation child 0 0 parent [um $x] [um $y]
    set offset [expr {$l / 2.0 + 1.0}]
    if {$orientation == 90} {
        return [list [expr {$x - $offset}] [expr {$x + $offset}]]
    }
    return [list [expr {$y + $offset}] [expr {$y - $offset}]]
}
set resistor_extra 2.28  ;# generator's outline beyond the body, each end

foreach device {RD1 RD2 RDD RS} {
    if {[size device.$device w] != 5.73} {
        error "$device must be 5.73 um wide, the generator drawn here"
    }
}
if {[size device.RD1 l] != [size device.RD2 l] || [size device.RDD l] != [size device.RD1 l]} {
    error "RD1, RD2 and RDD must have equal length"
}
if {[size device.RS units] != 1} {
    error "RS is drawn as one strip"
}
if {[size device.RD1 units] != [size device.RD2 units]} {
    error "RD1 and RD2 differ in units"
}
if {[size device.RDD units] != 2} {
    error "RDD must have two units, one at each end of the load row"
}

# Loads: RD1 and RD2 interleaved as the pair is, at one pitch, with a dummy at each
# end, so that every unit has the same neighbours. Each load drops onto its output
# bus where it stands; the mirror image swaps RD1 and RD2, as it swaps the pair's
# devices, so both outputs see the same bus between loads and drains.
set load_l [size device.RD1 l]
set load_units [size device.RD1 units]
set load_pitch 7.0
set x_load [expr {-($load_pitch * (2 * $load_units - 1)) / 2.0}]
set placed {}
foreach side [interleave [expr {2 * $load_units}]] {
    lappend placed [list [expr {$side eq "A" ? "RD1" : "RD2"}] $x_load]
    set x_load [expr {$x_load + $load_pitch}]
}
set placed [concat [list [list RDD [expr {[lindex $placed 0 1] - $load_pitch}]]] $placed \
    [list [list RDD [expr {[lindex $placed end 1] + $load_pitch}]]]]
set order {}
foreach item $placed {
    lappend order [lindex $item 0]
}
if {[llength [lsearch -all $order RD1]] != $load_units || [llength [lsearch -all $order RD2]] != $load_units} {
    error "load order $order is not balanced"
}
set y_load [expr {$ring_top + $ring_width + 1.0 + $load_l / 2.0 + $resistor_extra}]
set loads {}
foreach item $placed {
    lassign $item device x_load
    lappend loads [list $device $x_load [resistor $x_load $y_load $load_l]]
}
set y_ring_top [expr {$ring_top + $ring_width / 2.0}]
set drop_line 0.8       ;# width of the metal3 drops from the loads to the output buses
foreach load $loads {
    lassign $load device x pads
    lassign $pads y_top y_bottom
    switch $device {
        RDD {
            # dummy: both ends to the ring in metal2
            via1_at $x $y_top
            via1_at $x $y_bottom
            via1_at $x $y_ring_top
            rect m2 [expr {$x - 0.2}] [expr {$y_ring_top - 0.2}] [expr {$x + 0.2}] [expr {$y_top + 0.2}]
        }
        default {
            # top to the supply, bottom to its output bus in metal3; every drop reaches the lower track
            via1_at $x $y_top
            if {$x < $pair_left + 0.2 || $x > $pair_right - 0.2} {
                error "load at x = $x lies beyond the output buses"
            }
            set y_bus [track output [expr {$device eq "RD1" ? "A" : "B"}] $x]
            set half_drop [expr {$drop_line / 2.0}]
            stack_m1_m3 $x $y_bottom
            rect m3 [expr {$x - $half_drop}] [expr {$y_outn - $half_drop}] [expr {$x + $half_drop}] [expr {$y_bottom + 0.165}]
            via2_box [expr {$x - $half_drop + 0.1}] [expr {$y_bus - 0.14}] [expr {$x + $half_drop - 0.1}] [expr {$y_bus + 0.14}]
        }
    }
}

# Supply: each neighbouring RD1 and RD2 share one tap midway between them, and the
# taps hang from a metal3 strap. Both loads then see the same drop, wherever the
# tap sits on the strap.
set y_top [lindex [lindex $loads 0 2] 0]
set y_vdd [expr {$y_top + 2.0}]
set taps {}
for {set i 1} {$i < [llength $order] - 1} {incr i 2} {
    set x_a [lindex $loads $i 1]
    set x_b [lindex $loads [expr {$i + 1}] 1]
    set x_tap [expr {($x_a + $x_b) / 2.0}]
    lappend taps $x_tap
    rect m2 [expr {$x_a - 0.2}] [expr {$y_top - 0.2}] [expr {$x_b + 0.2}] [expr {$y_top + 0.2}]
    rect m2 [expr {$x_tap - 0.4}] [expr {$y_top - 0.2}] [expr {$x_tap + 0.4}] [expr {$y_vdd + 0.5}]
    via2_box [expr {$x_tap - 0.3}] [expr {$y_vdd - 0.4}] [expr {$x_tap + 0.3}] [expr {$y_vdd + 0.4}]
}
rect m3 [expr {[lindex $taps 0] - 1.0}] [expr {$y_vdd - 0.75}] [expr {[lindex $taps end] + 1.0}] [expr {$y_vdd + 0.75}]

# The supply enters the strap at the mean of each half's taps, through a metal4 trunk
# from the port in the middle, so that both taps of a half, each between one RD1 and one
# RD2 unit, sit at the same distance from it.
set left_taps {}
foreach x_tap $taps {
    if {$x_tap < 0} {
        lappend left_taps $x_tap
    }
}
set x_feed [expr {abs([::tcl::mathop::+ {*}$left_taps] / double([llength $left_taps]))}]
rect m4 [expr {-$x_feed - 0.75}] [expr {$y_vdd - 0.75}] [expr {$x_feed + 0.75}] [expr {$y_vdd + 0.75}]
foreach x [list [expr {-$x_feed}] $x_feed] {
    via3_box [expr {$x - 0.5}] [expr {$y_vdd - 0.5}] [expr {$x + 0.5}] [expr {$y_vdd + 0.5}]
}

# Degeneration resistor across the block below the ring, its pads to the left and
# right, so each source line reaches its own pad along the mirror image of the other
set rs_l [size device.RS l]
set rs_half_width [expr {[size device.RS w] / 2.0 + 1.0}]
set y_rs [expr {$ring_bottom - $ring_width - 1.0 - $rs_half_width}]
set pads_rs [resistor 0.0 $y_rs $rs_l 90]

# Degeneration capacitor: MIM units in two columns below RS, every unit with s1 on
# its top plate as the schematic has it. The bottom plate (s2, metal3) would carry
# all of the array's capacitance to the substrate, so a metal1 shield under it is
# split down the middle, s1 on the left and s2 on the right, and each source node
# takes half of it.
set cs_w [size device.CS w]
set cs_l [size device.CS l]
set cs_units [size device.CS units]
if {$cs_units % 2 != 0} {
    error "CS units must be even, drawn in two columns"
}
set cs_rows [expr {$cs_units / 2}]
set cs_gap 1.2
set y_feed [expr {$y_rs - $rs_half_width - 1.5}]
set y_cs_top [expr {$y_feed - 2.3}]
set y_cs_bottom [expr {$y_cs_top - $cs_rows * $cs_l - ($cs_rows - 1) * $cs_gap}]
set x_cs [expr {$cs_w + $cs_gap / 2.0}]
set x_land [expr {$x_cs - 1.0}]
rect m3 [expr {-$x_cs - 0.3}] [expr {$y_cs_bottom - 0.3}] [expr {$x_cs + 0.3}] [expr {$y_cs_top + 0.3}]

# Top plates contacted by a metal4 strip along their upper and lower edges. Magic
# counts metal4 over the bottom plate as coupling even where the top plate lies
# between them (26 fF for a 17.25 um unit covered whole), so the strips cover as
# little of the plate as the contacts need.
set plate_strip 1.0
for {set row 0} {$row < $cs_rows} {incr row} {
    set top [expr {$y_cs_top - $row * ($cs_l + $cs_gap)}]
    set bottom [expr {$top - $cs_l}]
    foreach left [list [expr {-$x_cs}] [expr {$cs_gap / 2.0}]] {
        rect mimcap $left $bottom [expr {$left + $cs_w}] $top
        foreach y [list [expr {$bottom + 0.2}] [expr {$top - 0.2 - $plate_strip}]] {
            rect mimcc [expr {$left + 0.2}] $y [expr {$left + $cs_w - 0.2}] [expr {$y + $plate_strip}]
        }
    }
    foreach y [list [expr {$bottom + 0.2}] [expr {$top - 0.2 - $plate_strip}]] {
        rect m4 [expr {-$x_cs + 0.195}] [expr {$y - 0.005}] [expr {$x_cs - 0.195}] [expr {$y + $plate_strip + 0.005}]
    }
}

# Both lines move in along y_feed in metal3, s2 down onto the bottom plate and s1 up
# to a metal4 spine that joins the top-plate strips of every row
rect m3 [expr {$x_land - $half_line}] [expr {$y_feed - 0.5}] [expr {$x_s2 + $half_line}] [expr {$y_feed + 0.5}]
rect m3 [expr {$x_land - $half_line}] $y_cs_top [expr {$x_land + $half_line}] $y_feed
rect m3 [expr {$x_s1 - $half_line}] [expr {$y_feed - 0.5}] [expr {-$x_land + $half_line}] [expr {$y_feed + 0.5}]
via3_box [expr {-$x_land - $half_line + 0.1}] [expr {$y_feed - 0.4}] [expr {-$x_land + $half_line - 0.1}] [expr {$y_feed + 0.4}]
rect m4 [expr {-$x_land - $half_line}] [expr {$y_cs_bottom + 0.195}] [expr {-$x_land + $half_line}] [expr {$y_feed + 0.5}]

# Split shield over the array's footprint only, each half tied to its node at the feed
set shield_edge [expr {$x_cs + 1.3}]
set y_shield_top [expr {$y_feed + 0.8}]
rect m1 [expr {-$shield_edge}] [expr {$y_cs_bottom - 1.3}] -0.15 $y_shield_top
rect m1 0.15 [expr {$y_cs_bottom - 1.3}] $shield_edge $y_shield_top
foreach x [list [expr {-$x_land}] $x_land] {
    via1_at $x $y_feed
    rect m2 [expr {$x - 0.3}] [expr {$y_feed - 0.3}] [expr {$x + 0.3}] [expr {$y_feed + 0.3}]
    via2_box [expr {$x - 0.2}] [expr {$y_feed - 0.14}] [expr {$x + 0.2}] [expr {$y_feed + 0.14}]
}

# Source lines in metal3 down the sides of the pair, s1 on the left and s2 on the
# right, both from the top of the upper source bus so that they match in length
set y_line_top [expr {$y_s2 + $half_bus}]
foreach x [list $x_s1 $x_s2] y [list [track tail A $x_s1] [track tail B $x_s2]] {
    rect m3 [expr {$x - $half_line}] [expr {$y_feed - 0.5}] [expr {$x + $half_line}] $y_line_top
    via2_box [expr {$x - $half_line + 0.1}] [expr {$y - 0.14}] [expr {$x + $half_line - 0.1}] [expr {$y + 0.14}]
}

# RS between the source lines. Each pad takes a row of via1 and via2 along its
# width, because a single cut would add several ohms to the degeneration.
lassign $pads_rs x_rs_left x_rs_right
set pad_half 2.4
foreach x [list $x_rs_left $x_rs_right] {
    rect m2 [expr {$x - 0.6}] [expr {$y_rs - $pad_half - 0.1}] [expr {$x + 0.6}] [expr {$y_rs + $pad_half + 0.1}]
    rect via1 [expr {$x - 0.5}] [expr {$y_rs - $pad_half}] [expr {$x + 0.5}] [expr {$y_rs + $pad_half}]
    via2_box [expr {$x - 0.5}] [expr {$y_rs - $pad_half}] [expr {$x + 0.5}] [expr {$y_rs + $pad_half}]
}
rect m3 [expr {$x_s1 - $half_line}] [expr {$y_rs - 0.6}] [expr {$x_rs_left + 0.6}] [expr {$y_rs + 0.6}]
rect m3 [expr {$x_rs_right - 0.6}] [expr {$y_rs - 0.6}] [expr {$x_s2 + $half_line}] [expr {$y_rs + 0.6}]

# Ports, labelled on metal in the top cell. Each half's ports mirror the other's,
# and vdd and vss sit on the middle, where the supply currents split evenly.
port_label inp metal2 [expr {$x_port_left + 0.3}] [track input A $x_port_left] 1
port_label inn metal2 [expr {$x_port_right - 0.3}] [track input B $x_port_right] 2
port_label outp metal2 [expr {$pair_right - 0.3}] [track output B $pair_right] 3
port_label outn metal2 [expr {$pair_left + 0.3}] [track output A $pair_left] 4
port_label ibias metal2 [expr {$x_port_left + 0.3}] $y_bias 5
port_label vdd metal4 0.0 $y_vdd 6
port_label vss metal2 0.0 $y_tail_vss 7

# Name the source nodes for probes
box [um [expr {$pair_left + 0.3}]] [um $y_s1] [um [expr {$pair_left + 0.3}]] [um $y_s1]
label s1 c metal2
box [um [expr {$pair_right - 0.3}]] [um [track source B $pair_right]] [um [expr {$pair_right - 0.3}]] [um [track source B $pair_right]]
label s2 c metal2

# Write the views
select top cell
puts "ctle bounding box (internal units): [box values]"
save ctle
gds write ctle
quit -noprompt
