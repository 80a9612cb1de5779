# Capacitor array cdac

# unit and grid in um
set unit_size 2.0
set pitch 4.0
set plate_margin 0.6
set contact_inset 0.2
set via_gap 0.15
set grid_size 16

# The ring of dummy units around the grid and the rows below it form the attenuation capacitor,
# top plate on TOP and bottom plate on VSS. A unit at the grid's edge then has top plates on TOP
# on every side, as one in the middle has, and its bottom plate takes the same fringe from them.
set attenuation_rows 1

# bottom-plate straps and buses in um
set track_pitch 0.35
set track_count 9
set strap_width 0.14
set pad_width 0.28
set pad_length 0.38
set bus_width 0.32
set bus_pitch 0.55
set top_wire_width 0.6

# rules that the pitch must keep, in um
set mim_to_metal3 1.34
set mim_to_via2 0.1
set metal2_space 0.14

# Bit of each unit, top row first (D is the dummy). B7 to B2 are placed in groups of four
# mirrored about both axes, so each centroid is the array's centre, and the groups were chosen so
# that each bit's mean squared distance from the centre is close to the array's. B1 takes two
# opposite units of the central group, and B0 and the dummy the other two.
set unit_map {
    5767576776757675
    7476767337676747
    6767574774757676
    7672747557472767
    5767676776767675
    7376767667676737
    6767576776757676
    7475757017575747
    74757571D7575747
    6767576776757676
    7376767667676737
    5767676776767675
    7672747557472767
    6767574774757676
    7476767337676747
    5767576776757675
}

# bottom-plate nets in the schematic's port order, then the buses from the array down
set bit_nets {B7 B6 B5 B4 B3 B2 B1 B0 BD}
set bus_order {B7 B6 B5 B4 B3 B2 B1 B0 BD VSS}

set gds_file build/layout/cdac.gds

# open an empty top cell
drc off
units internal
snap internal
cellname rename (UNNAMED) cdac

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# check the pitch against the MIM rules
set plate_gap [expr {$pitch - $unit_size - 2.0 * $plate_margin}]
set mim_to_plate [expr {$pitch - $unit_size - $plate_margin}]
if {$mim_to_plate < $mim_to_metal3 - 0.001} { error "next bottom plate $mim_to_plate um from a MIM, under $mim_to_metal3 um" }
if {$via_gap < $mim_to_via2} { error "via2 $via_gap um from its MIM, under $mim_to_via2 um" }
set track_span [expr {($track_count - 1) * $track_pitch + $pad_width}]
if {$track_span > $unit_size + 2.0 * $plate_margin} { error "tracks span $track_span um, wider than a bottom plate" }
if {$track_pitch - $pad_width / 2.0 - $strap_width / 2.0 < $metal2_space - 0.001} { error "track pitch $track_pitch um too small beside a via pad" }
puts [format "cdac: pitch %.2f um, bottom plates %.2f um apart, next plate %.2f um from a MIM" \
    $pitch $plate_gap $mim_to_plate]

# read the map, bottom row first
set map_rows [lreverse $unit_map]
if {[llength $map_rows] != $grid_size} { error "unit map has [llength $map_rows] rows" }
proc unit_net {column row} {
    global map_rows grid_size
    if {$column < 0 || $column >= $grid_size || $row < 0 || $row >= $grid_size} { return VSS }
    set symbol [string index [lindex $map_rows $row] $column]
    if {$symbol eq "D"} { return BD }
    return B$symbol
}

# count each bit and check the binary weights
set first_row [expr {-1 - $attenuation_rows}]
set last_row $grid_size
set first_column -1
set last_column $grid_size
set counts [dict create]
foreach net [concat $bit_nets VSS] { dict set counts $net 0 }
for {set row $first_row} {$row <= $last_row} {incr row} {
    if {$row >= 0 && $row < $grid_size && [string length [lindex $map_rows $row]] != $grid_size} {
        error "unit map row $row is not $grid_size units long"
    }
    for {set column $first_column} {$column <= $last_column} {incr column} {
        dict incr counts [unit_net $column $row]
    }
}
foreach net $bit_nets {
    if {$net eq "BD"} { set expected 1 } else { set expected [expr {1 << [string index $net 1]}] }
    if {[dict get $counts $net] != $expected} { error "$net has [dict get $counts $net] units, not $expected" }
}

# print the map and each bit's centroid and spread
puts "cdac: unit map, top row first (D dummy, + attenuation unit)"
for {set row $last_row} {$row >= $first_row} {incr row -1} {
    set line ""
    for {set column $first_column} {$column <= $last_column} {incr column} {
        set net [unit_net $column $row]
        if {$net eq "VSS"} { append line + } elseif {$net eq "BD"} { append line D } else { append line [string index $net 1] }
    }
    puts "cdac:   $line"
}
set centre [expr {($grid_size - 1) / 2.0}]
set array_spread [expr {($grid_size * $grid_size - 1) / 12.0}]
puts "cdac: bit  units  centroid x, y (um)  mean square distance x, y over the array's"
foreach net $bit_nets {
    set sum_x 0.0; set sum_y 0.0; set square_x 0.0; set square_y 0.0
    for {set row 0} {$row < $grid_size} {incr row} {
        for {set column 0} {$column < $grid_size} {incr column} {
            if {[unit_net $column $row] ne $net} continue
            set x [expr {$column - $centre}]
            set y [expr {$row - $centre}]
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            set square_x [expr {$square_x + $x * $x}]
            set square_y [expr {$square_y + $y * $y}]
        }
    }
    set count [dict get $counts $net]
    puts [format "cdac: %-3s %6d  %+7.2f %+7.2f       %6.3f %6.3f" $net $count \
        [expr {$pitch * $sum_x / $count}] [expr {$pitch * $sum_y / $count}] \
        [expr {$square_x / $count / $array_spread}] [expr {$square_y / $count / $array_spread}]]
}
puts "cdac: [dict get $counts VSS] attenuation units, TOP to VSS"

# give each column's bits a track, heaviest first, and VSS the last
set column_tracks [dict create]
set widest 0
for {set column $first_column} {$column <= $last_column} {incr column} {
    set tracks [dict create]
    foreach net $bit_nets {
        for {set row 0} {$row < $grid_size} {incr row} {
            if {[unit_net $column $row] eq $net} { dict set tracks $net [dict size $tracks]; break }
        }
    }
    if {[dict size $tracks] > $widest} { set widest [dict size $tracks] }
    if {[dict size $tracks] > $track_count - 1} { error "column $column needs [dict size $tracks] bit tracks" }
    dict set tracks VSS [expr {$track_count - 1}]
    dict set column_tracks $column $tracks
}
puts "cdac: at most $widest bit straps under a column, and VSS"

# place the buses between the via rows of the two lowest unit rows
proc via_y {row} {
    global pitch via_gap pad_width
    return [expr {$row * $pitch - $via_gap - $pad_width / 2.0}]
}
set bus_clear [expr {$pad_length + $metal2_space}]
set bus_y [dict create]
set slot_top [expr {[via_y 0] - $bus_clear}]
set slot_bottom [expr {[via_y -1] + $bus_clear}]
set lowest_row 0
foreach net $bus_order {
    if {$slot_top < $slot_bottom - 0.001} {
        incr lowest_row -1
        if {$lowest_row <= $first_row} { error "no room under the array for the $net bus" }
        set slot_top [expr {[via_y $lowest_row] - $bus_clear}]
        set slot_bottom [expr {[via_y [expr {$lowest_row - 1}]] + $bus_clear}]
    }
    dict set bus_y $net $slot_top
    set slot_top [expr {$slot_top - $bus_pitch}]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc unit_x {column} { global pitch; return [expr {$column * $pitch}] }
proc unit_y {row} { global pitch; return [expr {$row * $pitch}] }
proc track_x {column track} {
    global unit_size track_pitch track_count
    return [expr {[unit_x $column] + $unit_size / 2.0 + ($track - ($track_count - 1) / 2.0) * $track_pitch}]
}

# draw every unit: MIM, its contact and met4, the bottom plate and its via2
# Contacts are painted last, so that no metal painted later lands on one.
puts "cdac: drawing [expr {($last_column - $first_column + 1) * ($last_row - $first_row + 1)}] units"
set via_rows [dict create]
set contacts {}
for {set row $first_row} {$row <= $last_row} {incr row} {
    for {set column $first_column} {$column <= $last_column} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        set net [unit_net $column $row]
        paint_box metal3 [expr {$x - $plate_margin}] [expr {$y - $plate_margin}] \
            [expr {$x + $unit_size + $plate_margin}] [expr {$y + $unit_size + $plate_margin}]
        paint_box mimcap $x $y [expr {$x + $unit_size}] [expr {$y + $unit_size}]
        set inner_x0 [expr {$x + $contact_inset}]
        set inner_y0 [expr {$y + $contact_inset}]
        set inner_x1 [expr {$x + $unit_size - $contact_inset}]
        set inner_y1 [expr {$y + $unit_size - $contact_inset}]
        paint_box metal4 [expr {$inner_x0 - 0.005}] [expr {$inner_y0 - 0.005}] \
            [expr {$inner_x1 + 0.005}] [expr {$inner_y1 + 0.005}]
        lappend contacts [list mimcc $inner_x0 $inner_y0 $inner_x1 $inner_y1]

        set track_x [track_x $column [dict get $column_tracks $column $net]]
        set via_y [via_y $row]
        paint_box metal2 [expr {$track_x - $pad_width / 2.0}] [expr {$via_y - $pad_length / 2.0}] \
            [expr {$track_x + $pad_width / 2.0}] [expr {$via_y + $pad_length / 2.0}]
        lappend contacts [list via2 [expr {$track_x - $pad_width / 2.0}] [expr {$via_y - $pad_width / 2.0}] \
            [expr {$track_x + $pad_width / 2.0}] [expr {$via_y + $pad_width / 2.0}]]
        dict lappend via_rows $column,$net $via_y
    }
}

# run each column's straps on met2 over the net's vias and its bus
puts "cdac: drawing the bottom-plate straps and buses"
set bus_extent [dict create]
dict for {key vias} $via_rows {
    lassign [split $key ,] column net
    set x [track_x $column [dict get $column_tracks $column $net]]
    set y [dict get $bus_y $net]
    set ends [lsort -real [concat $vias $y]]
    paint_box metal2 [expr {$x - $strap_width / 2.0}] [lindex $ends 0] [expr {$x + $strap_width / 2.0}] [lindex $ends end]
    paint_box metal2 [expr {$x - $pad_width / 2.0}] [expr {$y - $pad_length / 2.0}] \
        [expr {$x + $pad_width / 2.0}] [expr {$y + $pad_length / 2.0}]
    lappend contacts [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
    if {![dict exists $bus_extent $net] || $x > [dict get $bus_extent $net]} { dict set bus_extent $net $x }
}

# run the buses on met1 from the west edge, under the attenuation units
set west_edge [expr {[unit_x $first_column] - $plate_margin}]
foreach net $bus_order {
    set y [dict get $bus_y $net]
    paint_box metal1 $west_edge [expr {$y - $bus_width / 2.0}] \
        [expr {[dict get $bus_extent $net] + $bus_width / 2.0}] [expr {$y + $bus_width / 2.0}]
}

# join the top plates: a met4 wire along each row and a spine over each side column
puts "cdac: drawing the top plate"
set half_wire [expr {$top_wire_width / 2.0}]
set centre_offset [expr {$unit_size / 2.0}]
set west_x [expr {[unit_x $first_column] + $centre_offset}]
set east_x [expr {[unit_x $last_column] + $centre_offset}]
set south_y [expr {[unit_y $first_row] + $centre_offset}]
set north_y [expr {[unit_y $last_row] + $centre_offset}]
for {set row $first_row} {$row <= $last_row} {incr row} {
    set y [expr {[unit_y $row] + $centre_offset}]
    paint_box metal4 [expr {$west_x - $half_wire}] [expr {$y - $half_wire}] \
        [expr {$east_x + $half_wire}] [expr {$y + $half_wire}]
}
foreach x [list $west_x $east_x] {
    paint_box metal4 [expr {$x - $half_wire}] [expr {$south_y - $half_wire}] \
        [expr {$x + $half_wire}] [expr {$north_y + $half_wire}]
}

# paint the contacts
foreach contact $contacts { paint_box {*}$contact }

# label the ports in the schematic's order, all on the west edge
proc port_label {name layer x0 y0 x1 y1 index} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make $index
}
set middle_y [expr {[unit_y [expr {$grid_size / 2}]] + $centre_offset}]
port_label TOP metal4 [expr {$west_x - $half_wire}] [expr {$middle_y - $half_wire}] \
    [expr {$west_x + $half_wire}] [expr {$middle_y + $half_wire}] 1
set index 2
foreach net [concat $bit_nets VSS] {
    set y [dict get $bus_y $net]
    port_label $net metal1 $west_edge [expr {$y - $bus_width / 2.0}] \
        [expr {$west_edge + $bus_width}] [expr {$y + $bus_width / 2.0}] $index
    incr index
}

# ---------------------------------------------------------------------------
# Figures and output
# ---------------------------------------------------------------------------

select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {($x1 - $x0) * 0.005}]
set height [expr {($y1 - $y0) * 0.005}]
puts [format "cdac: cell %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

file mkdir [file dirname $gds_file]
gds write $gds_file
puts "cdac: wrote $gds_file"
quit -noprompt
