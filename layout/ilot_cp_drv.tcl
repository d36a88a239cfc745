# ============================================================================
# ilot_cp_drv.tcl  --  rows of one CML-to-CMOS steering drive
# ============================================================================
# Sourced by ilot_cp.tcl and drawn once for each steering pair, from the
# netlist of ilot_cp_drv.  Inner nets carry the instance's name, as in the
# flattened schematic.

# ORDER lists the rows from the bottom up.  The output devices sit at the
# left end of every row, next to the steering pair, so the gates and the
# inner nets close on short local straps.  A steering pair given as PAIR is
# drawn at the left end of the PMOS row.
proc drive_rows {instance y in_p in_n out_p out_n lowcross order {pair {}}} {
    set n "$instance."

    # 24 fingers of the pump's NMOS unit in a row of their own
    set tail {}
    for {set i 0} {$i < 12} {incr i} {
        lappend tail vss ${n}tail
    }
    lappend tail vss
    set rows(tail) [list [list mos n 5 4 24 ibias $tail]]

    # output inverters, overlap pair, first inverters, input pair
    set rows(n) [list \
        [list mos n 1.5 0.13 1 ${n}x [list vss $out_n]] \
        [list mos n 1.5 0.13 1 ${n}y [list vss $out_p]] \
        [list mos n 1.5 0.13 1 $out_n [list ${n}hn $out_p]] \
        [list mos n 1.5 0.13 1 $out_p [list ${n}hn $out_n]] \
        [list mos n 3 0.13 1 $lowcross [list vss ${n}hn]] \
        [list mos n 0.55 0.13 1 ${n}sa [list vss ${n}x]] \
        [list mos n 0.55 0.13 1 ${n}sb [list vss ${n}y]] \
        [list mos n 1.4 0.13 1 $in_p [list ${n}tail ${n}sa]] \
        [list mos n 1.4 0.13 1 $in_n [list ${n}tail ${n}sb]] \
    ]

    # the same order in PMOS, then the diode and latch loads
    set rows(p) [list \
        [list mos p 3 0.13 1 ${n}x [list vdd $out_n]] \
        [list mos p 3 0.13 1 ${n}y [list vdd $out_p]] \
        [list mos p 3 0.13 1 $out_n [list ${n}hp $out_p]] \
        [list mos p 3 0.13 1 $out_p [list ${n}hp $out_n]] \
        [list mos p 6 0.13 1 $lowcross [list vdd ${n}hp]] \
        [list mos p 1.87 0.13 1 ${n}sa [list vdd ${n}x]] \
        [list mos p 1.87 0.13 1 ${n}sb [list vdd ${n}y]] \
        [list mos p 1.5 0.13 1 ${n}sa [list vdd ${n}sa]] \
        [list mos p 2.2 0.13 1 ${n}sb [list vdd ${n}sa]] \
        [list mos p 2.2 0.13 1 ${n}sa [list vdd ${n}sb]] \
        [list mos p 1.5 0.13 1 ${n}sb [list vdd ${n}sb]] \
    ]

    if {[llength $pair]} {
        set rows(p) [linsert $rows(p) 0 $pair]
    }

    foreach part $order {
        set type [expr {$part eq "p" ? "p" : "n"}]
        set y [draw_row "${instance}_$part" $type $y $rows($part)]
    }
    return $y
}
