# ============================================================================
# ilot_cp.tcl  --  charge pump layout from the kit's device generators
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ilot_cp.tcl

units microns
snap internal
drc off
set out build/gds

# ----------------------------------------------------------------------------
# Wiring pitches, array and capacitor sizes
# ----------------------------------------------------------------------------
set track_pitch  0.7
set pin_width    0.26
set trunk_pitch  0.8
set element_gap  1.0
set channel_gap  0.6
set strap_gap    2.1
set array_rows   13
set array_cols   17

# Side of the square source-node capacitors (14 for about 300 fF), or 0
# to leave them out.  The drive of ilot_cp_drv does not switch fully, and
# partly switched pairs settle through these capacitors, so they are out.
set source_cap   0

# ----------------------------------------------------------------------------
# Small helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# square via of the given layer centred on x y
proc via {layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a port index above zero makes the label a port
proc label_net {net layer x y {is_port 0}} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net n $layer
    if {$is_port} {
        port make $is_port
    }
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# Each generated cell is kept with its bounding box and pin offsets.  A MOS
# cell has its gates at the top (botc 0) and bare Metal1 on every contact.
array set cell_info {}

proc mos_cell {type w l nf joined} {
    global cell_info
    set key "mos $type $w $l $nf $joined"
    if {[info exists cell_info($key)]} {
        return $key
    }
    set generator [expr {$type eq "p" ? "sg13g2::sg13_lv_pmos" : "sg13g2::sg13_lv_nmos"}]
    set name [magic::gencell_makecell $generator w $w l $l nf $nf m 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates $joined guard 0]
    load $name
    select top cell
    set bbox [box values]
    if {$nf == 1} {
        findlabel D
        set first [box values]
        findlabel S
        set second [box values]
    } else {
        findlabel D0
        set first [box values]
        findlabel S1
        set second [box values]
    }
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set contacts {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend contacts [list [expr {[lindex $first 0] + $i * $pitch}] [lindex $first 1]]
    }

    # gate pads sit over each finger, between two contacts
    set gates {}
    set gate_label [expr {($joined || $nf == 1) ? "G" : "G0"}]
    findlabel $gate_label
    set gate_y [lindex [box values] 1]
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [list [expr {[lindex $first 0] + ($i + 0.5) * $pitch}] $gate_y]
    }
    set cell_info($key) [list $name $bbox $contacts $gates $pitch]
    return $key
}

proc res_cell {w l} {
    global cell_info
    set key "res $w $l"
    if {[info exists cell_info($key)]} {
        return $key
    }
    set name [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 \
        guard 0 bar 0 vias 0 full_metal 1]
    load $name
    select top cell
    set bbox [box values]
    findlabel R1
    set top [lrange [box values] 0 1]
    findlabel R2
    set bottom [lrange [box values] 0 1]
    set cell_info($key) [list $name $bbox [list $top $bottom] {} 0]
    return $key
}

proc cap_cell {w l} {
    global cell_info
    set key "cap $w $l"
    if {[info exists cell_info($key)]} {
        return $key
    }
    set name [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    load $name
    select top cell
    set cell_info($key) [list $name [box values] {} {} 0]
    return $key
}

# place a cell with its bounding box's lower left at x y
proc place {key x y} {
    global cell_info top
    load $top
    set name [lindex $cell_info($key) 0]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# An element is one of
#   mos TYPE W L NF GATES CONTACTS   (GATES one net, or one net per finger)
#   res W L TOP BOTTOM
#   tap                              (a tie column as tall as the row)
# Contacts and bottom pins drop in Metal1 to their net's Metal2 track below
# the row; gates and top pins rise to tracks above it.  A supply pin above the
# row goes straight to the tap stripe that closes the row.  Elements joined
# with "abut" share their end contacts.
set rows {}
set net_channels [dict create]

proc note_channel {net channel} {
    global net_channels
    if {![dict exists $net_channels $net] || [lsearch [dict get $net_channels $net] $channel] < 0} {
        dict lappend net_channels $net $channel
    }
}

# drive nets that move together, from the drive's phase table
proc drive_phase {net} {
    global drive_phase_of
    if {[info exists drive_phase_of($net)]} {
        return $drive_phase_of($net)
    }
    return 2
}

# Track order in a channel.  vctrl and vdum would otherwise run to the
# trunks side by side, and two drive nets of opposite phase on neighbouring
# tracks double their load, so each pair is kept at opposite ends of the
# channel with a static net or a free track between.
proc part_nets {nets} {
    set groups [dict create 0 {} 1 {} 2 {} 3 {} 4 {}]
    foreach net $nets {
        if {$net eq "vctrl"} {
            set group 0
        } elseif {$net eq "vdum"} {
            set group 4
        } else {
            set group [drive_phase $net]
        }
        dict lappend groups $group $net
    }
    set middle [dict get $groups 2]
    set opposed [expr {([llength [dict get $groups 0]] && [llength [dict get $groups 4]]) || \
        ([llength [dict get $groups 1]] && [llength [dict get $groups 3]])}]
    if {$opposed && [llength $middle] == 0} {
        set middle [list ""]
    }
    return [concat [dict get $groups 0] [dict get $groups 1] $middle \
        [dict get $groups 3] [dict get $groups 4]]
}

# lays out the elements of one row from y and returns the row's top
proc draw_row {name type y elements} {
    global cell_info rows track_pitch pin_width element_gap channel_gap
    set supply [expr {$type eq "p" ? "vdd" : "vss"}]

    # cells and pins
    set placed {}
    set height 0
    foreach element $elements {
        set kind [lindex $element 0]
        if {$kind in {mos abut}} {
            lassign $element kind mtype w l nf gates contacts
            set joined [expr {[llength $gates] == 1}]
            set key [mos_cell $mtype $w $l $nf $joined]
        } elseif {$kind eq "tap"} {
            lappend placed [list $element {}]
            continue
        } else {
            lassign $element kind w l top_net bottom_net
            set key [res_cell $w $l]
        }
        set bbox [lindex $cell_info($key) 1]
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
        lappend placed [list $element $key]
    }

    # channel nets in order of appearance
    set below {}
    set above {}
    foreach item $placed {
        set element [lindex $item 0]
        if {[lindex $element 0] eq "tap"} {
            continue
        } elseif {[lindex $element 0] eq "res"} {
            set down [list [lindex $element 4]]
            set up [list [lindex $element 3]]
        } else {
            set down [lindex $element 6]
            set up [lindex $element 5]
        }
        foreach net $down {
            if {$net ne "-" && [lsearch $below $net] < 0} { lappend below $net }
        }
        foreach net $up {
            if {$net ne $supply && [lsearch $above $net] < 0} { lappend above $net }
        }
    }

    set below [part_nets $below]
    set above [part_nets $above]

    # vertical plan; rows of tall devices get a second tap stripe below, to
    # keep every diffusion within 20 um of a tie (LU.a, LU.b)
    set low_stripe [expr {$height > 10.0}]
    set bottom_track [expr {$y + $channel_gap + $low_stripe * 1.4}]
    set cells_y [expr {$bottom_track + [llength $below] * $track_pitch + $channel_gap}]
    set top_track [expr {$cells_y + $height + $channel_gap + 0.4}]
    set stripe_y [expr {$top_track + [llength $above] * $track_pitch + $channel_gap + 0.2}]
    set row_top [expr {$stripe_y + 1.6}]

    # place cells
    load [set ::top]
    set x 0.0
    set previous_abut 0
    set pins {}
    set right 0.0
    foreach item $placed {
        lassign $item element key
        set kind [lindex $element 0]
        if {$kind eq "tap"} {
            # a tie column beside devices taller than the stripes can serve
            set tap [expr {$type eq "p" ? "nsd" : "psd"}]
            set tap_contact [expr {$type eq "p" ? "nsc" : "psc"}]
            rect $tap $x $cells_y [expr {$x + 0.6}] [expr {$cells_y + $height}]
            rect $tap_contact [expr {$x + 0.15}] [expr {$cells_y + 0.2}] [expr {$x + 0.45}] [expr {$cells_y + $height - 0.2}]
            rect metal1 [expr {$x + 0.1}] [expr {$cells_y + 0.1}] [expr {$x + 0.5}] [expr {$cells_y + $height - 0.1}]
            lappend pins [list [expr {$x + 0.3}] [expr {$cells_y + $height - 0.3}] up $supply]
            set right [expr {max($right, $x + 0.6)}]
            set x [expr {$x + 0.6 + $element_gap}]
            set previous_abut 0
            continue
        }
        lassign $cell_info($key) cell bbox contacts gates pitch
        if {$kind eq "abut" && $previous_abut} {
            # end contacts coincide with the previous cell's
            set origin_x [expr {$last_end_x - [lindex $contacts 0 0]}]
            set origin_y [expr {$last_end_y - [lindex $contacts 0 1]}]
        } else {
            set origin_x [expr {$x - [lindex $bbox 0]}]
            set origin_y [expr {$cells_y - [lindex $bbox 1]}]
        }
        place $key [expr {$origin_x + [lindex $bbox 0]}] [expr {$origin_y + [lindex $bbox 1]}]
        set right [expr {max($right, $origin_x + [lindex $bbox 2])}]
        if {$kind eq "res"} {
            lassign $contacts top bottom
            lappend pins [list [expr {$origin_x + [lindex $top 0]}] [expr {$origin_y + [lindex $top 1]}] up [lindex $element 3]]
            lappend pins [list [expr {$origin_x + [lindex $bottom 0]}] [expr {$origin_y + [lindex $bottom 1]}] down [lindex $element 4]]
        } else {
            set nets [lindex $element 6]
            foreach contact $contacts net $nets {
                if {$net eq "-"} { continue }
                lappend pins [list [expr {$origin_x + [lindex $contact 0]}] [expr {$origin_y + [lindex $contact 1]}] down $net]
            }
            set gate_nets [lindex $element 5]
            if {[llength $gate_nets] == 1} {
                set gate [lindex $gates [expr {[llength $gates] / 2}]]
                lappend pins [list [expr {$origin_x + [lindex $gate 0]}] [expr {$origin_y + [lindex $gate 1]}] up $gate_nets]
            } else {
                foreach gate $gates net $gate_nets {
                    lappend pins [list [expr {$origin_x + [lindex $gate 0]}] [expr {$origin_y + [lindex $gate 1]}] up $net]
                }
            }
        }
        set previous_abut [expr {$kind eq "abut"}]
        set last_end_x [expr {$origin_x + [lindex $contacts end 0]}]
        set last_end_y [expr {$origin_y + [lindex $contacts end 1]}]
        set x [expr {$origin_x + [lindex $bbox 2] + $element_gap}]
        if {$previous_abut} {
            set x [expr {$origin_x + [lindex $bbox 2]}]
        }
    }
    load [set ::top]

    # drops and rises in Metal1, vias onto the tracks
    set half [expr {$pin_width / 2.0}]
    set spans [dict create]
    foreach pin $pins {
        lassign $pin px py side net
        if {$side eq "down"} {
            set index [lsearch $below $net]
            set ty [expr {$bottom_track + ($index + 0.5) * $track_pitch}]
            rect metal1 [expr {$px - $half}] [expr {$ty - 0.15}] [expr {$px + $half}] $py
            rect via1 [expr {$px - $half}] [expr {$ty - 0.15}] [expr {$px + $half}] [expr {$ty + 0.15}]
            set channel "$name.below.$index"
        } elseif {$net eq $supply} {
            set ty [expr {$stripe_y + 0.3}]
            rect metal1 [expr {$px - $half}] $py [expr {$px + $half}] $ty
            continue
        } else {
            set index [lsearch $above $net]
            set ty [expr {$top_track + ($index + 0.5) * $track_pitch}]
            rect metal1 [expr {$px - $half}] $py [expr {$px + $half}] [expr {$ty + 0.15}]
            rect via1 [expr {$px - $half}] [expr {$ty - 0.15}] [expr {$px + $half}] [expr {$ty + 0.15}]
            set channel "$name.above.$index"
        }
        if {[dict exists $spans $channel]} {
            lassign [dict get $spans $channel] a b
            dict set spans $channel [list [expr {min($a, $px)}] [expr {max($b, $px)}] $ty $net]
        } else {
            dict set spans $channel [list $px $px $ty $net]
        }
    }

    # tap stripe, with the well over the row for PMOS
    set tap [expr {$type eq "p" ? "nsd" : "psd"}]
    set tap_contact [expr {$type eq "p" ? "nsc" : "psc"}]
    set stripes [list stripe $stripe_y]
    set well_bottom [expr {$cells_y - 0.3}]
    if {$low_stripe} {
        lappend stripes stripe_low [expr {$y + $channel_gap}]
        set well_bottom [expr {$y + $channel_gap - 0.4}]
    }
    foreach {suffix sy} $stripes {
        rect $tap -0.5 $sy [expr {$right + 0.5}] [expr {$sy + 0.6}]
        rect $tap_contact -0.3 [expr {$sy + 0.15}] [expr {$right + 0.3}] [expr {$sy + 0.45}]
        rect metal1 -0.3 [expr {$sy + 0.1}] [expr {$right + 0.3}] [expr {$sy + 0.5}]
        dict set spans "$name.$suffix" [list -0.3 $right [expr {$sy + 0.3}] $supply]
    }
    if {$type eq "p"} {
        rect nwell -1.0 $well_bottom [expr {$right + 1.0}] [expr {$stripe_y + 1.0}]
    }

    dict for {channel span} $spans {
        note_channel [lindex $span 3] $channel
    }
    lappend rows [list $name $spans $right]
    puts [format "row %-12s y %7.2f to %7.2f, %6.2f wide" $name $y $row_top $right]
    return $row_top
}

# ----------------------------------------------------------------------------
# Common-centroid PMOS array
# ----------------------------------------------------------------------------
# Cells are pairs of 0.5u/4u fingers around a shared drain, sources outside.
# Every pair and its point mirror carry the same device, so each centroid
# sits at the array's centre.  The DAC bits take the middle, then the UP
# source, the UP reference and the buffer's tail share the rest in
# proportion, and the spare cells go to the outside.
proc array_cells {rows cols counts} {
    set centre_r [expr {($rows - 1) / 2.0}]
    set centre_c [expr {($cols - 1) / 2.0}]
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mirror [expr {($rows - 1 - $r) * $cols + ($cols - 1 - $c)}]
            set index [expr {$r * $cols + $c}]
            if {$index > $mirror} { continue }
            set distance [expr {hypot(($r - $centre_r) * 1.2, $c - $centre_c)}]
            lappend cells [list $distance $index $mirror]
        }
    }
    set cells [lsort -real -index 0 $cells]
    array set owner {}

    # centre cell, then the bits outward
    set queue $cells
    foreach {device pairs} $counts {
        if {$device ni {bit1 bit0 bit2 bit3 bit4}} { continue }
        set left $pairs
        while {$left > 0} {
            lassign [lindex $queue 0] distance index mirror
            set queue [lrange $queue 1 end]
            if {$index == $mirror} {
                set owner($index) $device
                incr left -1
            } elseif {$left == 1} {
                # a lone pair shares its mirror cell with a spare
                set owner($index) $device
                set owner($mirror) spare
                incr left -1
            } else {
                set owner($index) $device
                set owner($mirror) $device
                incr left -2
            }
        }
    }

    # large devices in proportion
    set big {}
    set total 0
    foreach {device pairs} $counts {
        if {$device in {bit1 bit0 bit2 bit3 bit4}} { continue }
        lappend big $device [expr {$pairs / 2}]
        incr total [expr {$pairs / 2}]
    }
    array set given {}
    foreach {device half} $big { set given($device) 0 }
    set step 0
    foreach cell $queue {
        lassign $cell distance index mirror
        if {$step >= $total} {
            set owner($index) spare
            set owner($mirror) spare
            continue
        }
        incr step
        set best ""
        set best_lag -1e9
        foreach {device half} $big {
            if {$given($device) >= $half} { continue }
            set lag [expr {$step * double($half) / $total - $given($device)}]
            if {$lag > $best_lag} {
                set best_lag $lag
                set best $device
            }
        }
        incr given($best)
        set owner($index) $best
        set owner($mirror) $best
    }
    return [array get owner]
}

proc pmos_array {y} {
    global array_rows array_cols
    set drains {up nu ref yref tail xamp.tp bit4 db4 bit3 db3 bit2 db2 bit1 db1 bit0 db0}
    set counts {bit1 1 bit0 1 bit2 2 bit3 4 bit4 8 up 92 ref 50 tail 60}
    array set owner [array_cells $array_rows $array_cols $counts]
    set letters {up U ref R tail T bit4 4 bit3 3 bit2 2 bit1 1 bit0 0 spare .}
    for {set r [expr {$array_rows - 1}]} {$r >= 0} {incr r -1} {
        set line ""
        for {set c 0} {$c < $array_cols} {incr c} {
            append line [dict get $letters $owner([expr {$r * $array_cols + $c}])]
        }
        puts "array row [format %2d $r]: .$line."
    }
    for {set r 0} {$r < $array_rows} {incr r} {
        set elements {}
        lappend elements {abut p 0.5 4 2 {vdd vdd} {vdd vdd vdd}}
        for {set c 0} {$c < $array_cols} {incr c} {
            set device $owner([expr {$r * $array_cols + $c}])
            if {$device eq "spare"} {
                lappend elements {abut p 0.5 4 2 {vdd vdd} {vdd vdd vdd}}
            } elseif {$device eq "bit0"} {
                lappend elements {abut p 0.5 4 2 {pbias vdd} {vdd db0 vdd}}
            } else {
                set drain [dict get $drains $device]
                lappend elements [list abut p 0.5 4 2 pbias [list vdd $drain vdd]]
            }
        }
        lappend elements {abut p 0.5 4 2 {vdd vdd} {vdd vdd vdd}}
        set y [draw_row "parray$r" p $y $elements]
    }
    return $y
}

# ----------------------------------------------------------------------------
# Drive of one steering pair
# ----------------------------------------------------------------------------
source layout/ilot_cp_drv.tcl

# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
set top ilot_cp
load $top

# drive instances, nets as on their schematic lines
drive_instance xdrv_up {vdd vss up_p up_n gupd gupo vdd nbdrv}
drive_instance xdrv_dn {vdd vss dn_p dn_n gdno gdnd vss nbdrv}

set y 0.0

# NMOS array: reference diode, DN sink and UP reference, dummies outside
set unit_n {5 4 2}
set dummy_n [list abut n {*}$unit_n {vss vss} {vss vss vss}]
proc npair {drain} {
    return [list abut n 5 4 2 ibias [list vss $drain vss]]
}
set y [draw_row narray n $y [list $dummy_n [npair ibias] [npair nd] [npair zref] \
    [npair nd] [npair ibias] $dummy_n]]

# steering pair and DN cascode at the left, under their drive, then the
# cascode references, the drive bias leg and the code inverters
set y [draw_row nmisc n $y [list \
    [list mos n 0.5 0.13 4 {gdno gdnd gdnd gdno} {vctrl ns vdum ns vctrl}] \
    [list mos n 8 0.4 1 vcn {ns nd}] \
    [list mos n 5 4 2 ibias {vss vcp vss}] \
    [list mos n 5 4 4 ibias {vss pdrv vss pdrv vss}] \
    [list mos n 5 4 4 nbdrv {vss nbdrv vss nbdrv vss}] \
    [list mos n 4 0.4 1 vcn {xbot vcn}] \
    [list mos n 4 0.4 1 vcn {zref pbias}] \
    [list mos n 0.5 0.13 1 bal4 {vss sel4}] \
    [list mos n 0.5 0.13 1 bal3 {vss sel3}] \
    [list mos n 0.5 0.13 1 bal2 {vss sel2}] \
    [list mos n 0.5 0.13 1 bal1 {vss sel1}] \
    [list mos n 0.5 0.13 1 bal0 {vss sel0}] \
]]

# DN drive, output row nearest its steering pair
set y [drive_rows xdrv_dn $y {p n tail}]

# buffer, NMOS half
set y [draw_row amp_n n $y [list \
    [list mos n 5 4 3 ibias {vss xamp.tn vss xamp.tn}] \
    {tap} \
    [list mos n 20 2 1 vctrl {xamp.tn xamp.dn1}] \
    [list mos n 20 2 1 vdum {xamp.tn vdum}] \
    {tap} \
    [list mos n 8 4 1 xamp.dp1 {vss xamp.dp1}] \
    [list mos n 8 4 1 xamp.dp1 {vss vdum}] \
]]

# cascode resistors; the 46u one is two 23u segments in series
set y [draw_row res n $y [list \
    [list res 0.5 21 vdd ytop] \
    [list res 0.5 23 xbot xmid] \
    [list res 0.5 23 vss xmid] \
]]

# buffer, PMOS half
set y [draw_row amp_p p $y [list \
    {tap} \
    [list mos p 40 2 1 vctrl {xamp.tp xamp.dp1}] \
    [list mos p 40 2 1 vdum {xamp.tp vdum}] \
    {tap} \
    [list mos p 16 4 1 xamp.dn1 {vdd xamp.dn1}] \
    [list mos p 16 4 1 xamp.dn1 {vdd vdum}] \
]]

# UP drive with its steering pair in the PMOS row; the tall cascode row
# above would add 40 um to each gate
set y [drive_rows xdrv_up $y {tail n p} \
    [list mos p 1 0.13 4 {gupo gupd gupd gupo} {vctrl np vdum np vctrl}]]

# UP cascode at the left, over the steering pair, then the cascode
# references, the drive bias mirror and the DAC switches
set y [draw_row pmisc p $y [list \
    {tap} \
    [list mos p 16 0.2 1 vcp {np nu}] \
    {tap} \
    [list mos p 8 0.2 1 vcp {ytop vcp}] \
    [list mos p 8 0.2 1 vcp {ytop vcn}] \
    [list mos p 8 0.2 1 vcp {yref pbias}] \
    {tap} \
    [list mos p 5 2 2 pdrv {vdd pdrv vdd}] \
    [list mos p 5 2 2 pdrv {vdd nbdrv vdd}] \
    {tap} \
    [list mos p 0.5 0.13 1 sel4 {db4 nu}] \
    [list mos p 0.5 0.13 1 sel3 {db3 nu}] \
    [list mos p 0.5 0.13 1 sel2 {db2 nu}] \
    [list mos p 0.5 0.13 1 sel1 {db1 nu}] \
    [list mos p 0.5 0.13 1 sel0 {db0 nu}] \
    [list mos p 0.5 0.13 1 bal4 {vdd sel4}] \
    [list mos p 0.5 0.13 1 bal3 {vdd sel3}] \
    [list mos p 0.5 0.13 1 bal2 {vdd sel2}] \
    [list mos p 0.5 0.13 1 bal1 {vdd sel1}] \
    [list mos p 0.5 0.13 1 bal0 {vdd sel0}] \
]]

# UP source, DAC, UP reference and buffer tail
set array_y $y
set y [pmos_array $y]
set top_y $y

# ----------------------------------------------------------------------------
# Capacitors beside the lower rows
# ----------------------------------------------------------------------------
# The column sits right of the rows below the array, over their Metal2
# tracks.  Each plate has a tab on its right: the bottom plate on Metal5,
# the top plate on TopMetal1 down through TopVia1.  Both reach the trunks
# on Metal4.
set caps {
    {55 55 vdum vss}
    {50 50 vdd vcp}
    {50 50 vcn vss}
    {50 50 vcn vss}
    {30 30 ibias vss}
    {20 20 vdd pbias}
    {20 20 nbdrv vss}
}
set stack_right 0.0
foreach row $rows {
    if {![string match "parray*" [lindex $row 0]]} {
        set stack_right [expr {max($stack_right, [lindex $row 2])}]
    }
}
set cap_x [expr {$stack_right + 4.0}]
set cap_y 2.0
set cap_pins {}
set cap_right 0.0
foreach cap $caps {
    lassign $cap w l top_net bottom_net
    set key [cap_cell $w $l]
    set bbox [lindex $cell_info($key) 1]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    place $key $cap_x $cap_y
    set plate_right [expr {$cap_x + $width}]
    set tab_x [expr {$plate_right + 2.5}]

    # bottom plate tab, low on the plate
    set by [expr {$cap_y + 3.0}]
    rect metal5 [expr {$plate_right - 1.0}] [expr {$by - 0.6}] [expr {$tab_x + 0.6}] [expr {$by + 0.6}]
    lappend cap_pins [list $tab_x $by $bottom_net bottom]

    # top plate tab, high on the plate
    set ty [expr {$cap_y + $height - 3.0}]
    rect metal6 [expr {$plate_right - 3.0}] [expr {$ty - 1.0}] [expr {$tab_x + 1.0}] [expr {$ty + 1.0}]
    lappend cap_pins [list $tab_x $ty $top_net top]

    set cap_right [expr {max($cap_right, $tab_x + 1.0)}]
    set cap_y [expr {$cap_y + $height + 4.0}]
}
if {$cap_y - 4.0 > $array_y - 1.0} {
    error "the capacitor column reaches the PMOS array"
}
puts [format "capacitor column to y %7.2f, array from y %7.2f" [expr {$cap_y - 4.0}] $array_y]

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
set ports {vdd vss up_p up_n dn_p dn_n bal4 bal3 bal2 bal1 bal0 vctrl ibias}

# The XOR outputs drive only the input pair of their drive.  A trunk to the
# top would load them with some 70 fF, so they leave on their own Metal2
# track at the left edge.
set edge_ports {up_p up_n dn_p dn_n}

# Fast nets stay off the trunk column.  The inner nets of both drives, the
# switch gates and the switch sources close on a Metal3 strap of their own
# among the devices they join.
proc is_local {net} {
    return [expr {[string match "xdrv_*" $net] || $net in {gupo gupd gdno gdnd np ns}}]
}

set trunk_nets {}
set local_nets {}
dict for {net channels} $net_channels {
    if {$net in $edge_ports} {
        continue
    } elseif {[is_local $net] && $net ni $ports} {
        if {[llength $channels] > 1} {
            lappend local_nets $net
        }
    } elseif {[llength $channels] > 1 || $net in $ports} {
        lappend trunk_nets $net
    }
}
foreach pin $cap_pins {
    set net [lindex $pin 2]
    if {$net ni $trunk_nets} { lappend trunk_nets $net }
}

set row_right 0.0
foreach row $rows {
    set row_right [expr {max($row_right, [lindex $row 2])}]
}
set trunk_x0 [expr {max($row_right, $cap_right) + 2.0}]
array set trunk_x {}
set i 0
foreach net [lsort $trunk_nets] {
    set trunk_x($net) [expr {$trunk_x0 + $i * $trunk_pitch}]
    incr i
}
array set trunk_low {}
array set trunk_high {}
proc reach {net ty} {
    global trunk_low trunk_high
    if {![info exists trunk_low($net)]} {
        set trunk_low($net) $ty
        set trunk_high($net) $ty
    }
    set trunk_low($net) [expr {min($trunk_low($net), $ty)}]
    set trunk_high($net) [expr {max($trunk_high($net), $ty)}]
}

# local straps
array set strap_x {}
array set named {}
set straps {}
foreach net [lsort $local_nets] {
    set ends {}
    set low 1e9
    set high -1e9
    foreach row $rows {
        dict for {channel span} [lindex $row 1] {
            lassign $span a b ty span_net
            if {$span_net ne $net} { continue }
            lappend ends $a $b
            set low [expr {min($low, $ty)}]
            set high [expr {max($high, $ty)}]
        }
    }

    # the median of the track ends gives the least added track
    set ends [lsort -real $ends]
    set middle [expr {[llength $ends] / 2}]
    set x0 [expr {([lindex $ends [expr {$middle - 1}]] + [lindex $ends $middle]) / 2.0}]
    set placed 0
    for {set try 0} {$try < 80} {incr try} {
        set step [expr {($try + 1) / 2 * ($try % 2 ? 1 : -1)}]
        set x [grid [expr {$x0 + $step * $strap_gap}]]
        if {$x < 0.5} { continue }
        set clear 1
        foreach strap $straps {
            lassign $strap sx slow shigh
            if {abs($sx - $x) < $strap_gap && $low < $shigh + 1.0 && $high > $slow - 1.0} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set placed 1
            break
        }
    }
    if {!$placed} {
        error "no room for the strap of $net"
    }
    lappend straps [list $x $low $high]
    set strap_x($net) $x
    puts [format "strap %-14s x %7.2f  y %7.2f to %7.2f" $net $x $low $high]
    set named($net) 1
    rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    label_net [string map {. _} $net] metal3 $x $high
}

# tracks, out to their trunks
foreach row $rows {
    lassign $row name spans right
    dict for {channel span} $spans {
        lassign $span a b ty net
        set stripe [string match "*.stripe*" $channel]
        if {[info exists trunk_x($net)]} {
            set b [expr {$trunk_x($net)}]
            reach $net $ty
            if {$stripe} {
                via via1 $b $ty
                rect metal2 [expr {$b - 0.15}] [expr {$ty - 0.3}] [expr {$b + 0.15}] [expr {$ty + 0.3}]
            }
            via via2 $b $ty
        } elseif {$net in $edge_ports} {
            set a -0.5
            label_net $net metal2 [expr {$a + 0.1}] $ty [expr {[lsearch $ports $net] + 1}]
            set named($net) 1
        } elseif {[info exists strap_x($net)]} {
            set a [expr {min($a, $strap_x($net))}]
            set b [expr {max($b, $strap_x($net))}]
            via via2 $strap_x($net) $ty

            # a lone pin under its own strap still needs the track's area
            if {$b - $a < 0.5} {
                set a [expr {($a + $b) / 2.0 - 0.25}]
                set b [expr {$a + 0.5}]
            }
        }
        if {$stripe} {
            rect metal1 $a [expr {$ty - 0.2}] [expr {$b + 0.15}] [expr {$ty + 0.2}]
        } else {
            rect metal2 [expr {$a - 0.15}] [expr {$ty - 0.15}] [expr {$b + 0.15}] [expr {$ty + 0.15}]
            if {![info exists trunk_x($net)] && ![info exists named($net)]} {
                set named($net) 1
                label_net [string map {. _} $net] metal2 $a $ty
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Source-node capacitors
# ----------------------------------------------------------------------------
# Each sits over the devices beside its steering pair.  The bottom plate
# reaches the node's track, or its strap, through a via stack just left of
# the plate and clear of the MIM.  The top plate goes to its supply trunk
# on Metal4 like those of the column.
set node_caps {
    {np vdd xdrv_up_p}
    {ns vss nmisc}
}
if {$source_cap == 0} {
    set node_caps {}
}
foreach node_cap $node_caps {
    lassign $node_cap net rail row_name
    set found 0
    foreach row $rows {
        if {[lindex $row 0] ne $row_name} { continue }
        dict for {channel span} [lindex $row 1] {
            lassign $span a b ty span_net
            if {$span_net eq $net && ![string match "*.stripe*" $channel]} {
                set found 1
                break
            }
        }
    }
    if {!$found} {
        error "no track of $net in row $row_name"
    }

    # via stack from the track up to Metal5
    if {[info exists strap_x($net)]} {
        set sx $strap_x($net)
    } else {
        set sx [grid [expr {($a + $b) / 2.0}]]
        via via2 $sx $ty
        foreach strap $straps {
            lassign $strap other low high
            if {abs($other - $sx) < 1.0 && $ty > $low - 1.0 && $ty < $high + 1.0} {
                error "the via stack of $net meets a strap"
            }
        }
    }
    rect metal3 [expr {$sx - 0.3}] [expr {$ty - 0.3}] [expr {$sx + 0.3}] [expr {$ty + 0.3}]
    via via3 $sx $ty 0.4
    rect metal4 [expr {$sx - 0.3}] [expr {$ty - 0.3}] [expr {$sx + 0.3}] [expr {$ty + 0.3}]
    via via4 $sx $ty 0.4

    # plate and its tabs
    set key [cap_cell $source_cap $source_cap]
    set bbox [lindex $cell_info($key) 1]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set plate_x [expr {$sx + 1.5}]
    set plate_y [expr {$ty - 3.0}]
    place $key $plate_x $plate_y
    rect metal5 [expr {$sx - 0.6}] [expr {$ty - 0.6}] [expr {$plate_x + 1.0}] [expr {$ty + 0.6}]
    set plate_right [expr {$plate_x + $width}]
    set tab_x [expr {$plate_right + 2.5}]
    set tab_y [expr {$plate_y + $height - 3.0}]
    foreach pin $cap_pins {
        if {abs([lindex $pin 1] - $tab_y) < 2.0} {
            error "the supply tab of $net meets the tab of [lindex $pin 2]"
        }
    }
    rect metal6 [expr {$plate_right - 3.0}] [expr {$tab_y - 1.0}] [expr {$tab_x + 1.0}] [expr {$tab_y + 1.0}]
    lappend cap_pins [list $tab_x $tab_y $rail top]
    puts [format "cap %-4s at x %7.2f y %7.2f, stack at x %7.2f y %7.2f" $net $plate_x $plate_y $sx $ty]
}

# capacitor tabs to their trunks on Metal4
foreach pin $cap_pins {
    lassign $pin px py net plate
    set tx $trunk_x($net)
    if {$plate eq "top"} {
        via via5 $px $py 0.9
        rect metal5 [expr {$px - 0.6}] [expr {$py - 0.6}] [expr {$px + 0.6}] [expr {$py + 0.6}]
    }
    via via4 $px $py 0.4
    rect metal4 [expr {$px - 0.25}] [expr {$py - 0.25}] [expr {$tx + 0.25}] [expr {$py + 0.25}]
    via via3 $tx $py 0.4
    reach $net $py
}

# trunks, ports labelled at the top
foreach net $trunk_nets {
    set x $trunk_x($net)
    set high $trunk_high($net)
    if {$net in $ports} {
        set high [expr {$top_y + 1.0}]
    }
    rect metal3 [expr {$x - 0.15}] [expr {$trunk_low($net) - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    if {$net in $ports} {
        label_net $net metal3 $x $high [expr {[lsearch $ports $net] + 1}]
    } else {
        label_net [string map {. _} $net] metal3 $x $trunk_high($net)
    }
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
load $top
select top cell
puts "ilot_cp bounding box: [box values]"
file mkdir $out
gds write $out/ilot_cp.gds

quit -noprompt
