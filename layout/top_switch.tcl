# Top-plate switch top_switch

# device sizes in um, as in spice/top_switch.spice
set pass_p_w 192.0
set pass_n_w 16.0
set pass_l 0.15
set pass_p_finger_w 16.0
set pass_n_finger_w 8.0
set tie_vcm_w 4.0
set tie_vdd_w 8.0
set tie_l 0.15

# plan in um
# The steered well reaches 0.6 um past the fingers' ends, over their gate contacts.
set tap_half 0.085
set tap_gap 0.27
set well_enclosure 0.18
set well_top [expr {$pass_p_finger_w / 2.0 + 0.6}]
set ring_margin 0.9
set ring_half_height_n 5.4
set spine_gap 0.4
set strap_half 0.14
set strap_y [dict create VDD 0.75 VCM 0.25 TOP -0.25 WELL -0.75]
set enable_y 4.6

set gds_file build/layout/top_switch.gds

# open an empty top cell
drc off
units internal
snap internal
cellname rename (UNNAMED) top_switch

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0, $x1)}]]um [on_grid [expr {min($y0, $y1)}]]um \
        [on_grid [expr {max($x0, $x1)}]]um [on_grid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc via1_at {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_box metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# bounding box of one layer inside a region of the edit cell, in um, or {} if it has none
proc layer_bbox {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] == [lindex $found 2]} { return {} }
    set result {}
    foreach value $found { lappend result [expr {$value * 0.005}] }
    return $result
}

# ---------------------------------------------------------------------------
# Devices: generated apart, measured in their own cells, then placed on the plan
# ---------------------------------------------------------------------------

set devices [dict create]

# Measure the diffusion and the poly contacts of a generated device, relative to
# the diffusion's centre, so that the plan does not depend on the generator's
# internal grid rounding. Each is generated apart from the others, because
# Magic refuses a cell placed exactly on a copy of itself.
proc make_device {name type w l nf topc botc} {
    global devices
    if {$type eq "p"} {
        set generator sky130::sky130_fd_pr__pfet_01v8; set diffusion pdiff
    } else {
        set generator sky130::sky130_fd_pr__nfet_01v8; set diffusion ndiff
    }
    set spot [expr {50 * [dict size $devices]}]
    box values ${spot}um 0 ${spot}um 0
    magic::gencell $generator $name w $w l $l nf $nf guard 0 topc $topc botc $botc

    select cell $name
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    load $cell
    select top cell
    set own {}
    foreach value [box values] { lappend own [expr {$value * 0.005}] }
    lassign $own ox0 oy0 ox1 oy1
    set diff [layer_bbox $diffusion $ox0 $oy0 $ox1 $oy1]
    lassign $diff dx0 dy0 dx1 dy1
    set centre_x [expr {($dx0 + $dx1) / 2.0}]
    set centre_y [expr {($dy0 + $dy1) / 2.0}]
    set width [expr {$dx1 - $dx0}]
    set height [expr {$dy1 - $dy0}]
    if {abs($height - $w) > 0.003} { error "$name: generated diffusion $height um high, expected $w" }

    # find the gate contacts above and below the diffusion
    set pads [dict create]
    foreach {side y0 y1} [list top $dy1 $oy1 bottom $oy0 $dy0] {
        set found [layer_bbox pc $ox0 $y0 $ox1 $y1]
        if {$found eq {}} { continue }
        lassign $found px0 py0 px1 py1
        if {[expr {$px1 - $px0}] > $l + 0.2} { error "$name: more than one $side gate contact" }
        dict set pads $side [list [expr {($px0 + $px1) / 2.0 - $centre_x}] [expr {($py0 + $py1) / 2.0 - $centre_y}]]
    }
    load top_switch

    # source and drain stripes from the diffusion's width
    set pitch [expr {($width - 0.29) / $nf}]
    set inner [expr {$pitch - $l}]
    set outer [expr {($width - $l - ($nf - 1) * $pitch) / 2.0}]
    dict set devices $name [dict create type $type w $w l $l nf $nf width $width \
        pitch $pitch inner $inner outer $outer pads $pads \
        offset_x [expr {$centre_x - $ox0}] offset_y [expr {$centre_y - $oy0}]]
    if {$nf == 1} {
        puts [format "top_switch: generated %s, %.2f / %.2f um, stripes %.3f um wide" $name $w $l $outer]
    } else {
        puts [format "top_switch: generated %s, %d x %.2f / %.2f um, inner stripes %.3f and outer %.3f um wide" \
            $name $nf $w $l $inner $outer]
    }
}

# move a device so that its diffusion is centred on x, y
proc place_device {name x y} {
    global devices
    set device [dict get $devices $name]
    set llx [on_grid [expr {$x - [dict get $device offset_x]}]]
    set lly [on_grid [expr {$y - [dict get $device offset_y]}]]
    select cell $name
    move to ${llx}um ${lly}um
    select clear
    dict set devices $name x $x
    dict set devices $name y $y
}

proc stripe_x {name k} {
    global devices
    set device [dict get $devices $name]
    return [expr {[dict get $device x] - [dict get $device width] / 2.0 + 0.145 + $k * [dict get $device pitch]}]
}

proc pad_of {name side} {
    global devices
    set device [dict get $devices $name]
    if {![dict exists $device pads $side]} { error "$name has no $side gate contact" }
    lassign [dict get $device pads $side] dx dy
    return [list [expr {[dict get $device x] + $dx}] [expr {[dict get $device y] + $dy}]]
}

# The pass PMOS is split into pairs of fingers, each pair with its drain on TOP
# in the middle, so that an n-tap runs beside every finger.
set pair_count [expr {int(round($pass_p_w / (2.0 * $pass_p_finger_w)))}]
if {abs($pair_count * 2.0 * $pass_p_finger_w - $pass_p_w) > 0.001} { error "pass PMOS is not a whole number of finger pairs" }
set pass_n_fingers [expr {int(round($pass_n_w / $pass_n_finger_w))}]
if {$pass_n_fingers % 2 != 0} { error "pass NMOS needs an even finger count for a shared drain" }

puts "top_switch: generating the devices"
for {set pair 0} {$pair < $pair_count} {incr pair} {
    make_device xmp$pair p $pass_p_finger_w $pass_l 2 1 1
}
make_device xmn n $pass_n_finger_w $pass_l $pass_n_fingers 1 1
make_device xmwv p $tie_vcm_w $tie_l 1 1 0
make_device xmwh p $tie_vdd_w $tie_l 1 1 0

# ---------------------------------------------------------------------------
# Plan, x from the first n-tap of the steered well and y from the centre line
# ---------------------------------------------------------------------------

set pair_width [dict get $devices xmp0 width]
set pair_pitch [expr {2.0 * $tap_half + 2.0 * $tap_gap + $pair_width}]
set tap_x {}
for {set k 0} {$k <= $pair_count} {incr k} { lappend tap_x [expr {$k * $pair_pitch}] }
set pass_p_half [expr {$pass_p_finger_w / 2.0}]

# steered well: taps, finger pairs and the VCM tie
for {set pair 0} {$pair < $pair_count} {incr pair} {
    place_device xmp$pair [expr {[lindex $tap_x $pair] + $pair_pitch / 2.0}] 0.0
}
set tie_vcm_x [expr {[lindex $tap_x end] + $tap_half + $tap_gap + [dict get $devices xmwv width] / 2.0}]
place_device xmwv $tie_vcm_x 0.0
set well_x0 [expr {-$tap_half - $well_enclosure}]
set well_x1 [expr {$tie_vcm_x + [dict get $devices xmwv width] / 2.0 + $well_enclosure}]
set ring_a_x0 [expr {$well_x0 - $ring_margin}]
set ring_a_x1 [expr {$well_x1 + $ring_margin}]
set ring_a_half [expr {$well_top + $ring_margin}]
set gate_spine_p_x [expr {-$tap_half - 0.515}]

# pass NMOS in its own ring, sharing a side with the well's ring
set pass_n_x [expr {$ring_a_x1 + $ring_margin + [dict get $devices xmn width] / 2.0}]
place_device xmn $pass_n_x 0.0
set gate_spine_n_x [expr {$pass_n_x + [dict get $devices xmn width] / 2.0 + $spine_gap}]
set ring_b_x1 [expr {$gate_spine_n_x + $ring_margin}]

# VDD tie in its own well on VDD
set ring_c_x0 [expr {$ring_b_x1 + 1.0}]
set tie_vdd_x [expr {$ring_c_x0 + $ring_margin + [dict get $devices xmwh width] / 2.0}]
place_device xmwh $tie_vdd_x 0.0
set ring_c_x1 [expr {$tie_vdd_x + [dict get $devices xmwh width] / 2.0 + $ring_margin}]

# check that the gate contacts and the enable line fit inside the rings
if {$enable_y + 0.18 + 0.5 > $ring_half_height_n} { error "enable line too close to the NMOS ring" }
if {[lindex [pad_of xmn top] 1] + 0.115 + 0.5 > $ring_half_height_n} { error "NMOS gate contact too close to its ring" }
if {[lindex [pad_of xmwh top] 1] >= $enable_y} { error "VDD tie gate contact above the enable line" }

# ---------------------------------------------------------------------------
# Steered well
# ---------------------------------------------------------------------------

puts "top_switch: drawing the steered well, its taps and the VSS guard ring"
paint_box nwell $well_x0 [expr {-$well_top}] $well_x1 $well_top

# an n-tap stripe beside every finger, the whole finger long
foreach x $tap_x {
    box values [on_grid [expr {$x - $tap_half}]]um [on_grid [expr {-$pass_p_half}]]um \
        [on_grid [expr {$x + $tap_half}]]um [on_grid $pass_p_half]um
    paint li
    box grow n -0.3um
    box grow s -0.3um
    paint nsc
    sky130::mcon_draw vert
    box values [on_grid [expr {$x - $tap_half}]]um [on_grid [expr {-$pass_p_half}]]um \
        [on_grid [expr {$x + $tap_half}]]um [on_grid $pass_p_half]um
    paint nsd
}

# ENB: gate rails above and below the pairs, joined by a spine on the left
set rail_p_top [lindex [pad_of xmp0 top] 1]
set rail_p_bottom [lindex [pad_of xmp0 bottom] 1]
set rail_right [expr {[lindex [pad_of xmwv top] 0] + 0.145}]
set last_bottom [expr {[lindex [pad_of xmp[expr {$pair_count - 1}] bottom] 0] + 0.145}]
paint_box metal1 [expr {$gate_spine_p_x - 0.115}] [expr {$rail_p_top - 0.115}] $rail_right [expr {$rail_p_top + 0.115}]
paint_box metal1 [expr {$gate_spine_p_x - 0.115}] [expr {$rail_p_bottom - 0.115}] $last_bottom [expr {$rail_p_bottom + 0.115}]
paint_box metal1 [expr {$gate_spine_p_x - 0.115}] [expr {$rail_p_bottom - 0.115}] \
    [expr {$gate_spine_p_x + 0.115}] [expr {$rail_p_top + 0.115}]

# run the VCM tie's gate up to the ENB rail
lassign [pad_of xmwv top] x y
paint_box metal1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] $rail_p_top

# ---------------------------------------------------------------------------
# Pass NMOS and the VDD tie
# ---------------------------------------------------------------------------

puts "top_switch: routing the pass NMOS and the VDD tie"

# EN: NMOS gate rails to a spine on its right, then a met2 line to the VDD tie's gate
foreach side {top bottom} {
    lassign [pad_of xmn $side] x y
    paint_box metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$gate_spine_n_x + 0.13}] [expr {$y + 0.115}]
}
set rail_n_bottom [lindex [pad_of xmn bottom] 1]
paint_box metal1 [expr {$gate_spine_n_x - 0.13}] [expr {$rail_n_bottom - 0.115}] \
    [expr {$gate_spine_n_x + 0.13}] [expr {$enable_y + 0.18}]
via1_at $gate_spine_n_x $enable_y
lassign [pad_of xmwh top] x y
paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.115}] [expr {$x + 0.13}] $enable_y
via1_at $x $enable_y
paint_box metal2 [expr {$gate_spine_n_x - 0.18}] [expr {$enable_y - $strap_half}] [expr {$x + 0.18}] [expr {$enable_y + $strap_half}]

# ---------------------------------------------------------------------------
# Straps on met2 across every device, one via on each stripe of its own net
# ---------------------------------------------------------------------------

puts "top_switch: drawing the straps"
set via_x [dict create TOP {} VCM {} WELL {} VDD {}]
for {set pair 0} {$pair < $pair_count} {incr pair} {
    dict lappend via_x VCM [stripe_x xmp$pair 0] [stripe_x xmp$pair 2]
    dict lappend via_x TOP [stripe_x xmp$pair 1]
}
foreach x $tap_x { dict lappend via_x WELL $x }
dict lappend via_x WELL [stripe_x xmwv 0]
dict lappend via_x VCM [stripe_x xmwv 1]
for {set k 0} {$k <= $pass_n_fingers} {incr k} {
    if {$k % 2 == 0} { dict lappend via_x VCM [stripe_x xmn $k] } else { dict lappend via_x TOP [stripe_x xmn $k] }
}
dict lappend via_x WELL [stripe_x xmwh 0]
dict lappend via_x VDD $ring_c_x0 [stripe_x xmwh 1] $ring_c_x1

set strap_start [expr {$gate_spine_p_x - 0.3}]
dict for {net xs} $via_x {
    set y [dict get $strap_y $net]
    set xs [lsort -real $xs]
    set low [lindex $xs 0]
    if {$net ne "VDD"} { set low $strap_start }
    paint_box metal2 [expr {$low - 0.18}] [expr {$y - $strap_half}] [expr {[lindex $xs end] + 0.18}] [expr {$y + $strap_half}]
    foreach x $xs { via1_at $x $y }
}

# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------

# Draw a tap ring on its centre lines, with met1 along both vertical sides.
proc draw_ring {kind x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach x [list $x0 $x1] {
        box values [on_grid [expr {$x - 0.085}]]um [on_grid [expr {$y0 + 0.3}]]um \
            [on_grid [expr {$x + 0.085}]]um [on_grid [expr {$y1 - 0.3}]]um
        sky130::mcon_draw vert
    }
}

draw_ring p $ring_a_x0 [expr {-$ring_a_half}] $ring_a_x1 $ring_a_half
draw_ring p $ring_a_x1 [expr {-$ring_half_height_n}] $ring_b_x1 $ring_half_height_n
draw_ring n $ring_c_x0 [expr {-$ring_half_height_n}] $ring_c_x1 $ring_half_height_n

# ---------------------------------------------------------------------------
# Labels in the schematic's port order, and the well for strike probes
# ---------------------------------------------------------------------------

proc net_label {name layer x y half} {
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
    label $name c $layer
}

set label_x [expr {$strap_start - 0.04}]
set index 1
foreach {name layer x y half} [list \
    TOP metal2 $label_x [dict get $strap_y TOP] 0.13 \
    VCM metal2 $label_x [dict get $strap_y VCM] 0.13 \
    EN metal1 $gate_spine_n_x 0.0 0.11 \
    ENB metal1 $gate_spine_p_x 2.0 0.11 \
    VDD metal2 $ring_c_x1 [dict get $strap_y VDD] 0.13 \
    VSS metal1 $ring_a_x0 0.0 0.11] {
    net_label $name $layer $x $y $half
    port make $index
    incr index
}
net_label WELL metal2 $label_x [dict get $strap_y WELL] 0.13

# ---------------------------------------------------------------------------
# Figures and output
# ---------------------------------------------------------------------------

# check that the generated wells stay inside the drawn one
set well_found [layer_bbox nwell [expr {$ring_a_x0 + 0.2}] [expr {0.2 - $ring_a_half}] \
    [expr {$ring_a_x1 - 0.2}] [expr {$ring_a_half - 0.2}]]
lassign $well_found wx0 wy0 wx1 wy1
if {abs($wx0 - $well_x0) > 0.003 || abs($wx1 - $well_x1) > 0.003 || abs($wy0 + $well_top) > 0.003 || abs($wy1 - $well_top) > 0.003} {
    error "steered well reaches $well_found, beyond the drawn $well_x0 .. $well_x1, +-$well_top"
}

select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {($x1 - $x0) * 0.005}]
set height [expr {($y1 - $y0) * 0.005}]
set pair [dict get $devices xmp0]
set top_p_area [expr {$pair_count * [dict get $pair inner] * $pass_p_finger_w}]
set nmos [dict get $devices xmn]
set top_n_area [expr {$pass_n_fingers / 2 * [dict get $nmos inner] * $pass_n_finger_w}]
set well_area [expr {($well_x1 - $well_x0) * 2.0 * $well_top}]
puts [format "top_switch: cell %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
puts [format "top_switch: diffusion on TOP, PMOS drains %.2f um2, %d of %.3f x %.1f um" \
    $top_p_area $pair_count [dict get $pair inner] $pass_p_finger_w]
puts [format "top_switch: diffusion on TOP, NMOS drains %.2f um2, %d of %.3f x %.1f um" \
    $top_n_area [expr {$pass_n_fingers / 2}] [dict get $nmos inner] $pass_n_finger_w]
puts [format "top_switch: steered well %.2f x %.2f um, %.1f um2, with %d n-tap stripes" \
    [expr {$well_x1 - $well_x0}] [expr {2.0 * $well_top}] $well_area [llength $tap_x]]

file mkdir [file dirname $gds_file]
gds write $gds_file
puts "top_switch: wrote $gds_file"
quit -noprompt
