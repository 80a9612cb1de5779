# DAC driver unit dac_driver

# device sizes in um, as in spice/dac_driver.spice
set pullup_w 36.0
set pullup_l 0.35
set pulldown_w 4.5
set pulldown_l 0.15
set steer_w 0.42
set steer_l 0.15
set res_w 0.69
set res_l 7.8

# rules that the plan keeps, in um
set diff_space 0.27
set well_enclosure 0.18
set ring_gap 0.3
set ring_half 0.085
set ndiff_to_ring 0.4
set poly_space 0.21
set poly_pad_half 0.165
set res_clearance 0.5
set res_to_ring 0.48

# routing in um
set via_half_long 0.18
set via_half_short 0.13
set strap_half 0.14
set stripe_half 0.115
set riser_half 0.13

set gds_file build/layout/dac_driver.gds

# open an empty top cell
drc off
units internal
snap internal
cellname rename (UNNAMED) dac_driver

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0, $x1)}]]um [on_grid [expr {min($y0, $y1)}]]um \
        [on_grid [expr {max($x0, $x1)}]]um [on_grid [expr {max($y0, $y1)}]]um
    paint $layer
}

# A via1 with its metal pads. "v" runs the met1 pad up and down, so that it
# fits on a stripe; "h" runs it sideways, to keep clear of stripe ends.
proc via1_at {x y {orient v}} {
    global via_half_long via_half_short
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$orient eq "v"} {
        paint_box metal1 [expr {$x - $via_half_short}] [expr {$y - $via_half_long}] \
            [expr {$x + $via_half_short}] [expr {$y + $via_half_long}]
    } else {
        paint_box metal1 [expr {$x - $via_half_long}] [expr {$y - $via_half_short}] \
            [expr {$x + $via_half_long}] [expr {$y + $via_half_short}]
    }
    paint_box metal2 [expr {$x - $via_half_long}] [expr {$y - $via_half_short}] \
        [expr {$x + $via_half_long}] [expr {$y + $via_half_short}]
}

# a met2 strap between two points on one line
proc strap {x0 y0 x1 y1} {
    global strap_half
    paint_box metal2 [expr {min($x0, $x1) - $strap_half}] [expr {min($y0, $y1) - $strap_half}] \
        [expr {max($x0, $x1) + $strap_half}] [expr {max($y0, $y1) + $strap_half}]
}

# a met1 wire between two points on one line
proc wire {x0 y0 x1 y1 {half 0.115}} {
    paint_box metal1 [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

# bounding box of one layer inside a region of the edit cell, in um, or {} if it has none
proc layer_bbox {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    select clear
    select area $layer
    set found [select bbox]
    select clear
    # an empty selection comes back as one internal unit at the origin
    if {[llength $found] != 4 || [lindex $found 2] - [lindex $found 0] <= 1} { return {} }
    set result {}
    foreach value $found { lappend result [expr {$value * 0.005}] }
    return $result
}

# ---------------------------------------------------------------------------
# Devices: generated apart, measured in their own cells, then placed on the plan
# ---------------------------------------------------------------------------

set devices [dict create]

# open a generated instance's own cell and give back its bounding box in um
proc open_generated {name} {
    select cell $name
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    load $cell
    select top cell
    set own {}
    foreach value [box values] { lappend own [expr {$value * 0.005}] }
    return $own
}

# Generate a MOS device and measure its diffusion, the gate contact of each
# finger (the generator moves some to the other end when fingers are close)
# and its n-well, all relative to the diffusion's centre. Each device is
# generated at its own spot, because Magic refuses a cell placed exactly on a
# copy of itself.
proc make_device {name generator w l nf topc botc} {
    global devices
    if {[string match *pfet* $generator]} { set diffusion pdiff } else { set diffusion ndiff }
    set spot [expr {60 * [dict size $devices]}]
    box values ${spot}um 0 ${spot}um 0
    magic::gencell $generator $name w $w l $l nf $nf guard 0 topc $topc botc $botc

    lassign [open_generated $name] ox0 oy0 ox1 oy1
    lassign [layer_bbox $diffusion $ox0 $oy0 $ox1 $oy1] dx0 dy0 dx1 dy1
    set centre_x [expr {($dx0 + $dx1) / 2.0}]
    set centre_y [expr {($dy0 + $dy1) / 2.0}]
    set width [expr {$dx1 - $dx0}]
    set height [expr {$dy1 - $dy0}]
    if {abs($height - $w) > 0.003} { error "$name: generated diffusion $height um high, expected $w" }
    set pitch [expr {($width - 0.29) / $nf}]

    # find each finger's gate contact above or below the diffusion
    set pads [dict create]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$dx0 + 0.145 + ($k + 0.5) * $pitch}]
        foreach {side y0 y1} [list top $dy1 $oy1 bottom $oy0 $dy0] {
            set found [layer_bbox pc [expr {$x - 0.05}] $y0 [expr {$x + 0.05}] $y1]
            if {$found eq {}} { continue }
            lassign $found px0 py0 px1 py1
            dict set pads $k [list $side [expr {($py0 + $py1) / 2.0 - $centre_y}]]
        }
        if {![dict exists $pads $k]} { error "$name: finger $k has no gate contact" }
    }

    set well {}
    if {$diffusion eq "pdiff"} {
        lassign [layer_bbox nwell $ox0 $oy0 $ox1 $oy1] wx0 wy0 wx1 wy1
        set well [list [expr {$wx0 - $centre_x}] [expr {$wy0 - $centre_y}] \
            [expr {$wx1 - $centre_x}] [expr {$wy1 - $centre_y}]]
    }
    load dac_driver

    set inner [expr {$pitch - $l}]
    set outer [expr {($width - $l - ($nf - 1) * $pitch) / 2.0}]
    dict set devices $name [dict create w $w l $l nf $nf width $width pitch $pitch \
        inner $inner outer $outer pads $pads well $well \
        offset_x [expr {$centre_x - $ox0}] offset_y [expr {$centre_y - $oy0}]]
    puts [format "dac_driver: generated %s, %d x %.2f / %.2f um, stripes %.3f um inside and %.3f um at the ends" \
        $name $nf $w $l $inner $outer]
}

# move an instance so that the centre of its measured shape lands on x, y
proc place_device {name x y} {
    global devices
    set device [dict get $devices $name]
    select cell $name
    move to [on_grid [expr {$x - [dict get $device offset_x]}]]um \
        [on_grid [expr {$y - [dict get $device offset_y]}]]um
    select clear
    dict set devices $name x $x
    dict set devices $name y $y
}

proc device_get {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc stripe_x {name k} {
    return [expr {[device_get $name x] - [device_get $name width] / 2.0 + 0.145 + $k * [device_get $name pitch]}]
}

proc gate_x {name k} {
    return [expr {([stripe_x $name $k] + [stripe_x $name [expr {$k + 1}]]) / 2.0}]
}

proc pad_y {name k} {
    return [expr {[device_get $name y] + [lindex [dict get [device_get $name pads] $k] 1]}]
}

proc pad_side {name k} {
    return [lindex [dict get [device_get $name pads] $k] 0]
}

proc device_top {name} {
    return [expr {[device_get $name y] + [device_get $name w] / 2.0}]
}

proc device_bottom {name} {
    return [expr {[device_get $name y] - [device_get $name w] / 2.0}]
}

# The pull-up is one series stack of two fingers, VREF IN RAIL ENB DRIVE,
# each device a single finger of its full width. The kit's models depend on a
# finger's width, and two 18 um fingers widen the converter's tracking spread
# at ss_cold.
puts "dac_driver: generating the devices"
make_device xmp sky130::sky130_fd_pr__pfet_01v8_lvt $pullup_w $pullup_l 2 1 0
make_device xmw sky130::sky130_fd_pr__pfet_01v8 $steer_w $steer_l 2 1 0
make_device xmn sky130::sky130_fd_pr__nfet_01v8 $pulldown_w $pulldown_l 2 1 0
foreach k {0 1} {
    if {[pad_side xmp $k] ne "top"} { error "pull-up finger $k has its gate contact at the bottom" }
}
foreach name {xmw xmn} {
    if {[pad_side $name 0] ne "bottom" || [pad_side $name 1] ne "top"} {
        error "$name: the plan expects the first gate contact below and the second above"
    }
}

# the poly resistor, measured by its contact heads
set spot [expr {60 * [dict size $devices]}]
box values ${spot}um 0 ${spot}um 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xrs w $res_w l $res_l guard 0
lassign [open_generated xrs] ox0 oy0 ox1 oy1
lassign [layer_bbox xpc $ox0 $oy0 $ox1 $oy1] rx0 ry0 rx1 ry1
set res_centre_y [expr {($ry0 + $ry1) / 2.0}]
lassign [layer_bbox metal1 $ox0 $res_centre_y $ox1 $oy1] hx0 head_y0 hx1 head_y1
load dac_driver
set res_half_length [expr {($ry1 - $ry0) / 2.0}]
set res_half_width [expr {($rx1 - $rx0) / 2.0}]
set res_head_inner [expr {$head_y0 - $res_centre_y}]
set res_head_outer [expr {$head_y1 - $res_centre_y}]
dict set devices xrs [dict create w $res_w l $res_l \
    offset_x [expr {($rx0 + $rx1) / 2.0 - $ox0}] offset_y [expr {$res_centre_y - $oy0}]]
puts [format "dac_driver: generated xrs, %.2f / %.2f um, %.2f um from end to end" \
    $res_w $res_l [expr {2.0 * $res_half_length}]]

# ---------------------------------------------------------------------------
# Plan, x and y from the centre of the pull-up's diffusion
# ---------------------------------------------------------------------------

# pull-up stack, gate contacts on top
place_device xmp 0.0 0.0
set stack_top [device_top xmp]
set stack_bottom [device_bottom xmp]
set stack_half [expr {[device_get xmp width] / 2.0}]
set stack_pad_y [pad_y xmp 0]

# Well steering above the stack, VREF ENB WELL EN ENB, with its ENB gate
# contact below over the RAIL stripe and clear of the stack's gate contacts
# by the poly spacing. Its ENB stripe stays left of the tap's metal.
set steer_pad_below [expr {-[lindex [dict get [device_get xmw pads] 0] 1] - $steer_w / 2.0}]
set steer_bottom [expr {$stack_pad_y + 2.0 * $poly_pad_half + $poly_space + 0.05 + $steer_pad_below}]
place_device xmw [expr {[device_get xmw pitch] / 2.0}] [expr {$steer_bottom + $steer_w / 2.0}]
set enb_pad_y [pad_y xmw 0]
set en_y [pad_y xmw 1]

# n-tap on WELL beside the stack, on the side of the NMOS column
set tap_x [expr {$stack_half + $diff_space + 0.085}]

# steered well from the generated wells and the tap
set stack_well [device_get xmp well]
set steer_well [device_get xmw well]
set well_x0 [expr {min([lindex $stack_well 0], [device_get xmw x] + [lindex $steer_well 0])}]
set well_x1 [expr {max($tap_x + 0.085 + $well_enclosure, [device_get xmw x] + [lindex $steer_well 2])}]
set well_y0 [lindex $stack_well 1]
set well_y1 [expr {[device_get xmw y] + [lindex $steer_well 3]}]

# VSS ring around the well
set ring_a_x0 [expr {$well_x0 - $ring_gap}]
set ring_a_x1 [expr {$well_x1 + $ring_gap}]

# NMOS stack VSS IN SINK EN DRIVE beside the ring, its EN contact level with the steering's
set pulldown_pad_above [lindex [dict get [device_get xmn pads] 1] 1]
set pulldown_x [expr {$ring_a_x1 + $ring_half + $ndiff_to_ring + [device_get xmn width] / 2.0}]
place_device xmn $pulldown_x [expr {$en_y - $pulldown_pad_above}]
set in_pad_y [pad_y xmn 0]

# resistor under the NMOS, DRIVE head up and on the NMOS's DRIVE stripe
set res_x [stripe_x xmn 2]
set res_top [expr {$in_pad_y - $poly_pad_half - $res_clearance}]
set res_y [expr {$res_top - $res_half_length}]
place_device xrs $res_x $res_y
set drive_head_y0 [expr {$res_y + $res_head_inner}]
set drive_head_y1 [expr {$res_y + $res_head_outer}]
set out_head_y0 [expr {$res_y - $res_head_outer}]
set out_head_y1 [expr {$res_y - $res_head_inner}]

# NMOS and resistor share the ring's right side with the well's ring
set ring_b_x1 [expr {$res_x + $res_half_width + $res_to_ring + $ring_half}]
set ring_y1 [expr {$well_y1 + $ring_gap}]
set ring_y0 [expr {min($well_y0 - $ring_gap, $res_y - $res_half_length - $res_to_ring - $ring_half)}]

# met2 lines of the gate nets, all leaving on the right
set in_y $stack_pad_y
set enb_y $enb_pad_y
set east [expr {$ring_b_x1 + $ring_half}]

# check the plan's clearances
if {[pad_y xmn 1] + $poly_pad_half + 0.075 > $ring_y1 - $ring_half} { error "NMOS gate contact too close to the ring" }
if {$enb_y - $in_y < 2.0 * $via_half_short + 0.14} { error "IN and ENB lines too close" }
if {[gate_x xmp 1] < [gate_x xmw 0] || [gate_x xmp 1] > [stripe_x xmw 2]} { error "ENB riser misses the steering's ENB wire" }
if {$tap_x - [stripe_x xmw 2] < 2.0 * $stripe_half + 0.14} { error "steering's ENB stripe too close to the tap" }

# ---------------------------------------------------------------------------
# Steered well and rings
# ---------------------------------------------------------------------------

puts "dac_driver: drawing the steered well, its tap and the VSS rings"
paint_box nwell $well_x0 $well_y0 $well_x1 $well_y1

# n-tap on WELL along the whole stack
box values [on_grid [expr {$tap_x - 0.085}]]um [on_grid $stack_bottom]um \
    [on_grid [expr {$tap_x + 0.085}]]um [on_grid $stack_top]um
paint li
box grow n -0.3um
box grow s -0.3um
paint nsc
sky130::mcon_draw vert
box values [on_grid [expr {$tap_x - 0.085}]]um [on_grid $stack_bottom]um \
    [on_grid [expr {$tap_x + 0.085}]]um [on_grid $stack_top]um
paint nsd

# Draw a tap ring on its centre lines, with met1 along both vertical sides.
proc draw_ring {x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    sky130::subconn_guard_draw
    foreach x [list $x0 $x1] {
        box values [on_grid [expr {$x - 0.085}]]um [on_grid [expr {$y0 + 0.3}]]um \
            [on_grid [expr {$x + 0.085}]]um [on_grid [expr {$y1 - 0.3}]]um
        sky130::mcon_draw vert
    }
}
draw_ring $ring_a_x0 $ring_y0 $ring_a_x1 $ring_y1
draw_ring $ring_a_x1 $ring_y0 $ring_b_x1 $ring_y1

# ---------------------------------------------------------------------------
# Pull-up stack
# ---------------------------------------------------------------------------

puts "dac_driver: routing the pull-up stack"

# take VREF off the west stripe and DRIVE off the east one, RAIL stays inside
set vref_strap_y [expr {$stack_top - 0.5}]
set drive_strap_y [expr {($drive_head_y0 + $drive_head_y1) / 2.0}]
if {$drive_strap_y > $stack_top - 0.5 || $drive_strap_y < $stack_bottom + 0.5} {
    error "DRIVE strap misses the stack's east stripe"
}
set vref_x [expr {$well_x0 + 0.005}]
via1_at [stripe_x xmp 0] $vref_strap_y
strap $vref_x $vref_strap_y [stripe_x xmp 0] $vref_strap_y
via1_at [stripe_x xmp 2] $drive_strap_y
strap [stripe_x xmp 2] $drive_strap_y $res_x $drive_strap_y

# ENB: riser from the east gate contact to the steering's ENB wire
wire [gate_x xmp 1] $stack_pad_y [gate_x xmp 1] $enb_pad_y $riser_half

# IN: west gate contact onto the IN line
via1_at [gate_x xmp 0] $stack_pad_y h
strap [gate_x xmp 0] $in_y $east $in_y

# ---------------------------------------------------------------------------
# Well steering
# ---------------------------------------------------------------------------

puts "dac_driver: routing the well steering"

# ENB: the gate contact below joins the ENB stripe at the right end and the stack's riser
set enb_stripe_x [stripe_x xmw 2]
wire [gate_x xmw 0] $enb_pad_y $enb_stripe_x $enb_pad_y
wire $enb_stripe_x $enb_pad_y $enb_stripe_x [device_bottom xmw]
set enb_via_x [expr {$enb_stripe_x - 0.22}]
via1_at $enb_via_x $enb_y h
strap $enb_via_x $enb_y $east $enb_y

# WELL: the middle stripe on met2 to the tap, whose met1 runs up to meet it
set well_via_y [device_get xmw y]
via1_at [stripe_x xmw 1] $well_via_y
strap [stripe_x xmw 1] $well_via_y $tap_x $well_via_y
wire $tap_x [expr {$stack_top - 0.3}] $tap_x $well_via_y
via1_at $tap_x $well_via_y

# VREF: the left stripe up onto met2, then down the well's left edge to the strap
set vref_stripe_x [stripe_x xmw 0]
wire $vref_stripe_x [device_top xmw] $vref_stripe_x $en_y
via1_at $vref_stripe_x $en_y h
strap $vref_stripe_x $en_y $vref_x $en_y
strap $vref_x $en_y $vref_x $vref_strap_y

# EN: the gate contact above onto the EN line, which lands on the NMOS's EN contact
via1_at [gate_x xmw 1] $en_y h
strap [gate_x xmw 1] $en_y $east $en_y

# ---------------------------------------------------------------------------
# Pull-down and resistor
# ---------------------------------------------------------------------------

puts "dac_driver: routing the pull-down and the resistor"

# EN contact on top of the NMOS
via1_at [gate_x xmn 1] $en_y h

# IN: down from the IN line to the contact below the NMOS
set in_via_y [expr {$in_pad_y - 0.45}]
wire [gate_x xmn 0] $in_pad_y [gate_x xmn 0] $in_via_y
via1_at [gate_x xmn 0] $in_via_y
strap [gate_x xmn 0] $in_via_y [gate_x xmn 0] $in_y

# VSS: the source stripe to the shared ring side
set vss_jog_y [device_get xmn y]
wire $ring_a_x1 $vss_jog_y [stripe_x xmn 0] $vss_jog_y

# DRIVE: the drain stripe down onto the resistor's head, which takes the strap
wire $res_x [device_bottom xmn] $res_x $drive_head_y1 $stripe_half
via1_at $res_x $drive_strap_y

# OUT: the other head onto met2, out to the right side
set out_y [expr {($out_head_y0 + $out_head_y1) / 2.0}]
via1_at $res_x $out_y
strap $res_x $out_y $east $out_y

# ---------------------------------------------------------------------------
# Labels in the schematic's port order, and the nets for strike probes
# ---------------------------------------------------------------------------

proc net_label {name layer x y half} {
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
    label $name c $layer
}

puts "dac_driver: labelling the ports"
set edge_x [expr {$east - 0.14}]
set index 1
foreach {name layer x y half} [list \
    VREF metal2 $vref_x [expr {($vref_strap_y + $en_y) / 2.0}] 0.1 \
    VSS metal1 $ring_a_x0 0.0 0.1 \
    IN metal2 $edge_x $in_y 0.1 \
    EN metal2 $edge_x $en_y 0.1 \
    ENB metal2 $edge_x $enb_y 0.1 \
    OUT metal2 $edge_x $out_y 0.1] {
    net_label $name $layer $x $y $half
    port make $index
    incr index
}
net_label WELL metal1 $tap_x 0.0 0.1
net_label DRIVE metal2 [expr {($ring_a_x1 + $pulldown_x) / 2.0}] $drive_strap_y 0.1

# ---------------------------------------------------------------------------
# Figures and output
# ---------------------------------------------------------------------------

# check that the generated wells stay inside the drawn one
lassign [layer_bbox nwell [expr {$ring_a_x0 + 0.2}] [expr {$ring_y0 + 0.2}] \
    [expr {$ring_a_x1 - 0.2}] [expr {$ring_y1 - 0.2}]] wx0 wy0 wx1 wy1
if {abs($wx0 - $well_x0) > 0.003 || abs($wx1 - $well_x1) > 0.003 || abs($wy0 - $well_y0) > 0.003 || abs($wy1 - $well_y1) > 0.003} {
    error "steered well reaches $wx0 $wy0 $wx1 $wy1, beyond the drawn $well_x0 $well_y0 $well_x1 $well_y1"
}

select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {($x1 - $x0) * 0.005}]
set height [expr {($y1 - $y0) * 0.005}]
puts [format "dac_driver: cell %.2f x %.2f um, %.1f um2" $width $height [expr {$width * $height}]]

set well_w [expr {$well_x1 - $well_x0}]
set well_h [expr {$well_y1 - $well_y0}]
puts [format "dac_driver: steered well %.2f x %.2f um, %.2f um2" $well_w $well_h [expr {$well_w * $well_h}]]

# sum the diffusion of each net, stripe by stripe
set stripe_nets [dict create \
    xmp {VREF RAIL DRIVE} \
    xmw {VREF WELL ENB} \
    xmn {VSS SINK DRIVE}]
set diffusion [dict create OUT 0.0 DRIVE 0.0 WELL 0.0]
dict for {name nets} $stripe_nets {
    set device [dict get $devices $name]
    set last [expr {[llength $nets] - 1}]
    set line "dac_driver: $name"
    for {set k 0} {$k <= $last} {incr k} {
        if {$k == 0 || $k == $last} { set stripe [dict get $device outer] } else { set stripe [dict get $device inner] }
        set net [lindex $nets $k]
        set area [expr {$stripe * [dict get $device w]}]
        set perimeter [expr {2.0 * ($stripe + [dict get $device w])}]
        append line [format " %s %.4f um2 %.2f um," $net $area $perimeter]
        if {[dict exists $diffusion $net]} { dict set diffusion $net [expr {[dict get $diffusion $net] + $area}] }
    }
    puts [string trimright $line ,]
}
set tap_area [expr {0.17 * ($stack_top - $stack_bottom)}]
puts [format "dac_driver: diffusion on OUT %.3f um2 (it reaches only the resistor's poly head), on DRIVE %.3f um2, on WELL %.3f um2 p+ and %.3f um2 n-tap" \
    [dict get $diffusion OUT] [dict get $diffusion DRIVE] [dict get $diffusion WELL] $tap_area]

file mkdir [file dirname $gds_file]
gds write $gds_file
puts "dac_driver: wrote $gds_file"
quit -noprompt
