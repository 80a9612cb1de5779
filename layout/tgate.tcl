# Input switch tgate

# device sizes in um, as in spice/tgate.spice
set pass_l 0.5
set pass_p_w 12.0
set pass_n_w 3.2
set steer_w 0.42
set steer_l 0.5

# rules that the plan keeps, in um
set diff_space 0.27
set ndiff_to_well 0.34
set well_space 1.27
set well_margin 0.18
set ring_gap 0.25

# the generator's n-well past a PMOS diffusion, in um, beyond its gate contacts and at the other end
set well_contact_end 0.5
set well_plain_end 0.31

# routing in um
set stripe_half 0.115
set bar_half 0.14
set port_margin 0.4

set gds_file build/layout/tgate.gds

# open an empty top cell
drc off
units internal
snap internal
cellname rename (UNNAMED) tgate

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0, $x1)}]]um [on_grid [expr {min($y0, $y1)}]]um \
        [on_grid [expr {max($x0, $x1)}]]um [on_grid [expr {max($y0, $y1)}]]um
    paint $layer
}

# Geometry of the kit's MOS generator, relative to the diffusion. Every placed
# device is measured against it, so a changed generator stops the run.
proc device_model {type l nf} {
    set finger_pitch [expr {$l + 0.29}]
    if {$type eq "n"} { set poly_contact 0.275 } else { set poly_contact 0.32 }
    return [dict create width [expr {$nf * $finger_pitch + 0.29}] finger_pitch $finger_pitch \
        poly_contact $poly_contact gate_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]]
}

# ---------------------------------------------------------------------------
# Plan, x = 0 on the first source/drain stripe of the PMOS, y = 0 on the
# bottom of its diffusion
# ---------------------------------------------------------------------------

set devices [dict create]

# A device is placed by the left edge and bottom of its diffusion. stripes
# names the source/drain nets from left to right, and gates says whether the
# gate contacts sit on top or below.
proc add_device {name generator type w l nf left bottom stripes gates} {
    global devices
    if {[llength $stripes] != $nf + 1} { error "$name: [llength $stripes] stripe nets for $nf fingers" }
    set model [device_model $type $l $nf]
    dict set devices $name [dict create generator $generator type $type w $w l $l nf $nf \
        finger_w [expr {double($w) / $nf}] left $left bottom $bottom stripes $stripes gates $gates model $model]
}

proc device_get {name key} {
    global devices
    if {$key in {width finger_pitch poly_contact gate_half}} {
        return [dict get $devices $name model $key]
    }
    return [dict get $devices $name $key]
}

proc stripe_x {name k} {
    return [expr {[device_get $name left] + 0.145 + $k * [device_get $name finger_pitch]}]
}

proc gate_x {name k} {
    return [expr {([stripe_x $name $k] + [stripe_x $name [expr {$k + 1}]]) / 2.0}]
}

proc device_top {name} {
    return [expr {[device_get $name bottom] + [device_get $name finger_w]}]
}

proc device_right {name} {
    return [expr {[device_get $name left] + [device_get $name width]}]
}

proc gate_y {name} {
    if {[device_get $name gates] eq "top"} {
        return [expr {[device_top $name] + [device_get $name poly_contact]}]
    }
    return [expr {[device_get $name bottom] - [device_get $name poly_contact]}]
}

# Place the pass PMOS as one finger, A on the west stripe and B on the east.
# The kit bins its models by width, and two 6 um fingers fall in another bin
# that widens the converter's tracking spread at ss_cold.
add_device xmp sky130::sky130_fd_pr__pfet_01v8_lvt p $pass_p_w $pass_l 1 -0.145 0.0 {A B} top

# place the well's own PMOS beside it, gate row level with the PMOS's
set steer_left [expr {[device_right xmp] + $diff_space}]
add_device xmwp sky130::sky130_fd_pr__pfet_01v8 p $steer_w $steer_l 1 $steer_left \
    [expr {[device_top xmp] - $steer_w}] {A WELL} top
set a_x [stripe_x xmwp 0]
set well_x [stripe_x xmwp 1]

# take the steered well from the generator's wells around both PMOS
set well_x0 [expr {-0.145 - $well_margin}]
set well_x1 [expr {[device_right xmwp] + $well_margin}]
set well_y0 [expr {-$well_plain_end}]
set well_y1 [expr {[device_top xmp] + $well_contact_end}]

# put the VSS ring's centre line outside the well
set ring_x0 [expr {$well_x0 - $ring_gap}]
set ring_x1 [expr {$well_x1 + $ring_gap}]
set ring_y0 [expr {$well_y0 - $ring_gap}]
set ring_y1 [expr {$well_y1 + $ring_gap}]

# hang the pass NMOS under the ring, stripes under the PMOS's A and B
set n_top [expr {$ring_y0 - 0.085 - $diff_space}]
if {$n_top > $well_y0 - $ndiff_to_well} { set n_top [expr {$well_y0 - $ndiff_to_well}] }
set n_top [on_grid [expr {floor($n_top / 0.005) * 0.005}]]
add_device xmn sky130::sky130_fd_pr__nfet_01v8_lvt n $pass_n_w $pass_l 1 -0.145 \
    [expr {$n_top - $pass_n_w}] {A B} bottom
set gate_row [gate_y xmn]

# place the well's NMOS tie beside it, its stripes under those of the well's PMOS
set tie_left $steer_left
if {$tie_left < [device_right xmn] + $diff_space - 0.001} { error "xmwn closer than $diff_space um to xmn" }
add_device xmwn sky130::sky130_fd_pr__nfet_01v8_lvt n $steer_w $steer_l 1 $tie_left \
    [device_get xmn bottom] {A WELL} bottom

# place the VDD tie in its own well, gate row level with the NMOS's
set vdd_well_x0 [expr {[device_right xmwn] + $ndiff_to_well}]
set p_contact [dict get [device_model p $steer_l 1] poly_contact]
add_device xmwh sky130::sky130_fd_pr__pfet_01v8 p $steer_w $steer_l 1 [expr {$vdd_well_x0 + $well_margin}] \
    [expr {$gate_row + $p_contact}] {WELL VDD} bottom
set vdd_well_y0 [expr {[device_get xmwh bottom] - $well_contact_end}]

# put the VDD tap over the tie, clear of its WELL stripe
set vdd_tap_y [expr {[device_top xmwh] + $diff_space + 0.085}]
set vdd_tap_x0 [expr {[stripe_x xmwh 0] + 0.25}]
set vdd_tap_x1 [expr {[stripe_x xmwh 1] + 0.085}]
set vdd_well_x1 [expr {max([device_right xmwh], $vdd_tap_x1 + 0.12) + $well_margin}]
set vdd_well_y1 [expr {$vdd_tap_y + 0.085 + $well_margin}]
if {$vdd_well_y1 > $well_y0 - $well_space} { error "VDD well closer than $well_space um to the steered well" }

# run the well tap up the WELL column, clear of the tie above it
set tap_y0 [expr {$well_y0 + $well_margin + 0.12 + 0.01}]
set tap_y1 [expr {[device_get xmwp bottom] - $diff_space - 0.12}]

# put the A bar through the small PMOS and the B bar across the middle
set a_bar_y [expr {[device_get xmwp bottom] + $steer_w / 2.0}]
set b_bar_y [expr {$pass_p_w / 2.0}]
set west [expr {$ring_x0 - $port_margin}]
set east [expr {max($ring_x1 + $port_margin, $vdd_well_x1)}]

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

set placed {}
proc place_device {name} {
    global placed
    lappend placed $name
    set type [device_get $name type]
    if {[device_get $name gates] eq "top"} { set topc 1; set botc 0 } else { set topc 0; set botc 1 }
    if {$type eq "n"} { set diffusion ndiff } else { set diffusion pdiff }
    box values 0 0 0 0
    magic::gencell [device_get $name generator] $name w [device_get $name finger_w] \
        l [device_get $name l] nf [device_get $name nf] guard 0 topc $topc botc $botc

    # measure the diffusion in the device's own cell
    select cell $name
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    load $cell
    select top cell
    set own [box values]
    select clear
    select area $diffusion
    set diffusion_box [select bbox]
    select clear
    load tgate
    set width [expr {([lindex $diffusion_box 2] - [lindex $diffusion_box 0]) * 0.005}]
    set height [expr {([lindex $diffusion_box 3] - [lindex $diffusion_box 1]) * 0.005}]
    if {abs($width - [device_get $name width]) > 0.003 || abs($height - [device_get $name finger_w]) > 0.003} {
        error "$name: generated diffusion $width x $height, expected [device_get $name width] x [device_get $name finger_w]"
    }

    # move the instance onto its planned diffusion
    set llx [on_grid [expr {[device_get $name left] - ([lindex $diffusion_box 0] - [lindex $own 0]) * 0.005}]]
    set lly [on_grid [expr {[device_get $name bottom] - ([lindex $diffusion_box 1] - [lindex $own 1]) * 0.005}]]
    select cell $name
    move to ${llx}um ${lly}um
    select clear
}

proc via1_at {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_box metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc column {x y0 y1} {
    global stripe_half
    paint_box metal1 [expr {$x - $stripe_half}] $y0 [expr {$x + $stripe_half}] $y1
}

proc gate_bar {names} {
    set left {}
    set right {}
    foreach name $names {
        lappend left [expr {[gate_x $name 0] - [device_get $name gate_half]}]
        lappend right [expr {[gate_x $name [expr {[device_get $name nf] - 1}]] + [device_get $name gate_half]}]
    }
    set y [gate_y [lindex $names 0]]
    paint_box metal1 [tcl::mathfunc::min {*}$left] [expr {$y - 0.115}] [tcl::mathfunc::max {*}$right] [expr {$y + 0.115}]
}

# draw a tap strip with its contacts and met1 along it
proc tap_strip {contact diffusion x0 y0 x1 y1} {
    set vertical [expr {($y1 - $y0) > ($x1 - $x0)}]
    paint_box $contact $x0 $y0 $x1 $y1
    if {$vertical} {
        paint_box locali $x0 [expr {$y0 - 0.08}] $x1 [expr {$y1 + 0.08}]
        paint_box $diffusion $x0 [expr {$y0 - 0.12}] $x1 [expr {$y1 + 0.12}]
    } else {
        paint_box locali [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
        paint_box $diffusion [expr {$x0 - 0.12}] $y0 [expr {$x1 + 0.12}] $y1
    }
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    if {$vertical} { sky130::mcon_draw vert } else { sky130::mcon_draw }
}

# place the pass devices
puts "tgate: placing the pass devices"
place_device xmp
place_device xmn

# draw the steered well, its tap and the VSS ring around it
puts "tgate: drawing the steered well and its VSS ring"
paint_box nwell $well_x0 $well_y0 $well_x1 $well_y1
tap_strip nsc nsd [expr {$well_x - 0.085}] $tap_y0 [expr {$well_x + 0.085}] $tap_y1
box values [on_grid $ring_x0]um [on_grid $ring_y0]um [on_grid $ring_x1]um [on_grid $ring_y1]um
sky130::subconn_guard_draw
foreach x [list $ring_x0 $ring_x1] {
    box values [on_grid [expr {$x - 0.085}]]um [on_grid [expr {$ring_y0 + 0.3}]]um \
        [on_grid [expr {$x + 0.085}]]um [on_grid [expr {$ring_y1 - 0.3}]]um
    sky130::mcon_draw vert
}

# route A and B through the ring and lead both out on met2
puts "tgate: routing the pass devices"
set n_top [device_top xmn]
column [stripe_x xmp 0] $n_top 0.0
column [stripe_x xmp 1] $n_top 0.0
via1_at [stripe_x xmp 0] $a_bar_y
via1_at [stripe_x xmp 1] $b_bar_y
paint_box metal2 $west [expr {$a_bar_y - $bar_half}] [expr {[stripe_x xmp 0] + 0.18}] [expr {$a_bar_y + $bar_half}]
paint_box metal2 [expr {[stripe_x xmp 1] - 0.18}] [expr {$b_bar_y - $bar_half}] $east [expr {$b_bar_y + $bar_half}]
gate_bar xmp
gate_bar xmn

# draw the VDD well and its tap
puts "tgate: drawing the VDD well"
paint_box nwell $vdd_well_x0 $vdd_well_y0 $vdd_well_x1 $vdd_well_y1
tap_strip nsc nsd $vdd_tap_x0 [expr {$vdd_tap_y - 0.085}] $vdd_tap_x1 [expr {$vdd_tap_y + 0.085}]

# steer the n-well
puts "tgate: placing and routing the well steering"
place_device xmwp
place_device xmwn
place_device xmwh

# run WELL from the well's PMOS down the tap and through the ring to both ties
column $well_x [device_get xmwn bottom] [device_top xmwp]
set jog_y [expr {[device_get xmwn bottom] + $steer_w / 2.0}]
paint_box metal1 $well_x [expr {$jog_y - 0.115}] [stripe_x xmwh 0] [expr {$jog_y + 0.115}]

# join the steering devices' A up their own column and over to the pass devices' A on met2
column $a_x [device_top xmwn] [device_get xmwp bottom]
via1_at $a_x $a_bar_y
paint_box metal2 [stripe_x xmp 0] [expr {$a_bar_y - $bar_half}] [expr {$a_x + 0.18}] [expr {$a_bar_y + $bar_half}]

# join the VDD tie to its tap and every gate to its bar
column [stripe_x xmwh 1] [device_top xmwh] $vdd_tap_y
gate_bar {xmp xmwp}
gate_bar {xmn xmwn xmwh}

# label the ports in the schematic's order
proc port_label {name layer x0 y0 x1 y1 index} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
    port make $index
}
puts "tgate: labelling the ports"
port_label A metal2 $west [expr {$a_bar_y - $bar_half}] [expr {$west + 0.28}] [expr {$a_bar_y + $bar_half}] 1
port_label B metal2 [expr {$east - 0.28}] [expr {$b_bar_y - $bar_half}] $east [expr {$b_bar_y + $bar_half}] 2
set x [gate_x xmn 0]
port_label EN metal1 [expr {$x - 0.1}] [expr {$gate_row - 0.1}] [expr {$x + 0.1}] [expr {$gate_row + 0.1}] 3
set x [gate_x xmp 0]
set y [gate_y xmp]
port_label ENB metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] 4
set x [stripe_x xmwh 1]
port_label VDD metal1 [expr {$x - 0.1}] [expr {$vdd_tap_y - 0.085}] [expr {$x + 0.1}] [expr {$vdd_tap_y + 0.085}] 5
set y [expr {($ring_y0 + $ring_y1) / 2.0}]
port_label VSS metal1 [expr {$ring_x0 - 0.085}] [expr {$y - 0.2}] [expr {$ring_x0 + 0.085}] [expr {$y + 0.2}] 6

# ---------------------------------------------------------------------------
# Figures and output
# ---------------------------------------------------------------------------

select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {($x1 - $x0) * 0.005}]
set height [expr {($y1 - $y0) * 0.005}]
puts [format "tgate: cell %.2f x %.2f um, %.1f um2" $width $height [expr {$width * $height}]]
set well_w [expr {$well_x1 - $well_x0}]
set well_h [expr {$well_y1 - $well_y0}]
puts [format "tgate: steered n-well %.2f x %.2f um, %.2f um2" $well_w $well_h [expr {$well_w * $well_h}]]

# sum the diffusion of each net, perimeters with the gate edges
set diffusion [dict create A 0.0 B 0.0]
foreach name $placed {
    set device [dict get $devices $name]
    set finger_w [dict get $device finger_w]
    set stripe [expr {[dict get $device model finger_pitch] - [dict get $device l]}]
    set stripes [dict create]
    foreach net [dict get $device stripes] { dict incr stripes $net }
    set line "tgate: $name diffusion"
    dict for {net count} $stripes {
        set area [expr {$count * $stripe * $finger_w}]
        append line [format ", %s %.4f um2 and %.2f um" $net $area [expr {$count * 2.0 * ($stripe + $finger_w)}]]
        if {[dict exists $diffusion $net]} { dict set diffusion $net [expr {[dict get $diffusion $net] + $area}] }
    }
    puts $line
}
puts [format "tgate: diffusion on A %.3f um2, on B %.3f um2" [dict get $diffusion A] [dict get $diffusion B]]

file mkdir [file dirname $gds_file]
gds write $gds_file
puts "tgate: wrote $gds_file"
quit -noprompt
