# ============================================================================
# ilot_cp_drv.tcl  --  rows of one steering drive
# ============================================================================
# Sourced by ilot_cp.tcl and drawn once for each steering pair, from the
# netlist of ilot_cp_drv.  Net names are the cell's own.  Ports become the
# instance's nets and every other name becomes an inner net carrying the
# instance's name, as in the flattened schematic.

# ----------------------------------------------------------------------------
# Ports and switching phases
# ----------------------------------------------------------------------------
set drive_ports {vdd vss in_p in_n out_p out_n lowcross nbias}

# Phase 1 nets are low and phase 3 nets high while in_p is high.  Nets of
# opposite phase are kept off neighbouring tracks; unlisted nets are static.
set drive_phases {
    sa     1
    y      1
    out_n  1
    sb     3
    x      3
    out_p  3
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------
# Elements as in draw_row, one per netlist device.  A contact list of two
# nets on a multi-finger device alternates between them, and "-" leaves a
# shared diffusion between series fingers undrawn.  The output devices sit
# at the left end of every row, next to the steering pair, so the gates and
# inner nets close on short local straps.
set drive_devices {
    tail {
        {mos n 5    4    24 nbias    {vss tail}}
    }
    n {
        {mos n 1.5  0.13 1  x        {vss out_n}}
        {mos n 1.5  0.13 1  y        {vss out_p}}
        {mos n 1.5  0.13 1  out_n    {hn out_p}}
        {mos n 1.5  0.13 1  out_p    {hn out_n}}
        {mos n 3    0.13 1  lowcross {vss hn}}
        {mos n 0.55 0.13 1  sa       {vss x}}
        {mos n 0.55 0.13 1  sb       {vss y}}
        {mos n 1.4  0.13 1  in_p     {tail sa}}
        {mos n 1.4  0.13 1  in_n     {tail sb}}
    }
    p {
        {mos p 3    0.13 1  x        {vdd out_n}}
        {mos p 3    0.13 1  y        {vdd out_p}}
        {mos p 3    0.13 1  out_n    {hp out_p}}
        {mos p 3    0.13 1  out_p    {hp out_n}}
        {mos p 6    0.13 1  lowcross {vdd hp}}
        {mos p 1.87 0.13 1  sa       {vdd x}}
        {mos p 1.87 0.13 1  sb       {vdd y}}
        {mos p 1.5  0.13 1  sa       {vdd sa}}
        {mos p 2.2  0.13 1  sb       {vdd sa}}
        {mos p 2.2  0.13 1  sa       {vdd sb}}
        {mos p 1.5  0.13 1  sb       {vdd sb}}
    }
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------
array set drive_nets {}
array set drive_phase_of {}

# NETS follow drive_ports, as on the instance line of the schematic
proc drive_instance {instance nets} {
    global drive_ports drive_phases drive_nets drive_phase_of
    if {[llength $nets] != [llength $drive_ports]} {
        error "$instance: [llength $nets] nets for [llength $drive_ports] ports"
    }
    foreach port $drive_ports net $nets {
        set drive_nets($instance,$port) $net
    }
    foreach {name phase} $drive_phases {
        set drive_phase_of([drive_net $instance $name]) $phase
    }
}

proc drive_net {instance name} {
    global drive_nets
    if {$name eq "-"} {
        return -
    }
    if {[info exists drive_nets($instance,$name)]} {
        return $drive_nets($instance,$name)
    }
    return "$instance.$name"
}

proc drive_element {instance element} {
    lassign $element kind type w l nf gates contacts
    set gates [lmap name $gates {drive_net $instance $name}]
    set contacts [lmap name $contacts {drive_net $instance $name}]
    if {$nf > 1 && [llength $contacts] == 2} {
        set pair $contacts
        set contacts {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend contacts [lindex $pair [expr {$i % 2}]]
        }
    }
    if {[llength $contacts] != $nf + 1} {
        error "$instance: $nf fingers with contacts $contacts"
    }
    return [list $kind $type $w $l $nf $gates $contacts]
}

# ORDER lists the rows from the bottom up.  A row takes the type of its
# first device, and a steering pair given as PAIR is drawn at the left end
# of the first PMOS row.
proc drive_rows {instance y order {pair {}}} {
    global drive_devices
    foreach part $order {
        set elements [lmap element [dict get $drive_devices $part] {drive_element $instance $element}]
        set type [lindex $elements 0 1]
        if {$type eq "p" && [llength $pair]} {
            set elements [linsert $elements 0 $pair]
            set pair {}
        }
        set y [draw_row "${instance}_$part" $type $y $elements]
    }
    return $y
}
