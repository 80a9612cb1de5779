# Comparator pair cmp_pair

# device sizes in um, as in spice/strongarm.spice and spice/cmp_pair.spice
set input_w 16.0
set input_l 0.5
set input_fingers 4
set tail_w 8.0
set tail_l 0.15
set latch_n_w 8.0
set latch_n_l 0.3
set latch_n_fingers 2
set latch_p_w 2.0
set latch_p_l 0.3
set precharge_w 1.0
set precharge_l 0.15
set clock_n1_w 0.5
set clock_p1_w 1.0
set clock_n2_w 2.0
set clock_p2_w 4.0
set buffer_n1_w 0.5
set buffer_p1_w 1.0
set buffer_n2_w 1.0
set buffer_p2_w 2.0
set nand_n_w 1.0
set nand_p_w 1.0
set logic_l 0.15

# placement and routing grid in um
set track_pitch 0.5
set column_pitch 0.7
set device_gap 0.6
set logic_pitch 1.2
set ring_margin 0.9
set crossing_half 1.0
set sensitive_spacing 10.0
set sensitive_nets {DIP DIN OUTP OUTN}

set gds_file build/layout/cmp_pair.gds

# open an empty top cell
drc off
units internal
snap internal
cellname rename (UNNAMED) cmp_pair

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc max_of {values} {
    set result [lindex $values 0]
    foreach value $values { if {$value > $result} { set result $value } }
    return $result
}

proc min_of {values} {
    set result [lindex $values 0]
    foreach value $values { if {$value < $result} { set result $value } }
    return $result
}

# Geometry of the kit's MOS generator, relative to the diffusion. Every placed
# device is measured against it, so a changed generator stops the run.
proc device_model {type w l nf} {
    if {$nf == 1} { set effective_l $l } else { set effective_l [expr {max($l, 0.185)}] }
    set finger_pitch [expr {$effective_l + 0.29}]
    set width [expr {$nf * $finger_pitch + 0.29}]
    if {$type eq "p"} { set poly_contact 0.32 } else { set poly_contact 0.275 }
    set gate_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    return [dict create width $width finger_pitch $finger_pitch poly_contact $poly_contact \
        gate_half $gate_half]
}

# ---------------------------------------------------------------------------
# Plan of one comparator in its own frame, x = 0 on its axis and +x towards
# the centre line of the pair. Comparator B is drawn from the same plan,
# mirrored about the centre line.
# ---------------------------------------------------------------------------

set row_info [dict create]
set devices {}
set pins {}
set shapes {}

# bands of met2 tracks and rows of devices, bottom to top
set stack {band:SD1 row:R1 band:G1 band:SD2 row:R2 band:G23 row:R3 band:SD3 band:SD4 row:R4 \
    band:G45 row:R5 band:SD5}

proc add_row {name type gates sd_band gate_band} {
    global row_info
    dict set row_info $name [dict create type $type gates $gates sd_band $sd_band \
        gate_band $gate_band height 0]
}

# A device has its diffusion centred on x. stripe_nets names the source and
# drain stripes from left to right. gate_groups lists {net first last} finger
# ranges, and the net TIE ties a dummy finger's gate to its outer stripe.
proc add_device {row name w l nf x stripe_nets gate_groups} {
    global devices row_info
    set type [dict get $row_info $row type]
    if {[llength $stripe_nets] != $nf + 1} { error "$name: [llength $stripe_nets] stripe nets for $nf fingers" }
    set model [device_model $type $w $l $nf]
    lappend devices [dict create row $row name $name type $type w $w l $l nf $nf x $x \
        stripes $stripe_nets gates $gate_groups model $model]
    if {$w > [dict get $row_info $row height]} { dict set row_info $row height $w }
}

proc stripe_x {device k} {
    set model [dict get $device model]
    set left [expr {[dict get $device x] - [dict get $model width] / 2.0}]
    return [expr {$left + 0.145 + $k * [dict get $model finger_pitch]}]
}

proc finger_x {device k} {
    return [expr {([stripe_x $device $k] + [stripe_x $device [expr {$k + 1}]]) / 2.0}]
}

# define the rows
add_row R1 n up SD1 G1
add_row R2 n up SD2 G23
add_row R3 p down SD3 G23
add_row R4 p up SD4 G45
add_row R5 n down SD5 G45

# place the input pair: dummy, ABBA units of two fingers on a shared drain, dummy
if {$input_fingers % 4 != 0} { error "input_fingers must be a multiple of 4 for ABBA units" }
set input_nf [expr {2 * $input_fingers + 2}]
set input_finger_w [expr {$input_w / $input_fingers}]
set stripes {TAIL TAIL}
set groups [list [list TIE 0 0]]
for {set unit 0} {$unit < $input_fingers} {incr unit} {
    if {$unit % 4 == 0 || $unit % 4 == 3} {
        set drain DIP; set gate INP
    } else {
        set drain DIN; set gate INN
    }
    lappend stripes $drain TAIL
    set first [expr {1 + 2 * $unit}]
    lappend groups [list $gate $first [expr {$first + 1}]]
}
lappend stripes TAIL
lappend groups [list TIE [expr {$input_nf - 1}] [expr {$input_nf - 1}]]
add_device R1 input_pair $input_finger_w $input_l $input_nf 0.0 $stripes $groups

# place the tail switch in two halves, one each side of the pair
set input_width [dict get [device_model n $input_finger_w $input_l $input_nf] width]
set tail_half [expr {$tail_w / 2.0}]
set tail_width [dict get [device_model n $tail_half $tail_l 1] width]
set tail_x [expr {($input_width + $tail_width) / 2.0 + $device_gap}]
add_device R1 xm0_left $tail_half $tail_l 1 [expr {-$tail_x}] {VSS TAIL} {{CLK 0 0}}
add_device R1 xm0_right $tail_half $tail_l 1 $tail_x {TAIL VSS} {{CLK 0 0}}

# place the latch, NMOS below and PMOS above on the same axes
set latch_finger_w [expr {$latch_n_w / $latch_n_fingers}]
set latch_n_width [dict get [device_model n $latch_finger_w $latch_n_l $latch_n_fingers] width]
set latch_p_width [dict get [device_model p $latch_p_w $latch_p_l 1] width]
set latch_x [expr {max($latch_n_width, $latch_p_width) / 2.0 + $device_gap}]
set stripes_left {}
set stripes_right {}
for {set k 0} {$k <= $latch_n_fingers} {incr k} {
    if {$k % 2 == 0} {
        lappend stripes_left DIP; lappend stripes_right DIN
    } else {
        lappend stripes_left OUTN; lappend stripes_right OUTP
    }
}
set last_finger [expr {$latch_n_fingers - 1}]
add_device R2 xm3 $latch_finger_w $latch_n_l $latch_n_fingers [expr {-$latch_x}] \
    $stripes_left [list [list OUTP 0 $last_finger]]
add_device R2 xm4 $latch_finger_w $latch_n_l $latch_n_fingers $latch_x \
    $stripes_right [list [list OUTN 0 $last_finger]]
add_device R3 xm5 $latch_p_w $latch_p_l 1 [expr {-$latch_x}] {VDD OUTN} {{OUTP 0 0}}
add_device R3 xm6 $latch_p_w $latch_p_l 1 $latch_x {OUTP VDD} {{OUTN 0 0}}

# place the precharge devices outside the latch
set precharge_width [dict get [device_model p $precharge_w $precharge_l 1] width]
set output_precharge_x [expr {$latch_x + ($latch_p_width + $precharge_width) / 2.0 + $device_gap}]
set node_precharge_x [expr {$output_precharge_x + $precharge_width + $device_gap}]
add_device R3 xm7 $precharge_w $precharge_l 1 [expr {-$output_precharge_x}] {OUTN VDD} {{CLK 0 0}}
add_device R3 xm8 $precharge_w $precharge_l 1 $output_precharge_x {VDD OUTP} {{CLK 0 0}}
add_device R3 xm9 $precharge_w $precharge_l 1 [expr {-$node_precharge_x}] {DIP VDD} {{CLK 0 0}}
add_device R3 xm10 $precharge_w $precharge_l 1 $node_precharge_x {VDD DIN} {{CLK 0 0}}

# Logic in columns, PMOS in R4 and NMOS in R5 with their gates facing, one gate
# net a column. The OUTP and OUTN paths are mirror images about the axis, with
# both buffer inputs beside the clock column, so that the latch outputs see the
# same load and the same neighbours. The clock buffer takes the two ends.
set logic {
    {bufferp_in    1 OUTP      buffer_p1_w {VDD BUFP_MID}  buffer_n1_w {VSS BUFP_MID}}
    {buffern_in   -1 OUTN      buffer_p1_w {BUFN_MID VDD}  buffer_n1_w {BUFN_MID VSS}}
    {bufferp_out   2 BUFP_MID  buffer_p2_w {VDD RESET}     buffer_n2_w {VSS RESET}}
    {buffern_out  -2 BUFN_MID  buffer_p2_w {SET VDD}       buffer_n2_w {SET VSS}}
    {reset_a       3 RESET     nand_p_w    {VDD QB}        nand_n_w    {VSS RESET_MID}}
    {set_a        -3 SET       nand_p_w    {Q VDD}         nand_n_w    {SET_MID VSS}}
    {reset_b       4 Q         nand_p_w    {QB VDD}        nand_n_w    {RESET_MID QB}}
    {set_b        -4 QB        nand_p_w    {VDD Q}         nand_n_w    {Q SET_MID}}
    {clock_in      5 CLKC      clock_p1_w  {CLOCK_MID VDD} clock_n1_w  {CLOCK_MID VSS}}
    {clock_out    -5 CLOCK_MID clock_p2_w  {VDD CLK}       clock_n2_w  {VSS CLK}}
}
foreach column $logic {
    lassign $column name slot gate p_size p_nets n_size n_nets
    set x [expr {($slot > 0 ? 1 : -1) * (abs($slot) - 0.5) * $logic_pitch}]
    add_device R4 ${name}_p [set $p_size] $logic_l 1 $x $p_nets [list [list $gate 0 0]]
    add_device R5 ${name}_n [set $n_size] $logic_l 1 $x $n_nets [list [list $gate 0 0]]
}

# ---------------------------------------------------------------------------
# Pins: a met1 riser from every stripe and every gate group into its band
# ---------------------------------------------------------------------------

foreach device $devices {
    set row [dict get $device row]
    set sd_band [dict get $row_info $row sd_band]
    set gate_band [dict get $row_info $row gate_band]
    set nf [dict get $device nf]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend pins [dict create band $sd_band net [lindex [dict get $device stripes] $k] \
            x [stripe_x $device $k]]
    }
    foreach group [dict get $device gates] {
        lassign $group net first last
        if {$net eq "TIE"} { continue }
        set x [expr {([finger_x $device $first] + [finger_x $device $last]) / 2.0}]
        lappend pins [dict create band $gate_band net $net x $x]
    }
}

proc band_index {band} {
    global stack
    return [lsearch $stack band:$band]
}

# collect the bands of every net
set band_nets [dict create]
foreach pin $pins {
    dict lappend band_nets [dict get $pin net] [dict get $pin band]
}

# ---------------------------------------------------------------------------
# Columns on met3 for the nets that reach more than one band
# ---------------------------------------------------------------------------

# Mirror pairs get mirrored columns, the latch and integration nodes fixed
# ones, and the clock its column on the axis.
set mirror_pairs {{DIP DIN} {OUTN OUTP} {BUFN_MID BUFP_MID} {SET RESET} {Q QB}}
set column_preference [dict create DIP [expr {-$node_precharge_x - 1.0}] \
    OUTN [expr {-$output_precharge_x}] CLK 0.0 CLOCK_MID [expr {4.5 * $logic_pitch}]]

set column_span [dict create]
foreach net [lsort [dict keys $band_nets]] {
    if {$net in {VDD VSS}} { continue }
    set bands [lsort -unique [dict get $band_nets $net]]
    if {[llength $bands] < 2} { continue }
    set indices {}
    foreach band $bands { lappend indices [band_index $band] }
    set sum 0.0
    set n 0
    foreach pin $pins {
        if {[dict get $pin net] eq $net} { set sum [expr {$sum + [dict get $pin x]}]; incr n }
    }
    dict set column_span $net [list [min_of $indices] [max_of $indices] [expr {$sum / $n}] $bands]
}

set placed_columns {}
proc column_free {x low high} {
    global placed_columns column_pitch
    foreach other $placed_columns {
        lassign $other other_x other_low other_high
        if {abs($x - $other_x) < $column_pitch - 0.001 && $low <= $other_high && $other_low <= $high} {
            return 0
        }
    }
    return 1
}

proc take_column {net x} {
    global column_span columns placed_columns
    lassign [dict get $column_span $net] low high preferred bands
    lappend placed_columns [list $x $low $high]
    dict set columns $net [dict create x [on_grid $x] bands $bands]
}

# Search outwards from the preferred place. A pair needs both places free,
# its first net on the -x side.
proc place_column {nets} {
    global column_span column_preference column_pitch
    set net [lindex $nets 0]
    lassign [dict get $column_span $net] low high preferred
    if {[dict exists $column_preference $net]} { set preferred [dict get $column_preference $net] }
    set pair [expr {[llength $nets] == 2}]
    if {$pair} {
        set other [lindex $nets 1]
        lassign [dict get $column_span $other] other_low other_high
        set preferred [expr {-abs($preferred)}]
    }
    for {set step 0} {$step < 80} {incr step} {
        foreach sign {1 -1} {
            set x [on_grid [expr {$preferred + $sign * $step * $column_pitch / 2.0}]]
            if {![column_free $x $low $high]} { continue }
            if {$pair} {
                if {$x > -$column_pitch / 2.0 || ![column_free [expr {-$x}] $other_low $other_high]} { continue }
                take_column $net $x
                take_column $other [expr {-$x}]
            } else {
                take_column $net $x
            }
            return
        }
    }
    error "no free column for $nets"
}

set columns [dict create]
place_column CLK
foreach pair $mirror_pairs { place_column $pair }
foreach net [dict keys $column_span] {
    if {![dict exists $columns $net]} { place_column $net }
}

# ---------------------------------------------------------------------------
# Width of the comparator, its rings and its axis
# ---------------------------------------------------------------------------

set extent_x {}
set sensitive_x {}
foreach device $devices {
    set half [expr {[dict get $device model width] / 2.0 + 0.3}]
    set right [expr {[dict get $device x] + $half}]
    lappend extent_x [expr {[dict get $device x] - $half}] $right
    set nets [dict get $device stripes]
    foreach group [dict get $device gates] { lappend nets [lindex $group 0] }
    foreach net $nets {
        if {$net in $sensitive_nets} { lappend sensitive_x $right }
    }
}
dict for {net column} $columns {
    set x [dict get $column x]
    lappend extent_x [expr {$x - 0.17}] [expr {$x + 0.17}]
    if {$net in $sensitive_nets} { lappend sensitive_x [expr {$x + 0.17}] }
}
set ring_left [on_grid [expr {[min_of $extent_x] - $ring_margin}]]
set ring_right [on_grid [expr {[max_of $extent_x] + $ring_margin}]]

# Put the axis far enough from the centre line for the input crossing and for
# the spacing of the sensitive nodes, which reach 0.19 um past their last via.
set sensitive_edge [expr {[max_of $sensitive_x] + 0.19}]
set axis [max_of [list [expr {$ring_right + $crossing_half + 2.0}] \
    [expr {$sensitive_edge + $sensitive_spacing / 2.0}]]]
set axis [format %.3f [expr {ceil($axis / 0.005) * 0.005}]]

# ---------------------------------------------------------------------------
# Tracks on met2
# ---------------------------------------------------------------------------

# span every net across its pins and columns in each band
set intervals [dict create]
proc widen {band net x} {
    global intervals
    if {[dict exists $intervals $band $net]} {
        lassign [dict get $intervals $band $net] low high
        dict set intervals $band $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set intervals $band $net [list $x $x]
    }
}
foreach pin $pins {
    widen [dict get $pin band] [dict get $pin net] [dict get $pin x]
}
dict for {net column} $columns {
    foreach band [dict get $column bands] { widen $band $net [dict get $column x] }
}

# run the supplies to both sides of their ring, the inputs and clock to the centre
foreach band {SD1 SD3 SD4 SD5} {
    foreach net {VDD VSS} {
        if {[dict exists $intervals $band $net]} {
            widen $band $net $ring_left
            widen $band $net $ring_right
        }
    }
}
widen G1 INP [expr {$axis - $crossing_half}]
widen G1 INN [expr {$axis - $crossing_half}]
widen G45 CLKC $axis

# The input pair is the one row that is not mirror symmetric. Its input tracks
# cross the whole comparator and its drain tracks run between both drain
# columns, so that DIP and DIN cross the same wires. The clock input crosses
# the whole comparator too, because it couples into OUTP and OUTN just when
# the latch starts to decide.
widen G1 INP [expr {$ring_left + 0.6}]
widen G45 CLKC [expr {$ring_left + 0.6}]
foreach {band a b} {G1 INP INN SD1 DIP DIN} {
    lassign [dict get $intervals $band $a] low_a high_a
    lassign [dict get $intervals $band $b] low_b high_b
    set span [list [expr {min($low_a, $low_b)}] [expr {max($high_a, $high_b)}]]
    dict set intervals $band $a $span
    dict set intervals $band $b $span
}

# Track order of the bands around the latch, bottom to top. Nets on one track
# are mirror pairs. A net listed twice gets two tracks, so that DIP and DIN (or
# OUTP and OUTN) have the same neighbours on both sides. DIN runs below DIP,
# because the other order left about 1 mV of systematic offset in each
# comparator (offset bench without mismatch, tt).
set track_order [dict create \
    SD1 {VSS TAIL DIN DIP TAIL} \
    G1 {CLK INP INN CLK} \
    SD2 {{OUTN OUTP} {DIP DIN}} \
    G23 {CLK OUTP OUTN CLK} \
    SD3 {{OUTN OUTP} {DIP DIN} VDD} \
    G45 {{OUTN OUTP} {BUFN_MID BUFP_MID} {SET RESET} Q QB CLOCK_MID CLKC}]

# assign tracks, in the given order or packed from the left edge
set track_of [dict create]
set track_count [dict create]
foreach band {SD1 G1 SD2 G23 SD3 SD4 G45 SD5} {
    set nets {}
    if {[dict exists $intervals $band]} { set nets [dict keys [dict get $intervals $band]] }
    if {[dict exists $track_order $band]} {
        set order [dict get $track_order $band]
        set indices [dict create]
        for {set t 0} {$t < [llength $order]} {incr t} {
            foreach net [lindex $order $t] {
                if {$net ni $nets} { error "band $band: $net has no pin" }
                dict lappend indices $net $t
            }
        }
        foreach net $nets {
            if {![dict exists $indices $net]} { error "band $band: $net has no track" }
        }
        foreach entry $order {
            set spans {}
            foreach net $entry { lappend spans [dict get $intervals $band $net] }
            set spans [lsort -real -index 0 $spans]
            for {set i 1} {$i < [llength $spans]} {incr i} {
                if {[lindex $spans $i 0] - [lindex $spans [expr {$i - 1}] 1] < 0.7} {
                    error "band $band: nets $entry overlap on one track"
                }
            }
        }
        dict set track_of $band $indices
        dict set track_count $band [llength $order]
        continue
    }
    set list {}
    foreach net $nets { lappend list [list $net {*}[dict get $intervals $band $net]] }
    set ends {}
    foreach item [lsort -real -index 1 $list] {
        lassign $item net low high
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.7 < $low} { set chosen $t; break }
        }
        if {$chosen < 0} { set chosen [llength $ends]; lappend ends $high } else { lset ends $chosen $high }
        dict set track_of $band $net [list $chosen]
    }
    dict set track_count $band [expr {max([llength $ends], 1)}]
}

# ---------------------------------------------------------------------------
# Vertical placement of bands, rows and rings
# ---------------------------------------------------------------------------

# clearances from a diffusion edge to the nearest track and to a ring
set sd_clear 0.4
proc gate_clear {type} {
    if {$type eq "p"} { return 0.77 }
    return 0.725
}
proc ring_clear {type} {
    if {$type eq "p"} { return 0.97 }
    return 0.925
}
set well_step 0.9

set track_y [dict create]
proc set_tracks {band first} {
    global track_y track_count track_pitch
    set ys {}
    for {set t 0} {$t < [dict get $track_count $band]} {incr t} {
        lappend ys [on_grid [expr {$first + $t * $track_pitch}]]
    }
    dict set track_y $band $ys
    return [lindex $ys end]
}
proc height_of {row} {
    global row_info
    return [dict get $row_info $row height]
}
proc set_edge {row value} {
    global row_info
    dict set row_info $row edge [on_grid $value]
    return [on_grid $value]
}
proc shared_gap {band lower upper} {
    global track_count track_pitch well_step
    set n [dict get $track_count $band]
    return [max_of [list [expr {[gate_clear $lower] + [gate_clear $upper] + ($n - 1) * $track_pitch}] \
        [expr {[ring_clear $lower] + $well_step + [ring_clear $upper]}]]]
}

set ring_y [dict create p1_bottom 0.0]

# stack the input pair and latch NMOS
set top [set_tracks SD1 0.7]
set r1_top [set_edge R1 [expr {$top + $sd_clear + [height_of R1]}]]
set top [set_tracks G1 [expr {$r1_top + [gate_clear n]}]]
set top [set_tracks SD2 [expr {$top + $track_pitch}]]
set r2_top [set_edge R2 [expr {$top + $sd_clear + [height_of R2]}]]

# stack the latch gates, with the well edge inside their band
set_tracks G23 [expr {$r2_top + [gate_clear n]}]
set r3_bottom [set_edge R3 [expr {$r2_top + [shared_gap G23 n p]}]]
dict set ring_y p1_top [expr {$r2_top + [ring_clear n]}]
dict set ring_y n_bottom [expr {[dict get $ring_y p1_top] + $well_step}]

# stack the latch PMOS, precharge and logic PMOS
set top [set_tracks SD3 [expr {$r3_bottom + [height_of R3] + $sd_clear}]]
set top [set_tracks SD4 [expr {$top + $track_pitch}]]
set r4_top [set_edge R4 [expr {$top + $sd_clear + [height_of R4]}]]

# stack the logic gates, with the other well edge inside their band
set_tracks G45 [expr {$r4_top + [gate_clear p]}]
set r5_bottom [set_edge R5 [expr {$r4_top + [shared_gap G45 p n]}]]
dict set ring_y n_top [expr {$r4_top + [ring_clear p]}]
dict set ring_y p2_bottom [expr {[dict get $ring_y n_top] + $well_step}]

# stack the logic NMOS
set top [set_tracks SD5 [expr {$r5_bottom + [height_of R5] + $sd_clear}]]
dict set ring_y p2_top [expr {$top + 0.7}]
foreach key [dict keys $ring_y] { dict set ring_y $key [on_grid [dict get $ring_y $key]] }

# y of every track of a net in a band
proc tracks {band net} {
    global track_y track_of
    set ys {}
    foreach t [dict get $track_of $band $net] { lappend ys [lindex [dict get $track_y $band] $t] }
    return $ys
}

proc track {band net} {
    return [lindex [tracks $band $net] 0]
}

# track that a riser reaches when it leaves its row upwards (1) or downwards (-1)
proc far_track {band net direction} {
    set ys [tracks $band $net]
    if {$direction > 0} { return [max_of $ys] }
    return [min_of $ys]
}

# diffusion box of a device
proc device_box {device} {
    global row_info
    set row [dict get $device row]
    set edge [dict get $row_info $row edge]
    set half [expr {[dict get $device model width] / 2.0}]
    set x [dict get $device x]
    if {[dict get $row_info $row gates] eq "up"} {
        set y0 [expr {$edge - [dict get $device w]}]; set y1 $edge
    } else {
        set y0 $edge; set y1 [expr {$edge + [dict get $device w]}]
    }
    return [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
}

# ---------------------------------------------------------------------------
# Shapes of the plan: risers, vias, tracks and columns
# ---------------------------------------------------------------------------

proc shape {layer x0 y0 x1 y1} {
    global shapes
    lappend shapes [list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc via1_at {x y} {
    shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    shape metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    shape metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    shape metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    shape metal3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
}

# stop on risers of different nets that would touch
proc check_risers {band risers} {
    foreach a $risers {
        lassign $a net_a x_a y0_a y1_a
        foreach b $risers {
            lassign $b net_b x_b y0_b y1_b
            if {$net_a eq $net_b} { continue }
            if {abs($x_a - $x_b) < 0.41 && $y0_a < $y1_b + 0.33 && $y0_b < $y1_a + 0.33} {
                error "band $band: risers of $net_a and $net_b clash near x = $x_a"
            }
        }
    }
}

set risers [dict create]
foreach device $devices {
    set row [dict get $device row]
    set gates_up [expr {[dict get $row_info $row gates] eq "up"}]
    lassign [device_box $device] x0 y0 x1 y1
    set model [dict get $device model]
    set nf [dict get $device nf]
    set sd_band [dict get $row_info $row sd_band]
    set gate_band [dict get $row_info $row gate_band]
    if {$gates_up} {
        set gate_y [expr {$y1 + [dict get $model poly_contact]}]
        set stripe_end $y0
        set direction -1
    } else {
        set gate_y [expr {$y0 - [dict get $model poly_contact]}]
        set stripe_end $y1
        set direction 1
    }
    set gate_half [dict get $model gate_half]

    # run the stripes to their tracks
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex [dict get $device stripes] $k]
        set x [stripe_x $device $k]
        set y [far_track $sd_band $net $direction]
        shape metal1 [expr {$x - 0.115}] $stripe_end [expr {$x + 0.115}] $y
        foreach y_via [tracks $sd_band $net] { via1_at $x $y_via }
        dict lappend risers $sd_band [list $net $x [expr {min($stripe_end, $y)}] [expr {max($stripe_end, $y)}]]
    }

    # join the gate contacts of each group and run it to its track
    foreach group [dict get $device gates] {
        lassign $group net first last
        if {$net eq "TIE"} {
            if {$first == 0} { set k 0 } else { set k $nf }
            set stripe [stripe_x $device $k]
            shape metal1 $stripe [expr {$gate_y - 0.115}] [finger_x $device $first] [expr {$gate_y + 0.115}]
            if {$gates_up} {
                shape metal1 [expr {$stripe - 0.115}] [expr {$y1 - 0.2}] [expr {$stripe + 0.115}] [expr {$gate_y + 0.115}]
            } else {
                shape metal1 [expr {$stripe - 0.115}] [expr {$gate_y - 0.115}] [expr {$stripe + 0.115}] [expr {$y0 + 0.2}]
            }
            continue
        }
        set left [expr {[finger_x $device $first] - $gate_half}]
        set right [expr {[finger_x $device $last] + $gate_half}]
        shape metal1 $left [expr {$gate_y - 0.115}] $right [expr {$gate_y + 0.115}]
        set x [expr {([finger_x $device $first] + [finger_x $device $last]) / 2.0}]
        set y [far_track $gate_band $net [expr {-$direction}]]
        shape metal1 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] $y
        foreach y_via [tracks $gate_band $net] { via1_at $x $y_via }
        dict lappend risers $gate_band [list $net $x [expr {min($gate_y, $y)}] [expr {max($gate_y, $y)}]]
    }
}
dict for {band list} $risers { check_risers $band $list }

# draw the tracks
dict for {band nets} $intervals {
    dict for {net span} $nets {
        lassign $span low high
        foreach y [tracks $band $net] {
            shape metal2 [expr {$low - 0.19}] [expr {$y - 0.14}] [expr {$high + 0.19}] [expr {$y + 0.14}]
        }
    }
}

# land the supply tracks on the rings
foreach band {SD1 SD3 SD4 SD5} {
    foreach net {VDD VSS} {
        if {[dict exists $intervals $band $net]} {
            via1_at $ring_left [track $band $net]
            via1_at $ring_right [track $band $net]
        }
    }
}

# draw the columns
dict for {net column} $columns {
    set x [dict get $column x]
    set ys {}
    foreach band [dict get $column bands] {
        foreach y [tracks $band $net] {
            lappend ys $y
            via2_at $x $y
        }
    }
    shape metal3 [expr {$x - 0.17}] [expr {[min_of $ys] - 0.19}] [expr {$x + 0.17}] [expr {[max_of $ys] + 0.19}]
    dict set columns $net middle [expr {([min_of $ys] + [max_of $ys]) / 2.0}]
}

# p-tap rings around both NMOS regions, n-tap ring in the well
set rings [list \
    [list p $ring_left [dict get $ring_y p1_bottom] $ring_right [dict get $ring_y p1_top]] \
    [list n $ring_left [dict get $ring_y n_bottom] $ring_right [dict get $ring_y n_top]] \
    [list p $ring_left [dict get $ring_y p2_bottom] $ring_right [dict get $ring_y p2_top]]]

# ---------------------------------------------------------------------------
# Drawing: the plan is painted once for each comparator
# ---------------------------------------------------------------------------

set side 1
set origin 0.0

proc to_x {x} {
    global side origin
    return [expr {$origin + $side * $x}]
}

proc paint_box {layer x0 y0 x1 y1} {
    set a [on_grid [to_x $x0]]
    set b [on_grid [to_x $x1]]
    if {$a > $b} { lassign [list $a $b] b a }
    box values ${a}um [on_grid $y0]um ${b}um [on_grid $y1]um
    paint $layer
}

proc place_device {device prefix} {
    global row_info
    set row [dict get $device row]
    set name ${prefix}_[dict get $device name]
    if {[dict get $row_info $row gates] eq "up"} { set topc 1; set botc 0 } else { set topc 0; set botc 1 }
    if {[dict get $device type] eq "n"} {
        set generator sky130::sky130_fd_pr__nfet_01v8; set diffusion ndiff
    } else {
        set generator sky130::sky130_fd_pr__pfet_01v8; set diffusion pdiff
    }
    box values 0 0 0 0
    magic::gencell $generator $name w [dict get $device w] l [dict get $device l] \
        nf [dict get $device nf] guard 0 topc $topc botc $botc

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
    load cmp_pair
    set width [expr {([lindex $diffusion_box 2] - [lindex $diffusion_box 0]) * 0.005}]
    set height [expr {([lindex $diffusion_box 3] - [lindex $diffusion_box 1]) * 0.005}]
    if {abs($width - [dict get $device model width]) > 0.003 || abs($height - [dict get $device w]) > 0.003} {
        error "$name: generated diffusion $width x $height, expected [dict get $device model width] x [dict get $device w]"
    }

    # move the instance onto its planned diffusion
    lassign [device_box $device] x0 y0 x1 y1
    set centre_x [expr {(([lindex $diffusion_box 0] + [lindex $diffusion_box 2]) / 2.0 - [lindex $own 0]) * 0.005}]
    set centre_y [expr {(([lindex $diffusion_box 1] + [lindex $diffusion_box 3]) / 2.0 - [lindex $own 1]) * 0.005}]
    set llx [on_grid [expr {[to_x [expr {($x0 + $x1) / 2.0}]] - $centre_x}]]
    set lly [on_grid [expr {($y0 + $y1) / 2.0 - $centre_y}]]
    select cell $name
    move to ${llx}um ${lly}um
    select clear
}

proc draw_ring {kind x0 y0 x1 y1} {
    set a [on_grid [to_x $x0]]
    set b [on_grid [to_x $x1]]
    if {$a > $b} { lassign [list $a $b] b a }
    box values ${a}um ${y0}um ${b}um ${y1}um
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }

    # add met1 on both vertical sides for the supply tracks
    foreach x [list $a $b] {
        box values [expr {$x - 0.085}]um [expr {$y0 + 0.3}]um [expr {$x + 0.085}]um [expr {$y1 - 0.3}]um
        sky130::mcon_draw vert
    }
}

proc draw_comparator {suffix} {
    global devices shapes rings columns sensitive_nets
    puts "cmp_pair: placing the devices of comparator $suffix"
    foreach device $devices { place_device $device x[string tolower $suffix] }

    puts "cmp_pair: routing comparator $suffix"
    foreach item $shapes { paint_box {*}$item }
    foreach ring $rings { draw_ring {*}$ring }

    # label the struck nets and the comparator's own clock
    foreach net [concat $sensitive_nets CLK] {
        set x [dict get $columns $net x]
        set y [dict get $columns $net middle]
        paint_box metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        label $net$suffix c metal3
    }
}

set side 1
set origin [expr {-$axis}]
draw_comparator A
set side -1
set origin $axis
draw_comparator B

# ---------------------------------------------------------------------------
# Centre: crossed inputs, supply bridges and ports
# ---------------------------------------------------------------------------

puts "cmp_pair: drawing the centre"
set side 1
set origin 0.0
set e $crossing_half
set y_inp [track G1 INP]
set y_inn [track G1 INN]
set y_low [expr {min($y_inp, $y_inn)}]
set y_high [expr {max($y_inp, $y_inn)}]
set ring_inner [expr {$axis - $ring_right}]

# cross TOPN on met2: A's INN track to B's INP track
paint_box metal2 [expr {-$e - 0.19}] [expr {$y_inn - 0.14}] 0.14 [expr {$y_inn + 0.14}]
paint_box metal2 -0.14 [expr {$y_low - 0.14}] 0.14 [expr {$y_high + 0.14}]
paint_box metal2 -0.14 [expr {$y_inp - 0.14}] [expr {$e + 0.19}] [expr {$y_inp + 0.14}]

# cross TOPP on met3: A's INP track to B's INN track
foreach {x y} [list [expr {-$e}] $y_inp $e $y_inn] {
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
}
paint_box metal3 [expr {-$e - 0.17}] [expr {$y_inp - 0.19}] 0.17 [expr {$y_inp + 0.19}]
paint_box metal3 -0.17 [expr {$y_low - 0.19}] 0.17 [expr {$y_high + 0.19}]
paint_box metal3 -0.17 [expr {$y_inn - 0.19}] [expr {$e + 0.17}] [expr {$y_inn + 0.19}]

# bridge the rings of A and B
set bridge_y [dict create]
foreach {net y} [list \
    VSS [expr {[dict get $row_info R2 edge] - [height_of R2] / 2.0}] \
    VDD [expr {([dict get $ring_y n_bottom] + [dict get $ring_y n_top]) / 2.0}] \
    VSS [expr {([dict get $ring_y p2_bottom] + [dict get $ring_y p2_top]) / 2.0}]] {
    set y [on_grid $y]
    paint_box metal1 [expr {-$ring_inner}] [expr {$y - 0.25}] $ring_inner [expr {$y + 0.25}]
    dict lappend bridge_y $net $y
}

# join both VSS bridges on met3, either side of the crossing
set vss_x [expr {$e + 0.9}]
lassign [dict get $bridge_y VSS] y_first y_second
foreach x [list [expr {-$vss_x}] $vss_x] {
    foreach y [list $y_first $y_second] {
        paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        paint_box metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
        paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    paint_box metal3 [expr {$x - 0.17}] [expr {$y_first - 0.19}] [expr {$x + 0.17}] [expr {$y_second + 0.19}]
}

# label the ports in the schematic's order
proc port_label {name layer x y half index} {
    box values [on_grid [expr {$x - $half}]]um [on_grid [expr {$y - $half}]]um \
        [on_grid [expr {$x + $half}]]um [on_grid [expr {$y + $half}]]um
    label $name c $layer
    port make $index
}
set y_middle [expr {($y_low + $y_high) / 2.0}]
port_label VDD metal1 0.0 [dict get $bridge_y VDD] 0.25 1
port_label VSS metal1 0.0 $y_first 0.25 2
port_label CLKC metal2 0.0 [track G45 CLKC] 0.14 3
port_label TOPP metal3 0.0 $y_middle 0.1 4
port_label TOPN metal2 0.0 $y_middle 0.1 5

# B drives its latch from the other buffer, so DB is the net that A calls QB
foreach {name net index sign} {DA Q 6 -1 DB QB 7 1} {
    set x [expr {$sign * ($axis - [dict get $columns $net x])}]
    port_label $name metal3 $x [dict get $columns $net middle] 0.17 $index
}

# ---------------------------------------------------------------------------
# Figures and output
# ---------------------------------------------------------------------------

select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {($x1 - $x0) * 0.005}]
set height [expr {($y1 - $y0) * 0.005}]
set spacing [expr {2.0 * ($axis - $sensitive_edge)}]
puts [format "cmp_pair: cell %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
puts [format "cmp_pair: sensitive nodes of A and B at least %.2f um apart" $spacing]
if {$spacing < $sensitive_spacing - 0.001} { error "sensitive nodes closer than $sensitive_spacing um" }

file mkdir [file dirname $gds_file]
gds write $gds_file
puts "cmp_pair: wrote $gds_file"
quit -noprompt
