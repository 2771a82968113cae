# ==================================================================
# daysine_sinestep.tcl  Layout of the sine-step stage
# ==================================================================

# ------------------------------------------------------------------
# Device sizes by schematic instance
# ------------------------------------------------------------------
# w and l in um, nf fingers of w each

set stage_sizes {
    XMRp    nfet_01v8_lvt   6     0.15  1
    XMRn    nfet_01v8_lvt   6     0.15  1
    XMAPn   nfet_01v8_lvt   1.5   0.15  1
    XMAPp   pfet_01v8       3     0.15  1
    XMBPn   nfet_01v8_lvt   1.5   0.15  1
    XMBPp   pfet_01v8       3     0.15  1
    XMCPv   nfet_01v8_lvt   4     0.15  1
    XMCPvx  pfet_01v8       8     0.15  1
    XMANn   nfet_01v8_lvt   1.5   0.15  1
    XMANp   pfet_01v8       3     0.15  1
    XMBNn   nfet_01v8_lvt   1.5   0.15  1
    XMBNp   pfet_01v8       3     0.15  1
    XMCNv   nfet_01v8_lvt   4     0.15  1
    XMCNvx  pfet_01v8       8     0.15  1
    XMX1p   nfet_01v8_lvt   8     0.15  1
    XMV1p   nfet_01v8_lvt   0.42  0.15  1
    XMB1p   nfet_01v8_lvt   8     0.15  1
    XMB1px  pfet_01v8       16    0.15  1
    XMN1p   nfet_01v8_lvt   8     0.15  1
    XMP1p   pfet_01v8       16    0.15  1
    XMX1n   nfet_01v8_lvt   8     0.15  1
    XMV1n   nfet_01v8_lvt   0.42  0.15  1
    XMB1n   nfet_01v8_lvt   8     0.15  1
    XMB1nx  pfet_01v8       16    0.15  1
    XMN1n   nfet_01v8_lvt   8     0.15  1
    XMP1n   pfet_01v8       16    0.15  1
    XMX2p   nfet_01v8_lvt   1.5   0.15  1
    XMV2p   nfet_01v8_lvt   0.42  0.15  1
    XMB2p   nfet_01v8_lvt   1.5   0.15  1
    XMB2px  pfet_01v8       3     0.15  1
    XMN2p   nfet_01v8_lvt   1.5   0.15  1
    XMP2p   pfet_01v8       3     0.15  1
    XMX2n   nfet_01v8_lvt   1.5   0.15  1
    XMV2n   nfet_01v8_lvt   0.42  0.15  1
    XMB2n   nfet_01v8_lvt   1.5   0.15  1
    XMB2nx  pfet_01v8       3     0.15  1
    XMN2n   nfet_01v8_lvt   1.5   0.15  1
    XMP2n   pfet_01v8       3     0.15  1
    XMX3p   nfet_01v8_lvt   0.5   0.15  1
    XMV3p   nfet_01v8_lvt   0.42  0.15  1
    XMB3p   nfet_01v8_lvt   0.5   0.15  1
    XMB3px  pfet_01v8       1     0.15  1
    XMN3p   nfet_01v8_lvt   0.5   0.15  1
    XMP3p   pfet_01v8       1     0.15  1
    XMX3n   nfet_01v8_lvt   0.5   0.15  1
    XMV3n   nfet_01v8_lvt   0.42  0.15  1
    XMB3n   nfet_01v8_lvt   0.5   0.15  1
    XMB3nx  pfet_01v8       1     0.15  1
    XMN3n   nfet_01v8_lvt   0.5   0.15  1
    XMP3n   pfet_01v8       1     0.15  1
    XMX4p   nfet_01v8_lvt   2.5   0.15  1
    XMV4p   nfet_01v8_lvt   0.42  0.15  1
    XMB4p   nfet_01v8_lvt   2.5   0.15  1
    XMB4px  pfet_01v8       5     0.15  1
    XMN4p   nfet_01v8_lvt   2.5   0.15  1
    XMP4p   pfet_01v8       5     0.15  1
    XMX4n   nfet_01v8_lvt   2.5   0.15  1
    XMV4n   nfet_01v8_lvt   0.42  0.15  1
    XMB4n   nfet_01v8_lvt   2.5   0.15  1
    XMB4nx  pfet_01v8       5     0.15  1
    XMN4n   nfet_01v8_lvt   2.5   0.15  1
    XMP4n   pfet_01v8       5     0.15  1
    CU1     cap_mim_m3_1    5     5     1
}

# ------------------------------------------------------------------
# Capacitor array plan
# ------------------------------------------------------------------
# Groups by top plate and bottom plate
set stage_groups {
    Xp   xp   bp
    Xn   xn   bn
    F1p  a1p  b1p
    F1n  a1n  b1n
    F2p  a2p  b2p
    F2n  a2n  b2n
    F3p  a3p  b3p
    F3n  a3n  b3n
    F4p  a4p  b4p
    F4n  a4n  b4n
}

# Column c holds north_group in rows 0 to north_rows - 1 and
# south_group below. Column 23 - c holds south_group in its top
# 20 - south_rows rows and north_group in its bottom south_rows rows,
# so that a pair with equal row counts is point-symmetric about the
# array centre. In pairs 4 to 7 the mirror column has one row more,
# which gives the odd groups their odd unit at a segment boundary.
#            c   north_group  north_rows  south_group  south_rows
set stage_column_pairs {
    0   F1p  20  F1p  20
    1   Xp   10  F1n  10
    2   F4p   3  F1n   3
    3   Xp   12  F4n  12
    4   F2p  11  F4n  12
    5   F3p   3  F1n   4
    6   F3n   3  F1p   4
    7   F2n  11  F4p  12
    8   Xn   12  F4p  12
    9   F4n   3  F1p   3
    10  Xn   10  F1p  10
    11  F1n  20  F1n  20
}

set stage_rows    20
set stage_columns 24
set unit_pitch_x  8.1
set unit_pitch_y  7.0

# ------------------------------------------------------------------
# Switch and decoder rows
# ------------------------------------------------------------------
# Transistors by instance, drain, gate and source

# The reset switches sit at the row ends with v1 outwards, away from
# the other top-plate wires.
set stage_top_switches {
    XMRp   xp   rst   v1p
    XMX1p  a1p  s1x   xp
    XMV1p  a1p  s1b   vcm
    XMX2p  a2p  s2x   xp
    XMV2p  a2p  s2b   vcm
    XMX3p  a3p  s3x   xp
    XMV3p  a3p  s3b   vcm
    XMX4p  a4p  s4x   xp
    XMV4p  a4p  s4b   vcm
    XMX1n  a1n  s1x   xn
    XMV1n  a1n  s1b   vcm
    XMX2n  a2n  s2x   xn
    XMV2n  a2n  s2b   vcm
    XMX3n  a3n  s3x   xn
    XMV3n  a3n  s3b   vcm
    XMX4n  a4n  s4x   xn
    XMV4n  a4n  s4b   vcm
    XMRn   v1n  rst   xn
}

set stage_bottom_nswitches {
    XMAPn  bp   rp    refp
    XMBPn  bp   rn    refn
    XMCPv  bp   cv    vcm
    XMANn  bn   rp    refn
    XMBNn  bn   rn    refp
    XMCNv  bn   cv    vcm
    XMB1p  b1p  bv1   vcm
    XMN1p  b1p  bo1   v1p
    XMB1n  b1n  bv1   vcm
    XMN1n  b1n  bo1   v1n
    XMB2p  b2p  bv2   vcm
    XMN2p  b2p  bo2   v1p
    XMB2n  b2n  bv2   vcm
    XMN2n  b2n  bo2   v1n
    XMB3p  b3p  bv3   vcm
    XMN3p  b3p  bo3   v1p
    XMB3n  b3n  bv3   vcm
    XMN3n  b3n  bo3   v1n
    XMB4p  b4p  bv4   vcm
    XMN4p  b4p  bo4   v1p
    XMB4n  b4n  bv4   vcm
    XMN4n  b4n  bo4   v1n
}

set stage_bottom_pswitches {
    XMAPp   bp   rpb   refp
    XMBPp   bp   rnb   refn
    XMCPvx  bp   cvb   vcm
    XMANp   bn   rpb   refn
    XMBNp   bn   rnb   refp
    XMCNvx  bn   cvb   vcm
    XMB1px  b1p  bv1b  vcm
    XMP1p   b1p  bo1b  v1p
    XMB1nx  b1n  bv1b  vcm
    XMP1n   b1n  bo1b  v1n
    XMB2px  b2p  bv2b  vcm
    XMP2p   b2p  bo2b  v1p
    XMB2nx  b2n  bv2b  vcm
    XMP2n   b2n  bo2b  v1n
    XMB3px  b3p  bv3b  vcm
    XMP3p   b3p  bo3b  v1p
    XMB3nx  b3n  bv3b  vcm
    XMP3n   b3n  bo3b  v1n
    XMB4px  b4p  bv4b  vcm
    XMP4p   b4p  bo4b  v1p
    XMB4nx  b4n  bv4b  vcm
    XMP4n   b4n  bo4b  v1n
}

# Gates by instance, cell and pin nets. Two daysine_nor2 cells side by
# side leave an nwell notch (nwell.2a), so none abuts another.
set stage_gates {
    XP1HB  daysine_nor2   {a p1    b hold   y p1hb}
    XIHB   daysine_inv    {a hold  y holdb}
    XP1R   daysine_nor2   {a p1b   b hold   y p1r}
    XP1RB  daysine_inv    {a p1r   y p1rb}
    XP2H   daysine_nor2   {a p2b   b hold   y p2h}
    XRST   daysine_nand2  {a p1ab  b holdb  y rst}
    XCV    daysine_nand2  {a p2b   b holdb  y cv}
    XCVB   daysine_inv    {a cv    y cvb}
    XPOLB  daysine_inv    {a pol   y polb}
    XRP    daysine_nor2   {a p1rb  b pol    y rp}
    XRPB   daysine_inv    {a rp    y rpb}
    XRN    daysine_nor2   {a p1rb  b polb   y rn}
    XRNB   daysine_inv    {a rn    y rnb}
}

# group select decode, the same six gates for each group
foreach group {1 2 3 4} {
    lappend stage_gates \
        XS${group}B   daysine_inv    [list a s$group    y s${group}b] \
        XS${group}X   daysine_inv    [list a s${group}b y s${group}x] \
        XBV$group     daysine_nand2  [list a s$group    b p1hb y bv$group] \
        XBV${group}B  daysine_inv    [list a bv$group   y bv${group}b] \
        XBO${group}B  daysine_nand2  [list a s$group    b p2h  y bo${group}b] \
        XBO$group     daysine_inv    [list a bo${group}b y bo$group]
}

# OTA port nets
set stage_ota_nets {
    inp xp  inn xn  outp v1p  outn v1n  vcm vcm  ibias ib
    p1 p1  p1b p1b  p2 p2  p2b p2b  hold hold  holdb holdb
    pd pd  pdb pdb  vdda vdda  vss vss
}

# Bus tracks from the switch row upwards, top-plate nets at the far end
# from the bottom-plate nets and the switching controls
set stage_bus_order {
    vss vdda
    bp bn b1p b1n b2p b2n b3p b3n b4p b4n
    refp refn v1p v1n vcm
    rp rpb rn rnb cv cvb
    bv1 bv1b bo1 bo1b bv2 bv2b bo2 bo2b bv3 bv3b bo3 bo3b bv4 bv4b bo4 bo4b
    s1 s2 s3 s4 pol polb hold holdb p1 p1b p1a p1ab p2 p2b p2a p2ab
    p1hb p1r p1rb p2h pd pdb ib rst
    s1b s1x s2b s2x s3b s3x s4b s4x
    a4n a3n a2n a1n xn a4p a3p a2p a1p xp
}

set stage_ports {
    refp refn vcm v1p v1n s1 s2 s3 s4 pol hold ib
    p1 p1b p1a p1ab p2 p2b p2a p2ab pd pdb vdda vss
}

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

proc stage_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc stage_paint {layer x1 y1 x2 y2} {
    set left   [stage_grid [expr {min($x1, $x2)}]]
    set right  [stage_grid [expr {max($x1, $x2)}]]
    set bottom [stage_grid [expr {min($y1, $y2)}]]
    set top    [stage_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Centre and half size snap separately, so that a contact keeps its size
proc stage_square {layer x y size} {
    set centre_x [expr {round($x * 200.0)}]
    set centre_y [expr {round($y * 200.0)}]
    set half [expr {round($size * 100.0)}]
    stage_paint $layer [expr {($centre_x - $half) / 200.0}] [expr {($centre_y - $half) / 200.0}] \
        [expr {($centre_x + $half) / 200.0}] [expr {($centre_y + $half) / 200.0}]
}

proc stage_mcon {x y} {
    stage_square li $x $y 0.33
    stage_square mcon $x $y 0.17
    stage_square m1 $x $y 0.33
}

proc stage_via1 {x y} {
    stage_square m1 $x $y 0.38
    stage_square m2 $x $y 0.38
    stage_square via1 $x $y 0.26
}

proc stage_via2 {x y} {
    stage_square m2 $x $y 0.4
    stage_square m3 $x $y 0.4
    stage_square via2 $x $y 0.28
}

proc stage_via3 {x y} {
    stage_square m3 $x $y 0.4
    stage_square m4 $x $y 0.4
    stage_square via3 $x $y 0.32
}

proc stage_via4 {x y} {
    stage_square m4 $x $y 1.4
    stage_square m5 $x $y 1.6
    stage_square via4 $x $y 1.18
}

proc stage_label {name layer x y} {
    set half 0.15
    box values [stage_grid [expr {$x - $half}]]um [stage_grid [expr {$y - $half}]]um \
        [stage_grid [expr {$x + $half}]]um [stage_grid [expr {$y + $half}]]um
    label $name c $layer
}

proc stage_place {instance cell x y} {
    getcell $cell child 0 0 parent [stage_grid $x]um [stage_grid $y]um
    identify $instance
}

proc stage_size {instance} {
    set index [lsearch -exact $::stage_sizes $instance]
    return [lrange $::stage_sizes [expr {$index + 1}] [expr {$index + 4}]]
}

# Kit device cell for a sized instance, generated once for each size
proc stage_device_cell {instance} {
    lassign [stage_size $instance] device w l fingers
    set key "$device $w $l $fingers"
    if {![info exists ::stage_cells($key)]} {
        set parameters [list w $w l $l nf $fingers]
        if {$device eq "cap_mim_m3_1"} {set parameters [list w $w l $l]}
        set ::stage_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$parameters]
    }
    return $::stage_cells($key)
}

# ------------------------------------------------------------------
# Bus connections
# ------------------------------------------------------------------
# Each device pin reaches its net's metal3 track on a metal2 stub at
# an x of its own.

set stage_bus_points [dict create]

proc stage_bus_point {net x kind {y 0}} {
    dict lappend ::stage_bus_points $net [list $x $kind $y]
}

proc stage_bus_y {net} {
    if {![dict exists $::stage_bus_slots $net]} {error "net $net has no bus track"}
    return [expr {$::bus_bottom + [dict get $::stage_bus_slots $net] * 0.8}]
}

# One track for each net in bus order. Packing tracks that share no x
# range into one slot put the control tracks beside top-plate tracks and
# raised the tt level error from 0.094 to 0.17 % of FS.
proc stage_plan_bus {} {
    set ::stage_bus_slots [dict create]
    set slot 0
    foreach net $::stage_bus_order {
        dict set ::stage_bus_slots $net $slot
        incr slot
    }
    set ::bus_top [expr {$::bus_bottom + ($slot - 1) * 0.8}]
}

# Boxes closer than gap merged into their bounding boxes
proc stage_merge_boxes {boxes gap} {
    set merged 1
    while {$merged} {
        set merged 0
        set result {}
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            set kept {}
            foreach other $result {
                lassign $other u1 v1 u2 v2
                if {$x1 < $u2 + $gap && $u1 < $x2 + $gap && $y1 < $v2 + $gap && $v1 < $y2 + $gap} {
                    set x1 [expr {min($x1, $u1)}]
                    set y1 [expr {min($y1, $v1)}]
                    set x2 [expr {max($x2, $u2)}]
                    set y2 [expr {max($y2, $v2)}]
                    set merged 1
                } else {
                    lappend kept $other
                }
            }
            set result [concat $kept [list [list $x1 $y1 $x2 $y2]]]
        }
        set boxes $result
    }
    return $boxes
}

# Stubs run under the bus on metal1 below a metal2 vss plane, which
# keeps each stub from coupling to every track that it passes. Without
# the plane the extracted stage held 2,100 couplings between signal
# nets, and its sinestep run took a third more CPU time. Each stub
# rises to its track through a hole in the plane.
proc stage_draw_bus {} {
    set enter_y [expr {$::bus_bottom - 1.5}]
    set bottom [expr {$::bus_bottom - 0.7}]
    set top [expr {$::bus_top + 0.5}]

    # plane and its holes
    set holes {}
    set left {}
    set right {}
    dict for {net points} $::stage_bus_points {
        set y [stage_bus_y $net]
        foreach point $points {
            lassign $point x kind from_y
            lappend left $x
            if {$kind eq "stub"} {
                lappend right $x
                lappend holes [list [expr {$x - 0.75}] [expr {$y - 1.15}] [expr {$x + 0.75}] [expr {$y + 0.75}]]
            }
        }
    }
    set left  [expr {[tcl::mathfunc::min {*}$left] - 1.0}]
    set right [expr {[tcl::mathfunc::max {*}$right] + 1.0}]
    set holes [stage_merge_boxes $holes 0.6]
    stage_paint m2 $left $bottom $right $top
    foreach hole $holes {
        lassign $hole x1 y1 x2 y2
        box values [stage_grid $x1]um [stage_grid $y1]um [stage_grid $x2]um [stage_grid $y2]um
        erase m2
    }

    # plane tie to the vss track, clear of the holes
    set y [stage_bus_y vss]
    set tie [expr {$left + 1.0}]
    foreach hole [lsort -real -index 0 $holes] {
        lassign $hole x1 y1 x2 y2
        if {$y1 < $y + 0.5 && $y2 > $y - 0.5 && $x1 < $tie + 0.6 && $x2 > $tie - 0.6} {
            set tie [expr {$x2 + 0.6}]
        }
    }
    stage_via2 $tie $y
    stage_bus_point vss $tie label

    # stubs and tracks
    foreach net [dict keys $::stage_bus_points] {
        set y [stage_bus_y $net]
        set xs {}
        foreach point [dict get $::stage_bus_points $net] {
            lassign $point x kind from_y
            lappend xs $x
            switch $kind {
                stub {
                    stage_paint m2 [expr {$x - 0.16}] $from_y [expr {$x + 0.16}] [expr {$enter_y + 0.19}]
                    stage_paint m1 [expr {$x - 0.16}] [expr {$enter_y - 0.19}] [expr {$x + 0.16}] [expr {$y - 0.21}]
                    stage_square via1 $x $enter_y 0.26
                    stage_square via1 $x [expr {$y - 0.4}] 0.26
                    stage_paint m2 [expr {$x - 0.2}] [expr {$y - 0.59}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                    stage_via2 $x $y
                }
                stack {
                    stage_via3 $x $y
                    stage_via4 $x $y
                }
                riser {
                    stage_via2 $x $y
                }
                lane {
                    stage_paint m4 [expr {$x - 0.2}] [expr {$from_y - 0.2}] [expr {$x + 0.2}] $y
                    stage_via3 $x $y
                }
                label {}
            }
        }
        set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        stage_paint m3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    }
}

# ------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------
# Single-finger devices, rings on y_base, pins 1.25 um apart

proc stage_transistor {instance drain gate source x y_base} {
    lassign [stage_size $instance] device w l fingers
    if {$fingers != 1} {error "$instance: the switch row draws single-finger devices"}
    if {[string match pfet* $device]} {
        set ring 0.915
        set contact 0.32
    } else {
        set ring 0.87
        set contact 0.275
    }
    set y [expr {$y_base + $w / 2.0 + $ring}]
    stage_place $instance [stage_device_cell $instance] $x $y

    # source and drain straps
    set inner [expr {$l / 2.0 + 0.03}]
    set strap_y [expr {$y - $w / 2.0 + min(0.3, $w / 2.0)}]
    stage_paint m1 [expr {$x - 1.25}] [expr {$strap_y - 0.13}] [expr {$x - $inner}] [expr {$strap_y + 0.13}]
    stage_paint m1 [expr {$x + $inner}] [expr {$strap_y - 0.13}] [expr {$x + 1.25}] [expr {$strap_y + 0.13}]
    stage_via1 [expr {$x - 1.25}] $strap_y
    stage_via1 [expr {$x + 1.25}] $strap_y
    stage_bus_point $source [expr {$x - 1.25}] stub $strap_y
    stage_bus_point $drain  [expr {$x + 1.25}] stub $strap_y

    # gate from its upper contact
    set gate_y [expr {$y + $w / 2.0 + $contact}]
    set via_y  [expr {$y + $w / 2.0 + $ring + 0.4}]
    stage_paint m1 [expr {$x - 0.145}] [expr {$gate_y - 0.115}] [expr {$x + 0.145}] $via_y
    stage_via1 $x $via_y
    stage_bus_point $gate $x stub $via_y

    # the unused lower gate contact needs metal1 area
    set low_y [expr {$y - $w / 2.0 - $contact}]
    stage_paint m1 [expr {$x - 0.145}] [expr {$low_y - 0.3}] [expr {$x + 0.145}] [expr {$low_y + 0.115}]

    # ring tap down to the rail
    set ring_y [expr {$y_base + 0.085}]
    stage_paint li [expr {$x - 0.25}] [expr {$y_base - 1.1}] [expr {$x + 0.25}] [expr {$ring_y + 0.1}]
    stage_mcon $x [expr {$y_base - 0.8}]
    return [expr {$y + $w / 2.0 + $ring + 0.6}]
}

proc stage_transistor_row {devices x y_base rail_net} {
    set top $y_base
    set left $x
    foreach {instance drain gate source} $devices {
        set top [expr {max($top, [stage_transistor $instance $drain $gate $source $x $y_base])}]
        set x [expr {$x + 3.2}]
    }
    set right [expr {$x - 3.2}]

    # body rail
    stage_paint m1 [expr {$left - 1.6}] [expr {$y_base - 1.1}] [expr {$right + 1.6}] [expr {$y_base - 0.5}]
    stage_via1 [expr {$left - 2.0}] [expr {$y_base - 0.8}]
    stage_paint m1 [expr {$left - 2.2}] [expr {$y_base - 1.1}] [expr {$left - 1.6}] [expr {$y_base - 0.5}]
    stage_bus_point $rail_net [expr {$left - 2.0}] stub [expr {$y_base - 0.8}]
    return [list $right $top]
}

# ------------------------------------------------------------------
# Gate row
# ------------------------------------------------------------------

proc stage_gate_row {x y_base} {
    set pins_of [dict create]
    foreach cell {daysine_inv daysine_nand2 daysine_nor2} {
        dict set pins_of $cell [daysine_gate_pins $cell]
    }
    # cells and pin vias
    set left $x
    set height 0
    foreach {instance cell nets} $::stage_gates {
        set pins [dict get $pins_of $cell]
        stage_place $instance $cell $x $y_base
        foreach {pin net} $nets {
            lassign [dict get $pins $pin] layer x1 y1 x2 y2
            set pin_x [expr {$x + ($x1 + $x2) / 2.0}]
            set pin_y [expr {$y_base + ($y1 + $y2) / 2.0}]
            stage_via1 $pin_x $pin_y
            stage_bus_point $net $pin_x stub $pin_y
        }
        set height [dict get $pins height]
        set x [expr {$x + [dict get $pins width]}]
    }
    set right $x

    # rail stubs at both row ends
    set vss_rect  [dict get $pins_of daysine_inv vss]
    set vdda_rect [dict get $pins_of daysine_inv vdda]
    foreach {net rect reach} [list vss $vss_rect 1.8 vdda $vdda_rect 0.8] {
        lassign $rect layer x1 y1 x2 y2
        set rail_y [expr {$y_base + ($y1 + $y2) / 2.0}]
        stage_paint m1 [expr {$left - $reach - 0.4}] [expr {$y_base + $y1}] $left [expr {$y_base + $y2}]
        stage_paint m1 $right [expr {$y_base + $y1}] [expr {$right + $reach + 0.4}] [expr {$y_base + $y2}]
        stage_via1 [expr {$left - $reach}] $rail_y
        stage_via1 [expr {$right + $reach}] $rail_y
        stage_bus_point $net [expr {$left - $reach}] stub $rail_y
        stage_bus_point $net [expr {$right + $reach}] stub $rail_y
    }
    return [list [expr {$right + 2.2}] [expr {$y_base + $height}]]
}

# ------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------
# Unit geometry from the kit cell, relative to its origin: top plate
# metal4 x -3.035 to 1.575, bottom plate metal3 x -3.43 to 3.43 and
# y -2.7 to 2.7, bottom contact metal4 x 2.93 to 3.41.

proc stage_unit_x {column} {
    return [expr {$::array_x0 + $column * $::unit_pitch_x}]
}

proc stage_unit_y {row} {
    return [expr {$::array_y0 - $row * $::unit_pitch_y}]
}

proc stage_group_nets {group} {
    set index [lsearch -exact $::stage_groups $group]
    return [lrange $::stage_groups [expr {$index + 1}] [expr {$index + 2}]]
}

# Unit groups by row and column
proc stage_array_map {} {
    set rows $::stage_rows
    set last [expr {$::stage_columns - 1}]
    set map [dict create]
    foreach {column north north_rows south south_rows} $::stage_column_pairs {
        set mirror [expr {$last - $column}]
        for {set row 0} {$row < $rows} {incr row} {
            dict set map $row,$column [expr {$row < $north_rows ? $north : $south}]
            dict set map $row,$mirror [expr {$row < $rows - $south_rows ? $south : $north}]
        }
    }
    return $map
}

proc stage_array {} {
    set cell [stage_device_cell CU1]
    set map [stage_array_map]
    set rows $::stage_rows
    set columns $::stage_columns
    set half_gap [expr {$::unit_pitch_y / 2.0}]

    # units and dummies
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column <= $columns} {incr column} {
            set x [stage_unit_x $column]
            set y [stage_unit_y $row]
            if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
                stage_place XD_${row}_$column $cell $x $y
                stage_paint m4 [expr {$x + 1.5}] [expr {$y - 0.5}] [expr {$x + 3.0}] [expr {$y + 0.5}]
            } else {
                stage_place XC_${row}_$column $cell $x $y
            }
        }
    }

    # Dummy ring joined on metal4. Metal3 may not come within 1.34 um
    # of a MIM plate that it does not carry (capm.11), so no plates are
    # joined on metal3.
    for {set column -1} {$column < $columns} {incr column} {
        foreach row [list -1 $rows] {
            set x [stage_unit_x $column]
            set y [stage_unit_y $row]
            stage_paint m4 [expr {$x + 3.0}] [expr {$y - 0.5}] [expr {$x + $::unit_pitch_x - 2.9}] [expr {$y + 0.5}]
        }
    }
    for {set row -1} {$row < $rows} {incr row} {
        foreach column [list -1 $columns] {
            set x [stage_unit_x $column]
            set y [stage_unit_y $row]
            stage_paint m4 [expr {$x - 2.9}] [expr {$y - $::unit_pitch_y + 2.2}] [expr {$x - 2.0}] [expr {$y - 2.2}]
        }
    }

    # Metal4 vss lines between the columns screen each unit's top plate
    # from the bottom-plate contact of its west neighbour, about 0.45 fF
    # a pair without them.
    for {set column -1} {$column < $columns} {incr column} {
        set x [expr {[stage_unit_x $column] + 4.24}]
        stage_paint m4 [expr {$x - 0.2}] [expr {[stage_unit_y $rows] - 0.5}] [expr {$x + 0.2}] [expr {[stage_unit_y -1] + 0.5}]
    }

    # the corner dummy's top plate reaches the vss riser on metal4
    set y [stage_unit_y $rows]
    set riser [stage_top_riser_x vss]
    stage_paint m4 [expr {$riser - 0.7}] [expr {$y - 0.7}] [stage_unit_x -1] [expr {$y + 0.7}]
    stage_via4 $riser $y
    stage_paint m5 [expr {$riser - 0.8}] [stage_bus_y vss] [expr {$riser + 0.8}] $y

    # Segments. Every unit has a top-plate tab into the gap above and
    # below it, so that all carry the same tab capacitance to their own
    # bottom plates.
    for {set column 0} {$column < $columns} {incr column} {
        set segments {}
        set start 0
        for {set row 1} {$row <= $rows} {incr row} {
            if {$row == $rows || [dict get $map $row,$column] ne [dict get $map $start,$column]} {
                lappend segments [list $start [expr {$row - 1}] [dict get $map $start,$column]]
                set start $row
            }
        }
        if {[llength $segments] > 2} {error "column $column has [llength $segments] segments"}

        # tabs and bottom-plate strap
        set x [stage_unit_x $column]
        set tab_x [expr {$x - 0.9}]
        set strap_x [expr {$x + 2.25}]
        foreach segment $segments {
            lassign $segment first last group
            lassign [stage_group_nets $group] top bottom
            set side [expr {$first == 0 ? "north" : "south"}]
            for {set row $first} {$row <= $last} {incr row} {
                set y [stage_unit_y $row]
                set up   [expr {$row > $first ? $half_gap : $half_gap - 0.2}]
                set down [expr {$row < $last  ? $half_gap : $half_gap - 0.2}]
                stage_paint m4 [expr {$tab_x - 0.2}] [expr {$y - $down}] [expr {$tab_x + 0.2}] [expr {$y + $up}]
                stage_via2 $strap_x $y
            }

            # exit to the nearer channel
            if {$side eq "north"} {
                set exit_y [expr {[stage_unit_y $first] + $half_gap}]
                set far_y  [stage_unit_y $last]
            } else {
                set exit_y [expr {[stage_unit_y $last] - $half_gap}]
                set far_y  [stage_unit_y $first]
            }
            stage_via4 $tab_x $exit_y
            set bus_y [stage_channel_y $side top $top]
            stage_paint m5 [expr {$tab_x - 0.8}] $exit_y [expr {$tab_x + 0.8}] $bus_y
            stage_via4 $tab_x $bus_y
            stage_channel_point $side top $top $tab_x
            set bus_y [stage_channel_y $side bottom $bottom]
            stage_paint m2 [expr {$strap_x - 0.2}] $far_y [expr {$strap_x + 0.2}] $bus_y
            stage_via1 $strap_x $bus_y
            stage_channel_point $side bottom $bottom $strap_x
        }
    }
}

# ------------------------------------------------------------------
# Array channels and their risers
# ------------------------------------------------------------------
# Bottom-plate tracks on metal1 next to the dummy rows, top-plate
# tracks on metal4 beyond them. Top nets drop to the bus on metal5 west
# of the array, bottom nets on metal2 east of it.

set stage_top_nets    {xp a1p a2p a3p a4p xn a1n a2n a3n a4n}
set stage_bottom_nets {bp b1p b2p b3p b4p bn b1n b2n b3n b4n}
set stage_channel_points [dict create]

proc stage_channel_y {side kind net} {
    if {$kind eq "top"} {
        set index [lsearch -exact $::stage_top_nets $net]
        set offset [expr {12.0 + $index * 1.8}]
    } else {
        set index [lsearch -exact $::stage_bottom_nets $net]
        set offset [expr {1.5 + $index * 0.8}]
    }
    if {$side eq "north"} {
        return [expr {[stage_unit_y -1] + 2.7 + $offset}]
    }
    return [expr {[stage_unit_y $::stage_rows] - 2.7 - $offset}]
}

proc stage_channel_point {side kind net x} {
    dict lappend ::stage_channel_points "$side $kind $net" $x
}

proc stage_top_riser_x {net} {
    set index [lsearch -exact [concat $::stage_top_nets vss] $net]
    return [expr {[stage_unit_x -1] - 3.43 - 4.0 - $index * 3.4}]
}

proc stage_bottom_riser_x {net} {
    set index [lsearch -exact $::stage_bottom_nets $net]
    return [expr {$::row_right + 4.0 + $index * 0.8}]
}

proc stage_riser_points {} {
    foreach net $::stage_top_nets {
        stage_bus_point $net [stage_top_riser_x $net] stack
    }
    stage_bus_point vss [stage_top_riser_x vss] stack
    foreach net $::stage_bottom_nets {
        stage_bus_point $net [stage_bottom_riser_x $net] riser
    }
}

proc stage_channels {} {
    # A metal3 vss plane over the bottom-plate tracks screens them from
    # the top-plate straps that cross them. It keeps 1.34 um from the
    # dummy plates (capm.11).
    set left  [expr {[stage_unit_x -1] - 3.43}]
    set right [expr {[stage_bottom_riser_x [lindex $::stage_bottom_nets end]] + 0.8}]
    foreach side {north south} row [list -1 $::stage_rows] sign {1 -1} {
        set edge [expr {[stage_unit_y $row] + $sign * 2.7}]
        stage_paint m3 $left [expr {$edge + $sign * 1.2}] $right [expr {$edge + $sign * 10.0}]
        set x [expr {[stage_unit_x -1] - 2.0}]
        stage_paint m4 [expr {$x - 0.5}] [expr {$edge - $sign * 0.5}] [expr {$x + 0.5}] [expr {$edge + $sign * 2.0}]
        stage_via3 $x [expr {$edge + $sign * 1.8}]
    }

    # channel tracks
    foreach key [dict keys $::stage_channel_points] {
        lassign $key side kind net
        set xs [dict get $::stage_channel_points $key]
        set y [stage_channel_y $side $kind $net]
        if {$kind eq "top"} {
            set riser [stage_top_riser_x $net]
            stage_paint m4 [expr {$riser - 0.7}] [expr {$y - 0.7}] [expr {[tcl::mathfunc::max {*}$xs] + 0.7}] [expr {$y + 0.7}]
            stage_via4 $riser $y
        } else {
            set riser [stage_bottom_riser_x $net]
            stage_paint m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {$riser + 0.2}] [expr {$y + 0.2}]
            stage_via1 $riser $y
        }
    }
    # risers
    foreach net $::stage_top_nets {
        set x [stage_top_riser_x $net]
        stage_paint m5 [expr {$x - 0.8}] [stage_bus_y $net] [expr {$x + 0.8}] [stage_channel_y north top $net]
    }
    foreach net $::stage_bottom_nets {
        set x [stage_bottom_riser_x $net]
        stage_paint m2 [expr {$x - 0.2}] [stage_bus_y $net] [expr {$x + 0.2}] [stage_channel_y north bottom $net]
    }
}

# ------------------------------------------------------------------
# OTA
# ------------------------------------------------------------------
# Ports rise to the bus on metal4 lanes west of the OTA, which keeps
# metal4 free. The highest west pin takes the nearest lane, and the
# westmost south pin the highest jog below the OTA, so that no lane
# crosses another port's jog.

proc stage_ota {x y} {
    set parent [cellname list self]
    daysine_ota_draw
    load $parent
    stage_place XOTA daysine_ota $x $y
    set pins [daysine_ota_pins]

    # pins by edge, north pins straight up
    set top 0.0
    foreach {port rect} $pins {
        set top [expr {max($top, [lindex $rect 4])}]
    }
    set west {}
    set south {}
    foreach {port net} $::stage_ota_nets {
        lassign [dict get $pins $port] layer x1 y1 x2 y2
        set pin_x [expr {$x + ($x1 + $x2) / 2.0}]
        set pin_y [expr {$y + ($y1 + $y2) / 2.0}]
        if {$x1 <= 0.0} {
            lappend west [list $net $pin_x $pin_y]
        } elseif {$y1 <= 0.0} {
            lappend south [list $net $pin_x $pin_y]
        } elseif {$y2 < $top} {
            error "OTA port $port is on no edge that the stage wires"
        } else {
            stage_via3 $pin_x $pin_y
            stage_bus_point $net $pin_x lane $pin_y
        }
    }

    # west pins
    set lane [expr {$x - 1.0}]
    foreach pin [lsort -real -decreasing -index 2 $west] {
        lassign $pin net pin_x pin_y
        stage_paint m2 $lane [expr {$pin_y - 0.14}] $pin_x [expr {$pin_y + 0.14}]
        stage_via2 $lane $pin_y
        stage_via3 $lane $pin_y
        stage_paint m3 [expr {$lane - 0.2}] [expr {$pin_y - 0.35}] [expr {$lane + 0.2}] [expr {$pin_y + 0.35}]
        stage_bus_point $net $lane lane $pin_y
        set lane [expr {$lane - 1.0}]
    }

    # south pins
    set jog [expr {$y - 1.0}]
    foreach pin [lsort -real -increasing -index 1 $south] {
        lassign $pin net pin_x pin_y
        stage_via3 $pin_x $pin_y
        stage_paint m4 [expr {$pin_x - 0.2}] [expr {$jog - 0.2}] [expr {$pin_x + 0.2}] $pin_y
        stage_paint m4 [expr {$lane - 0.2}] [expr {$jog - 0.2}] [expr {$pin_x + 0.2}] [expr {$jog + 0.2}]
        stage_bus_point $net $lane lane $jog
        set lane [expr {$lane - 1.0}]
        set jog [expr {$jog - 1.0}]
    }
}

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

proc stage_draw {} {
    cellname create daysine_sinestep
    load daysine_sinestep
    daysine_gates_draw
    load daysine_sinestep

    # switch row
    set ::row_base 70.0
    set ::bus_bottom [expr {$::row_base + 22.0}]
    set x 9.0
    lassign [stage_transistor_row $::stage_top_switches $x $::row_base vss] x top
    set x [expr {$x + 4.0}]
    lassign [stage_gate_row $x $::row_base] x top
    set x [expr {$x + 4.0}]
    lassign [stage_transistor_row $::stage_bottom_nswitches $x $::row_base vss] x top
    set x [expr {$x + 5.0}]
    set pfet_left [expr {$x - 1.8}]
    lassign [stage_transistor_row $::stage_bottom_pswitches $x $::row_base vdda] x top
    stage_paint nwell $pfet_left [expr {$::row_base - 0.18}] [expr {$x + 1.8}] $top
    set ::row_right $x

    # OTA below the switch row
    stage_ota 4.0 2.0

    # bus plan, with the ports at its east end and the array risers
    set port_x [expr {$::row_right + 14.0}]
    foreach net $::stage_ports {
        stage_bus_point $net $port_x label
    }
    set ::array_x0 54.8
    stage_riser_points
    stage_plan_bus

    # array above the bus and its channels, its west risers between the
    # OTA lanes and the dummy column
    set south_edge [expr {$::bus_top + 3.8 + 12.0 + 10 * 1.8}]
    set ::array_y0 [expr {$south_edge + 2.7 + ($::stage_rows) * $::unit_pitch_y}]
    stage_array
    stage_channels
    stage_draw_bus

    # ports
    set index 1
    foreach net $::stage_ports {
        stage_label $net metal3 $port_x [stage_bus_y $net]
        port make $index
        incr index
    }
}

# ------------------------------------------------------------------
# OTA and logic gate cells
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------

proc ota_grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ota_box {x1 y1 x2 y2} {
    set left   [ota_grid [expr {min($x1, $x2)}]]
    set right  [ota_grid [expr {max($x1, $x2)}]]
    set bottom [ota_grid [expr {min($y1, $y2)}]]
    set top    [ota_grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc ota_paint {layer x1 y1 x2 y2} {
    ota_box $x1 $y1 $x2 $y2
    paint $layer
}

proc ota_cut {cut size x y} {
    set half [expr {$size / 2.0}]
    ota_paint $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ota_pad {layer x y width height} {
    ota_paint $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Each metal runs on past the cut along its own direction, vertical for
# metal1 stubs and metal3 trunks and horizontal for metal2 tracks.
# Cut size, then lower and upper metal pads as width and height
set ota_via_rules {
    via1  {0.26  m1 0.26 0.38  m2 0.38 0.26}
    via2  {0.28  m2 0.38 0.28  m3 0.34 0.40}
    via3  {0.32  m3 0.42 0.32  m4 0.33 0.33}
}

proc ota_via {cut x y} {
    lassign [dict get $::ota_via_rules $cut] size lower lower_w lower_h upper upper_w upper_h
    ota_cut $cut $size $x $y
    ota_pad $lower $x $y $lower_w $lower_h
    ota_pad $upper $x $y $upper_w $upper_h
}

proc ota_via1 {x y} { ota_via via1 $x $y }
proc ota_via2 {x y} { ota_via via2 $x $y }
proc ota_via3 {x y} { ota_via via3 $x $y }

# Poly contact with li and metal1 landing
proc ota_polycont {x y} {
    ota_cut pc 0.17 $x $y
    ota_pad poly $x $y 0.33 0.33
    ota_pad li $x $y 0.33 0.33
    ota_cut mcon 0.17 $x $y
    ota_pad m1 $x $y 0.29 0.35
}

proc ota_label {name layer x1 y1 x2 y2} {
    ota_box $x1 $y1 $x2 $y2
    label $name c $layer
}

# Start a cell afresh, whatever an earlier run left in memory or on disk
proc ota_new_cell {cell} {
    if {[cellname list exists $cell] != 0} {
        load $cell -silent
        select top cell
        select area
        delete
    } else {
        cellname create $cell
        load $cell -silent
    }
    box values 0 0 0 0
}

# Place a kit device with its origin (the device centre) at x, y
proc ota_place {instance device parameters x y} {
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    getcell $cell child 0 0 parent [ota_grid $x]um [ota_grid $y]um
    identify $instance
    return $cell
}

# Finger pitch of a generated multi-finger device
proc ota_pitch {length} {
    return [expr {max($length, 0.185) + 0.29}]
}

# Source and drain stripe centres, left to right, relative to the device centre
proc ota_stripes {length fingers} {
    set centres {}
    if {$fingers == 1} {
        set offset [expr {$length / 2.0 + 0.145}]
        return [list [expr {-$offset}] $offset]
    }
    set pitch [ota_pitch $length]
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend centres [expr {($j - $fingers / 2.0) * $pitch}]
    }
    return $centres
}

# Gate centres, left to right, relative to the device centre
proc ota_gates {length fingers} {
    set centres {}
    set pitch [ota_pitch $length]
    for {set k 0} {$k < $fingers} {incr k} {
        lappend centres [expr {($k - ($fingers - 1) / 2.0) * $pitch}]
    }
    return $centres
}

# ------------------------------------------------------------------
# Logic gates
# ------------------------------------------------------------------

# Cell frame shared by every gate, so that they abut in rows
proc ota_gate_frame {} {
    return [dict create \
        height       8.16 \
        rail         0.48 \
        nwell_bottom 3.2  \
        ndiff_bottom 0.8  \
        pdiff_top    7.38 \
        length       0.15]
}

# Cell width and device centre of each gate, with the W, finger count,
# stripe nets and gate nets of each device from left to right
proc ota_gate_table {} {
    return [dict create \
        daysine_inv [dict create \
            ports  {a y vdda vss} \
            width  1.84 centre 1.1 \
            XMN    {w 1 nf 1 stripes {vss y}           gates {a}} \
            XMP    {w 2 nf 1 stripes {vdda y}          gates {a}} \
            output {1 1}] \
        daysine_nand2 [dict create \
            ports  {a b y vdda vss} \
            width  2.76 centre 1.38 \
            XMN    {w 2 nf 2 stripes {y mid vss}       gates {a b}} \
            XMP    {w 2 nf 2 stripes {vdda y vdda}     gates {a b}} \
            output {0 1}] \
        daysine_nor2 [dict create \
            ports  {a b y vdda vss} \
            width  2.76 centre 1.38 \
            XMN    {w 1 nf 2 stripes {vss y vss}       gates {a b}} \
            XMP    {w 4 nf 2 stripes {vdda mid y}      gates {a b}} \
            output {1 2}]]
}

# Device centres and input pad positions of one gate cell
proc ota_gate_geometry {cell} {
    set frame [ota_gate_frame]
    set spec  [dict get [ota_gate_table] $cell]
    set length [dict get $frame length]
    set centre [dict get $spec centre]
    set nmos [dict get $spec XMN]
    set pmos [dict get $spec XMP]
    set n_y [expr {[dict get $frame ndiff_bottom] + [dict get $nmos w] / 2.0}]
    set p_y [expr {[dict get $frame pdiff_top] - [dict get $pmos w] / 2.0}]
    set n_top [expr {$n_y + [dict get $nmos w] / 2.0}]
    set p_bottom [expr {$p_y - [dict get $pmos w] / 2.0}]
    set pad_y [expr {($n_top + $p_bottom) / 2.0}]
    set fingers [dict get $nmos nf]
    set gate_x {}
    foreach offset [ota_gates $length $fingers] {
        lappend gate_x [expr {$centre + $offset}]
    }
    set pad_x {}
    if {$fingers == 1} {
        lappend pad_x [expr {[lindex $gate_x 0] - 0.75}]
    } else {
        lappend pad_x [expr {[lindex $gate_x 0] - 0.75}] [expr {[lindex $gate_x 1] + 0.75}]
    }
    return [dict create n_y $n_y p_y $p_y n_top $n_top p_bottom $p_bottom \
        pad_y $pad_y gate_x $gate_x pad_x $pad_x]
}

# Frame, table entry and geometry of a gate cell, set in the caller
proc ota_gate_unpack {cell} {
    upvar frame frame spec spec geom geom height height rail rail length length width width centre centre
    set frame  [ota_gate_frame]
    set spec   [dict get [ota_gate_table] $cell]
    set geom   [ota_gate_geometry $cell]
    set height [dict get $frame height]
    set rail   [dict get $frame rail]
    set length [dict get $frame length]
    set width  [dict get $spec width]
    set centre [dict get $spec centre]
}

proc ota_gate_draw_cell {cell} {
    ota_gate_unpack $cell

    ota_new_cell $cell

    # The taps run the full width so that they merge with the next cell,
    # and the well overhangs both sides by its tap enclosure. The well also
    # takes in the generator's own well around a tall pull-up, which reaches
    # 0.31 um below the diffusion and would leave a notch between two such
    # cells side by side.
    set well_bottom [expr {min([dict get $frame nwell_bottom], [dict get $geom p_bottom] - 0.31)}]
    ota_paint nwell -0.18 $well_bottom [expr {$width + 0.18}] $height
    ota_paint psd 0 0.18 $width 0.45
    ota_paint li 0 0.18 $width 0.45
    ota_paint nsd 0 [expr {$height - 0.45}] $width [expr {$height - 0.18}]
    ota_paint li 0 [expr {$height - 0.45}] $width [expr {$height - 0.18}]
    for {set x 0.69} {$x < $width - 0.4} {set x [expr {$x + 0.46}]} {
        ota_cut psc 0.17 $x 0.315
        ota_cut mcon 0.17 $x 0.315
        ota_cut nsc 0.17 $x [expr {$height - 0.315}]
        ota_cut mcon 0.17 $x [expr {$height - 0.315}]
    }

    # Rails
    ota_paint m1 0 0 $width $rail
    ota_paint m1 0 [expr {$height - $rail}] $width $height

    # Transistors
    set rows [dict create \
        XMN [list sky130_fd_pr__nfet_01v8     [dict get $geom n_y] vss] \
        XMP [list sky130_fd_pr__pfet_01v8_hvt [dict get $geom p_y] vdda]]
    foreach device {XMN XMP} {
        lassign [dict get $rows $device] kind device_y rail_net
        set row [dict get $spec $device]
        set w   [dict get $row w]
        set nf  [dict get $row nf]
        # Below L = 0.26 um the kit's generator puts contacts on alternate
        # gates even when both contact rows are off; min_allc 0 keeps the
        # bare gates that the poly columns join.
        ota_place $device $kind [list w $w l $length nf $nf guard 0 topc 0 botc 0 min_allc 0] $centre $device_y
        foreach offset [ota_stripes $length $nf] net [dict get $row stripes] {
            if {$net ne $rail_net} continue
            set x [expr {$centre + $offset}]
            if {$rail_net eq "vss"} {
                ota_paint m1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] $device_y
            } else {
                ota_paint m1 [expr {$x - 0.115}] $device_y [expr {$x + 0.115}] [expr {$height - 0.2}]
            }
        }
    }

    # Gate poly and input pads
    set pad_y [dict get $geom pad_y]
    foreach gate_x [dict get $geom gate_x] pad_x [dict get $geom pad_x] {
        ota_paint poly [expr {$gate_x - 0.075}] [dict get $geom n_top] \
            [expr {$gate_x + 0.075}] [dict get $geom p_bottom]
        ota_paint poly $gate_x [expr {$pad_y - 0.075}] $pad_x [expr {$pad_y + 0.075}]
        ota_polycont $pad_x $pad_y
    }

    # Output
    lassign [dict get $spec output] n_index p_index
    set n_x [expr {$centre + [lindex [ota_stripes $length [dict get $spec XMN nf]] $n_index]}]
    set p_x [expr {$centre + [lindex [ota_stripes $length [dict get $spec XMP nf]] $p_index]}]
    ota_paint m1 [expr {$n_x - 0.115}] [dict get $geom n_y] [expr {$n_x + 0.115}] [expr {$pad_y + 0.115}]
    ota_paint m1 [expr {$n_x - 0.115}] [expr {$pad_y - 0.115}] [expr {$p_x + 0.115}] [expr {$pad_y + 0.115}]
    ota_paint m1 [expr {$p_x - 0.115}] [expr {$pad_y - 0.115}] [expr {$p_x + 0.115}] [dict get $geom p_y]

    # Ports
    set pins [daysine_gate_pins $cell]
    set index 1
    foreach name [dict get $spec ports] {
        lassign [dict get $pins $name] layer x1 y1 x2 y2
        ota_label $name $layer $x1 $y1 $x2 $y2
        port make $index
        incr index
    }
    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
}

proc daysine_gates_draw {} {
    foreach cell {daysine_inv daysine_nand2 daysine_nor2} {
        ota_gate_draw_cell $cell
    }
}

# Pins in the cell's own um with the cell's width and height
proc daysine_gate_pins {cell} {
    ota_gate_unpack $cell
    set pad_y  [dict get $geom pad_y]
    set pins [dict create]
    foreach name {a b} pad_x [dict get $geom pad_x] {
        if {$pad_x eq ""} continue
        dict set pins $name [list metal1 [ota_grid [expr {$pad_x - 0.145}]] [ota_grid [expr {$pad_y - 0.175}]] \
            [ota_grid [expr {$pad_x + 0.145}]] [ota_grid [expr {$pad_y + 0.175}]]]
    }
    lassign [dict get $spec output] n_index p_index
    set p_x [expr {$centre + [lindex [ota_stripes $length [dict get $spec XMP nf]] $p_index]}]
    dict set pins y [list metal1 [ota_grid [expr {$p_x - 0.115}]] [ota_grid [expr {$pad_y - 0.115}]] \
        [ota_grid [expr {$p_x + 0.115}]] [ota_grid [dict get $geom p_y]]]
    dict set pins vdda [list metal1 0 [ota_grid [expr {$height - $rail}]] [ota_grid $width] [ota_grid $height]]
    dict set pins vss [list metal1 0 0 [ota_grid $width] [ota_grid $rail]]
    dict set pins width $width
    dict set pins height $height
    return $pins
}

# ------------------------------------------------------------------
# OTA device table
# ------------------------------------------------------------------

# Kit device, W, L and finger count of every instance of daysine_ota
proc daysine_ota_devices {} {
    return {
        XMB0   {nfet_01v8      1     2     2}
        XMB1   {nfet_01v8      1     2     2}
        XMB2   {nfet_01v8      1     2     2}
        XMB3   {nfet_01v8      1     2     2}
        XMP0   {pfet_01v8      4     1     2}
        XMP0C  {pfet_01v8      4     0.5   2}
        XMPC   {pfet_01v8      1     2.5   2}
        XMP2   {pfet_01v8      4     1     1}
        XMNC   {nfet_01v8      0.6   7     1}
        XMR    {pfet_01v8      2     1     2}
        XMRC   {pfet_01v8      4     0.5   2}
        XMT    {pfet_01v8      4     1     26}
        XMIPA  {pfet_01v8_lvt  10    0.5   4}
        XMIPB  {pfet_01v8_lvt  10    0.5   4}
        XMINA  {pfet_01v8_lvt  10    0.5   4}
        XMINB  {pfet_01v8_lvt  10    0.5   4}
        XM3P   {nfet_01v8      2     1     2}
        XM4P   {nfet_01v8      2     1     8}
        XM3N   {nfet_01v8      2     1     2}
        XM4N   {nfet_01v8      2     1     8}
        XMCP   {nfet_01v8      2     0.5   13}
        XMCN   {nfet_01v8      2     0.5   13}
        XMLP   {pfet_01v8      2     1     13}
        XMLN   {pfet_01v8      2     1     13}
        XMKP   {pfet_01v8      4     0.5   13}
        XMKN   {pfet_01v8      4     0.5   13}
        XSA1   {nfet_01v8_lvt  0.42  0.15  1}
        XSA2   {nfet_01v8_lvt  0.42  0.15  1}
        XSA3   {nfet_01v8_lvt  0.42  0.15  1}
        XSA4   {nfet_01v8_lvt  0.42  0.15  1}
        XSA5   {pfet_01v8      0.42  0.15  1}
        XSA6   {nfet_01v8_lvt  0.42  0.15  1}
        XSA7   {pfet_01v8      0.42  0.15  1}
        XSA8   {nfet_01v8_lvt  0.42  0.15  1}
        XSB1   {nfet_01v8_lvt  0.42  0.15  1}
        XSB2   {nfet_01v8_lvt  0.42  0.15  1}
        XSB3   {nfet_01v8_lvt  0.42  0.15  1}
        XSB4   {nfet_01v8_lvt  0.42  0.15  1}
        XSB5   {pfet_01v8      0.42  0.15  1}
        XSB6   {nfet_01v8_lvt  0.42  0.15  1}
        XSB7   {pfet_01v8      0.42  0.15  1}
        XSB8   {nfet_01v8_lvt  0.42  0.15  1}
        XHP    {nfet_01v8_lvt  2     0.15  1}
        XHN    {nfet_01v8_lvt  2     0.15  1}
        XHC    {nfet_01v8_lvt  0.42  0.15  1}
        XHCP   {pfet_01v8      0.42  0.15  1}
        XDI    {nfet_01v8      0.42  0.15  1}
        XDXP   {nfet_01v8      0.42  0.15  1}
        XDXN   {nfet_01v8      0.42  0.15  1}
        XDNC   {nfet_01v8      0.42  0.15  1}
        XDP    {pfet_01v8      0.42  0.5   1}
        XDPC   {pfet_01v8      0.42  0.5   1}
        XDR    {pfet_01v8      0.42  0.5   1}
        XDC    {pfet_01v8      0.42  0.5   1}
    }
}

# ------------------------------------------------------------------
# OTA floorplan
# ------------------------------------------------------------------

proc ota_alternate {first second fingers} {
    set nets {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend nets [expr {$j % 2 ? $second : $first}]
    }
    return $nets
}

# Pieces as drawn. A plain piece is one instance whose stripes alternate
# between two nets from the left; "mirrored" starts from the right, so
# that the two halves of a pair are drawn as mirror images.
proc ota_plain_pieces {} {
    return {
        XMPC   vbpc   {vdda  vbpc}
        XMP0   vbp    {vdda  pbs}
        XMP0C  vbpc   {pbs   vbp}
        XMP2   vbp    {vdda  vbnc}
        XMR    vrep   {vdda  rps}
        XMRC   vbpc   {rps   vrep}
        XDP    pdb    {vdda  vbp}
        XDPC   pdb    {vdda  vbpc}
        XDR    pdb    {vdda  vrep}
        XDC    pdb    {vdda  vctl}
        XMKP   vbpc   {lsp   outp}
        XMLP   vctl   {vdda  lsp}
        XMLN   vctl   {vdda  lsn   mirrored}
        XMKN   vbpc   {lsn   outn  mirrored}
        XMCP   vbnc   {foldp outp}
        XMCN   vbnc   {foldn outn  mirrored}
        XMB0   ibias  {vss   ibias}
        XMB1   ibias  {vss   vbp}
        XMB2   ibias  {vss   vbpc}
        XMB3   ibias  {vss   vrep}
        XMNC   vbnc   {vss   vbnc}
        XDI    pd     {vss   ibias}
        XDXP   pd     {vss   xp}
        XDXN   pd     {vss   xn}
        XDNC   pd     {vss   vbnc}
        XSA1   p1     {vcm   atp}
        XSA4   p2     {atp   outp}
        XSB4   p1     {outp  btp}
        XSB1   p2     {btp   vcm}
        XHP    hold   {vcm   outp}
        XSA3   p1     {vrep  ab}
        XSA8   p2     {ab    vctl}
        XHC    hold   {vctl  vrep}
        XSB8   p1     {vctl  bb}
        XSB3   p2     {bb    vrep}
        XHN    hold   {outn  vcm}
        XSA2   p1     {vcm   atn}
        XSA6   p2     {atn   outn}
        XSB6   p1     {outn  btn}
        XSB2   p2     {btn   vcm}
        XSA5   p2b    {atp   outp}
        XSB5   p1b    {outp  btp}
        XHCP   holdb  {vctl  vrep}
        XSA7   p2b    {atn   outn}
        XSB7   p1b    {outn  btn}
    }
}

# Pieces that split or share instances, with the fingers each instance
# contributes. The tail source is split either side of the input pair,
# which is drawn as four quarters in the order P N N P. Each mirror piece
# holds one diode finger next to the centre of the row.
proc ota_shared_pieces {} {
    set half [expr {[lindex [dict get [daysine_ota_devices] XMT] 3] / 2}]
    return [list \
        XMTL  vbp  [list XMT $half]  [ota_alternate vdda tail $half] \
        IN1   inp  {XMIPA 2 XMIPB 2} {tail xp tail foldp tail} \
        IN2   inn  {XMINB 2 XMINA 2} {tail foldn tail xn tail} \
        IN3   inn  {XMINA 2 XMINB 2} {tail xn tail foldn tail} \
        IN4   inp  {XMIPB 2 XMIPA 2} {tail foldp tail xp tail} \
        XMTR  vbp  [list XMT $half]  [lreverse [ota_alternate vdda tail $half]] \
        MPA   xp   {XM4P 4 XM3P 1}   {vss foldn vss foldn vss xp} \
        MNA   xn   {XM3N 1 XM4N 4}   {xn vss foldp vss foldp vss} \
        MNB   xn   {XM4N 4 XM3N 1}   {vss foldp vss foldp vss xn} \
        MPB   xp   {XM3P 1 XM4P 4}   {xp vss foldn vss foldn vss}]
}

proc ota_pieces {} {
    set devices [daysine_ota_devices]
    set pieces [dict create]
    set counted [dict create]
    foreach {piece gate nets} [ota_plain_pieces] {
        lassign [dict get $devices $piece] kind w l fingers
        set stripes [ota_alternate [lindex $nets 0] [lindex $nets 1] $fingers]
        if {[lindex $nets 2] eq "mirrored"} {set stripes [lreverse $stripes]}
        dict set pieces $piece [dict create instance $piece fingers $fingers gate $gate stripes $stripes]
        dict incr counted $piece $fingers
    }
    foreach {piece gate shares stripes} [ota_shared_pieces] {
        set first [lindex $shares 0]
        set total 0
        foreach {instance count} $shares {
            if {[lrange [dict get $devices $instance] 0 2] ne [lrange [dict get $devices $first] 0 2]} {
                ota_fail "$piece mixes $instance and $first of different kind or size"
            }
            incr total $count
            dict incr counted $instance $count
        }
        if {$total != [llength $stripes] - 1} {
            ota_fail "$piece has $total fingers but [llength $stripes] stripes"
        }
        dict set pieces $piece [dict create instance $first fingers $total gate $gate stripes $stripes]
    }

    # A finger count changed in the device table must be met by the pieces
    dict for {instance device} $devices {
        set drawn [expr {[dict exists $counted $instance] ? [dict get $counted $instance] : 0}]
        if {$drawn != [lindex $device 3]} {
            ota_fail "$instance has [lindex $device 3] fingers in the table and $drawn in the pieces"
        }
    }
    return $pieces
}

# Rows from top to bottom. The pieces from the first to the last named in
# centre sit symmetric about the axis, and "gap N" leaves N um between
# two guard rings.
proc ota_rows {} {
    return {
        R1 {centre {XMPC XDC}
            pieces {XMPC XMP0 XMP0C XMP2 XMRC XMR XDP XDPC XDR XDC
                    XSA5 XSA7 XHCP XSB5 XSB7}}
        R2 {centre {XMKP XMKN}
            pieces {XMKP XMLP XMLN XMKN}}
        R3 {centre {XMTL XMTR}
            pieces {XMTL gap 2.2 IN1 IN2 IN3 IN4 gap 2.2 XMTR}}
        R4 {centre {XMCP XMCN}
            pieces {XMCP MPA MNA MNB MPB XMCN}}
        R5 {centre {XMB0 XSB2}
            pieces {XMB0 XMB1 XMB2 XMB3 XMNC XDI XDXP XDXN XDNC gap 1.0
                    XHP XHN XSA1 XSA4 XSB4 XSB1 XSA3 XSA8 XHC XSB8 XSB3 XSA2 XSA6 XSB6 XSB2}}
    }
}

# Routing channels from top to bottom. Upper slots take the stripes and
# guard rings of the row above and lower slots the gates of the row below,
# so that their metal1 stubs never meet. Nets sharing a slot must not
# overlap.
proc ota_channels {} {
    return {
        C0 {upper {}
            lower {{vbpc} {vbp} {vrep pdb p2b holdb p1b}}}
        C1 {upper {{vdda} {pbs vbnc rps btp} {vbp atp} {vbpc atn} {vrep} {vctl} {outp} {outn} {btn}}
            lower {{vbpc} {vctl}}}
        C2 {upper {{vdda} {outp} {lsp lsn} {outn}}
            lower {{vbp} {inp} {inn}}}
        C3 {upper {{vdda} {tail} {xp} {foldp} {xn} {foldn}}
            lower {{vbnc} {xp} {xn}}}
        C4 {upper {{vss} {foldp} {outp} {foldn} {xp} {xn} {outn}}
            lower {{ibias vbnc p1} {pd p2} {hold}}}
        C5 {upper {{vss} {vrep} {ibias atp} {vbp atn} {vbpc ab} {vbnc btp}
                   {xp btn} {xn bb} {vcm} {outp} {outn} {vctl}}
            lower {}}
    }
}

# Vertical metal3 trunks by net, placed by an offset from a piece or from
# the axis, with the cell edge that a pin trunk is carried to
proc ota_trunks {} {
    return {
        ibias  XMB0   -1.9    bottom
        vdda   XMB0   -1.1    {}
        vss    XMB0    0.6    {}
        vbpc   XMB3   -1.5    {}
        vrep   XMB3    1.2    {}
        vbp    XMNC   -1.6    {}
        foldp  axis   -3.735  {}
        xp     axis   -2.22   {}
        vbnc   axis   -1.22   {}
        xn     axis   -0.22   {}
        foldn  axis    3.735  {}
        pd     XDNC   -0.64   bottom
        p1     XSB1   -0.2    bottom
        p2     XSA4   -0.7    bottom
        hold   XHN     0.9    bottom
        vcm    XSA3    0.8    bottom
        pdb    XDR    -1.0    top
        p2b    XSA5    0.8    top
        holdb  XHCP    0.4    top
        p1b    XSB5    0.8    top
    }
}

# Bay trunks from left to right and the capacitor groups of each column
# from top to bottom, each with its top-plate nets and its bottom-plate
# net. The nets of the left column come first in the bay, so that no two
# metal4 straps overlap.
proc ota_bay {} {
    return {
        trunks {outp outn vctl atp atn ab btp btn bb}
        pins   {outp bottom outn bottom}
        left   {
            {XCCP1 outp  XCCN1 outn  XCCP2 outp  XCCN2 outn  XCCP3 outp  XCCN3 outn  bottom vctl}
        }
        right  {
            {XCAP  atp   XCAN  atn   bottom ab}
            {XCBP  btp   XCBN  btn   bottom bb}
        }
    }
}

# Pins carried on a channel track to the left edge
proc ota_left_pins {} {
    return {
        inp   C2 lower
        inn   C2 lower
        vdda  C1 upper
        vss   C4 upper
    }
}

# ------------------------------------------------------------------
# OTA geometry
# ------------------------------------------------------------------

# Routing pitches and clearances, in um
proc ota_rules {} {
    return [dict create \
        track_pitch   0.5  \
        track_width   0.28 \
        channel_edge  0.45 \
        part_gap      0.25 \
        trunk_width   0.34 \
        trunk_apart   0.7  \
        slot_apart    0.3  \
        via_apart     0.32 \
        bay_pitch     1.0  \
        row_margin    1.0  \
        cap_pitch     6.6  \
        cap_half      3.43 \
        group_gap     1.6]
}

proc ota_kind_type {kind} {
    return [expr {[string match nfet* $kind] ? "n" : "p"}]
}

proc ota_body {kind} {
    switch -- $kind {
        pfet_01v8_lvt {return tail}
        pfet_01v8     {return vdda}
        default       {return vss}
    }
}

# Guard ring centre line, diffusion centre and gate contact row of a
# generated device, relative to its origin
proc ota_piece_shape {kind w l fingers} {
    set type [ota_kind_type $kind]
    if {$fingers == 1} {
        set half_x [expr {$l / 2.0 + 0.145 + 0.57}]
    } else {
        set half_x [expr {$fingers * [ota_pitch $l] / 2.0 + 0.57}]
    }
    if {$type eq "n"} {
        set half_y [expr {$w / 2.0 + 0.63}]
        set diff_y -0.155
        set pad_y  [expr {$w / 2.0 + 0.12}]
    } else {
        set half_y [expr {$w / 2.0 + 0.655}]
        set diff_y -0.18
        set pad_y  [expr {$w / 2.0 + 0.14}]
    }
    set pad_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    return [dict create half_x $half_x half_y $half_y diff_y $diff_y pad_y $pad_y pad_half $pad_half]
}

# The whole floorplan in the cell's own um
proc ota_model {} {
    set rules    [ota_rules]
    set devices  [daysine_ota_devices]
    set pieces   [ota_pieces]
    set pitch    [dict get $rules track_pitch]
    set edge     [dict get $rules channel_edge]
    set model    [dict create]

    # Pieces along each row
    set placed [dict create]
    set row_list {}
    foreach {row spec} [ota_rows] {
        lappend row_list $row
        set x 0.0
        set previous ""
        set gap 0.0
        set items [dict get $spec pieces]
        set names {}
        set positions [dict create]
        for {set i 0} {$i < [llength $items]} {incr i} {
            set item [lindex $items $i]
            if {$item eq "gap"} {
                incr i
                set gap [lindex $items $i]
                continue
            }
            set piece [dict get $pieces $item]
            lassign [dict get $devices [dict get $piece instance]] kind w l
            set shape [ota_piece_shape $kind $w $l [dict get $piece fingers]]
            set half_x [dict get $shape half_x]
            # Rings of unequal height are kept apart, since their taps and
            # contacts would overlap only in part
            if {$previous ne "" && $gap == 0.0 && \
                    abs([dict get $placed $previous half_y] - [dict get $shape half_y]) > 0.001} {
                set gap 0.7
            }
            if {$previous eq ""} {
                set centre $half_x
            } else {
                set centre [expr {$x + $gap + $half_x}]
            }
            set x [expr {$centre + $half_x}]
            set gap 0.0
            set previous $item
            lappend names $item
            dict set positions $item $centre
            dict set placed $item [dict merge $piece $shape [dict create \
                row $row kind $kind w $w l $l type [ota_kind_type $kind] body [ota_body $kind]]]
        }
        lassign [dict get $spec centre] first last
        set middle [expr {([dict get $positions $first] - [dict get $placed $first half_x] + \
            [dict get $positions $last] + [dict get $placed $last half_x]) / 2.0}]
        foreach name $names {
            dict set placed $name x [expr {[dict get $positions $name] - $middle}]
        }
        dict set model rows $row $names
    }

    # Channels and rows from the top down, with y growing downwards first
    set channel_names [dict keys [ota_channels]]
    set y 0.0
    set tracks [dict create]
    set index 0
    foreach channel $channel_names {
        set spec [dict get [ota_channels] $channel]
        set above [lindex $row_list [expr {$index - 1}]]
        set below [lindex $row_list $index]
        set last ""
        foreach part {upper lower} {
            set step $pitch
            if {$last ne ""} {set step [expr {$pitch + [dict get $rules part_gap]}]}
            foreach slot [dict get $spec $part] {
                set y [expr {$last eq "" ? $y + $edge : $last + $step}]
                set step $pitch
                foreach net $slot {
                    dict set tracks $channel $part $net $y
                }
                set last $y
            }
        }
        set y [expr {$y + $edge}]
        if {$below ne ""} {
            set height 0.0
            foreach name [dict get $model rows $below] {
                set height [expr {max($height, 2.0 * [dict get $placed $name half_y])}]
            }
            dict set model row_top $below $y
            set y [expr {$y + $height}]
            dict set model baseline $below $y
            foreach name [dict get $model rows $below] {
                dict set placed $name y [expr {$y - [dict get $placed $name half_y]}]
            }
        }
        incr index
    }
    set stack_height $y
    dict set model channels $channel_names

    # Horizontal extent of the rows
    set left 1e9
    set right -1e9
    dict for {name piece} $placed {
        set left  [expr {min($left, [dict get $piece x] - [dict get $piece half_x])}]
        set right [expr {max($right, [dict get $piece x] + [dict get $piece half_x])}]
    }
    set margin [dict get $rules row_margin]
    set shift_x [expr {$margin - $left}]

    # Capacitor columns either side of the bay; the left one is mirrored
    # so that both reach the bay with their top plates
    set bay [ota_bay]
    set cap_half [dict get $rules cap_half]
    set left_x  [expr {$right + $margin + $cap_half}]
    set bay_left [expr {$left_x + $cap_half + $margin}]
    set trunks {}
    foreach {net anchor offset edge_pin} [ota_trunks] {
        if {$anchor eq "axis"} {
            set x [expr {$offset + $shift_x}]
        } else {
            set x [expr {[dict get $placed $anchor x] + $offset + $shift_x}]
        }
        lappend trunks [list $net [ota_grid $x] $edge_pin]
    }
    set position 0
    foreach net [dict get $bay trunks] {
        set x [expr {$bay_left + $position * [dict get $rules bay_pitch] + 0.5}]
        set edge_pin ""
        if {[dict exists [dict get $bay pins] $net]} {set edge_pin [dict get [dict get $bay pins] $net]}
        lappend trunks [list $net [expr {$x + $shift_x}] $edge_pin bay]
        incr position
    }
    set bay_right [expr {$bay_left + $position * [dict get $rules bay_pitch]}]
    set right_x [expr {$bay_right + $margin + $cap_half}]
    set cell_width [expr {$right_x + $cap_half + $shift_x}]

    set groups {}
    set column_height 0.0
    foreach side {left right} column_x [list $left_x $right_x] {
        set y_cap 0.0
        foreach group [dict get $bay $side] {
            set count [expr {([llength $group] - 2) / 2}]
            set y_cap [expr {$y_cap + $margin}]
            set origin [expr {$y_cap + $count * [dict get $rules cap_pitch] / 2.0}]
            set y_cap [expr {$y_cap + $count * [dict get $rules cap_pitch]}]
            lappend groups [list $side [expr {$column_x + $shift_x}] $origin $count $group]
            set y_cap [expr {$y_cap + [dict get $rules group_gap]}]
        }
        set column_height [expr {max($column_height, $y_cap)}]
    }
    set cell_height [expr {max($stack_height + $margin, $column_height)}]

    # Flip y so that the cell's own origin is at its lower left
    dict for {name piece} $placed {
        dict set placed $name x [ota_grid [expr {[dict get $piece x] + $shift_x}]]
        dict set placed $name y [ota_grid [expr {$cell_height - [dict get $piece y]}]]
    }
    dict for {channel parts} $tracks {
        dict for {part nets} $parts {
            dict for {net y} $nets {
                dict set tracks $channel $part $net [expr {$cell_height - $y}]
            }
        }
    }
    foreach row $row_list {
        dict set model baseline $row [expr {$cell_height - [dict get $model baseline $row]}]
        dict set model row_top $row [expr {$cell_height - [dict get $model row_top $row]}]
    }
    set cap_groups {}
    foreach entry $groups {
        lassign $entry side x origin count group
        lappend cap_groups [list $side $x [expr {$cell_height - $origin}] $count $group]
    }

    dict set model pieces $placed
    dict set model tracks $tracks
    dict set model trunks $trunks
    dict set model caps $cap_groups
    dict set model width $cell_width
    dict set model height $cell_height
    dict set model row_order $row_list
    return $model
}

# ------------------------------------------------------------------
# OTA wiring
# ------------------------------------------------------------------

proc ota_fail {message} {
    error "daysine_ota: $message"
}

# Stubs, tracks, trunks, straps and pins derived from the floorplan
proc ota_wiring {model} {
    set rules    [ota_rules]
    set pieces   [dict get $model pieces]
    set tracks   [dict get $model tracks]
    set channels [dict get $model channels]
    set rows     [dict get $model row_order]
    set height   [dict get $model height]

    # Metal1 stubs from stripes and guard rings down, and from gates up
    set stubs {}
    set points [dict create]
    set index 0
    foreach channel $channels {
        set above [lindex $rows [expr {$index - 1}]]
        set below [lindex $rows $index]
        if {$index > 0} {
            set rings [dict create]
            foreach name [dict get $model rows $above] {
                set piece [dict get $pieces $name]
                set x0 [dict get $piece x]
                set y0 [dict get $piece y]
                set top_y [expr {$y0 + [dict get $piece diff_y]}]
                foreach offset [ota_stripes [dict get $piece l] [dict get $piece fingers]] \
                        net [dict get $piece stripes] {
                    if {![dict exists $tracks $channel upper $net]} {
                        ota_fail "no upper track for $net in $channel ($name)"
                    }
                    set x [expr {$x0 + $offset}]
                    set y [dict get $tracks $channel upper $net]
                    lappend stubs [list $x $y $top_y]
                    dict lappend points "$channel upper $net" $x
                }
                set ring_y [expr {$y0 - [dict get $piece half_y] + 0.3}]
                foreach side {-1 1} {
                    set x [expr {$x0 + $side * [dict get $piece half_x]}]
                    dict set rings [format %.3f $x] [list $x $ring_y [dict get $piece body]]
                }
            }
            dict for {key ring} $rings {
                lassign $ring x ring_y net
                if {![dict exists $tracks $channel upper $net]} {
                    ota_fail "no upper track for guard ring net $net in $channel"
                }
                set y [dict get $tracks $channel upper $net]
                lappend stubs [list $x $y $ring_y]
                dict lappend points "$channel upper $net" $x
            }
        }
        if {$below ne ""} {
            foreach name [dict get $model rows $below] {
                set piece [dict get $pieces $name]
                set net [dict get $piece gate]
                if {![dict exists $tracks $channel lower $net]} {
                    ota_fail "no lower track for $net in $channel ($name)"
                }
                set x [dict get $piece x]
                set y [dict get $tracks $channel lower $net]
                set pad_y [expr {[dict get $piece y] + [dict get $piece pad_y]}]
                lappend stubs [list $x $y $pad_y]
                dict lappend points "$channel lower $net" $x
            }
        }
        incr index
    }

    # Trunks to every track of their net
    set trunk_list {}
    set via2 {}
    set trunk_points [dict create]
    foreach trunk [dict get $model trunks] {
        lassign $trunk net x edge_pin bay
        set ys {}
        dict for {channel parts} $tracks {
            dict for {part nets} $parts {
                if {[dict exists $nets $net]} {
                    set y [dict get $nets $net]
                    lappend ys $y
                    lappend via2 [list $x $y]
                    dict lappend trunk_points "$channel $part $net" $x
                }
            }
        }
        lappend trunk_list [list $net $x $ys $edge_pin $bay]
    }

    # Capacitor straps on metal4. The kit draws a group's top plates from
    # -3.035 to 1.575 um about its origin and the bottom-plate contact
    # column from 2.91 to 3.43 um, mirrored in the left column.
    set straps {}
    set via3 {}
    set pitch [dict get $rules cap_pitch]
    foreach group [dict get $model caps] {
        lassign $group side x origin count members
        set direction [expr {$side eq "left" ? 1 : -1}]
        set bottom_net [lindex $members end]
        for {set k 0} {$k < $count} {incr k} {
            set net [lindex $members [expr {2 * $k + 1}]]
            set y [expr {$origin + ($count - 1) / 2.0 * $pitch - $k * $pitch}]
            lappend straps [list $net [expr {$x + $direction * 3.0}] $y 0.6]
        }
        set top [expr {$origin + $count * $pitch / 2.0}]
        lappend straps [list $bottom_net [expr {$x - $direction * 3.43}] [expr {$top - 0.25}] 0.5]
    }
    set reached {}
    foreach trunk $trunk_list {
        lassign $trunk net x ys edge_pin bay
        if {$bay ne ""} {
            foreach strap $straps {
                lassign $strap strap_net strap_x strap_y
                if {$strap_net ne $net} continue
                lappend ys $strap_y
                lappend via3 [list $x $strap_y]
            }
        }
        lappend reached [list $net $x $ys $edge_pin]
    }
    set trunk_list $reached

    # Track segments
    set segments {}
    dict for {channel parts} $tracks {
        dict for {part nets} $parts {
            dict for {net y} $nets {
                set key "$channel $part $net"
                set xs {}
                if {[dict exists $points $key]} {set xs [concat $xs [dict get $points $key]]}
                if {[dict exists $trunk_points $key]} {set xs [concat $xs [dict get $trunk_points $key]]}
                if {[llength $xs] == 0} {
                    ota_fail "track $key connects nothing"
                }
                if {[llength $xs] == 1} {
                    ota_fail "track $key has one connection at [lindex $xs 0]"
                }
                set low  [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
                set high [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
                dict set segments $key [list $low $high $y]
            }
        }
    }
    foreach {net channel part} [ota_left_pins] {
        set key "$channel $part $net"
        lassign [dict get $segments $key] low high y
        dict set segments $key [list 0.0 $high $y]
    }

    # Shared slots, trunk spacing and stacked vias
    set by_y [dict create]
    dict for {key segment} $segments {
        lassign $segment low high y
        dict lappend by_y [format %.3f $y] [list $low $high $key]
    }
    dict for {y list} $by_y {
        set sorted [lsort -real -index 0 $list]
        for {set i 1} {$i < [llength $sorted]} {incr i} {
            set previous [lindex $sorted [expr {$i - 1}]]
            set current [lindex $sorted $i]
            if {[lindex $current 0] < [lindex $previous 1] + [dict get $rules slot_apart]} {
                ota_fail "tracks [lindex $previous 2] and [lindex $current 2] overlap at y $y"
            }
        }
    }
    set spans {}
    foreach trunk $trunk_list {
        lassign $trunk net x ys edge_pin
        set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$edge_pin eq "top"} {set high $height}
        if {$edge_pin eq "bottom"} {set low 0.0}
        lappend spans [list $net $x $low $high $edge_pin]
    }
    for {set i 0} {$i < [llength $spans]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
            lassign [lindex $spans $i] net_a x_a low_a high_a
            lassign [lindex $spans $j] net_b x_b low_b high_b
            if {abs($x_a - $x_b) < [dict get $rules trunk_apart] && $low_a < $high_b && $low_b < $high_a} {
                ota_fail "trunks $net_a and $net_b are too close"
            }
        }
    }
    foreach via $via2 {
        lassign $via vx vy
        foreach stub $stubs {
            lassign $stub sx sy
            if {abs($sy - $vy) < 0.01 && abs($sx - $vx) < [dict get $rules via_apart]} {
                ota_fail "via2 at $vx $vy sits on a via1 at $sx"
            }
        }
    }

    return [dict create stubs $stubs segments $segments trunks $spans via2 $via2 \
        straps $straps via3 $via3]
}

# ------------------------------------------------------------------
# OTA cell
# ------------------------------------------------------------------

proc ota_port_order {} {
    return {inp inn outp outn vcm ibias p1 p1b p2 p2b hold holdb pd pdb vdda vss}
}

proc daysine_ota_draw {} {
    set model  [ota_model]
    set wiring [ota_wiring $model]
    set half_track [expr {[dict get [ota_rules] track_width] / 2.0}]
    set half_trunk [expr {[dict get [ota_rules] trunk_width] / 2.0}]
    ota_new_cell daysine_ota

    # Transistors with their gate rows joined
    dict for {name piece} [dict get $model pieces] {
        set parameters [list w [dict get $piece w] l [dict get $piece l] nf [dict get $piece fingers] \
            guard 1 topc 1 botc 0 viagl 100 viagr 100 viagt 0 viagb 0 full_metal 1]
        set x [dict get $piece x]
        set y [dict get $piece y]
        set cell [ota_place $name sky130_fd_pr__[dict get $piece kind] $parameters $x $y]
        set bbox [cellname list property $cell FIXED_BBOX]
        set drawn_x [magic::i2u [lindex $bbox 2]]
        set drawn_y [magic::i2u [lindex $bbox 3]]
        if {abs($drawn_x - [dict get $piece half_x]) > 0.003 || abs($drawn_y - [dict get $piece half_y]) > 0.003} {
            ota_fail "$name is drawn $drawn_x by $drawn_y, expected [dict get $piece half_x] by [dict get $piece half_y]"
        }
        set gates [ota_gates [dict get $piece l] [dict get $piece fingers]]
        if {[llength $gates] > 1} {
            set pad_y [expr {$y + [dict get $piece pad_y]}]
            set half [dict get $piece pad_half]
            ota_paint m1 [expr {$x + [lindex $gates 0] - $half}] [expr {$pad_y - 0.115}] \
                [expr {$x + [lindex $gates end] + $half}] [expr {$pad_y + 0.115}]
        }
    }

    # One well under each run of p-channel pieces with the same body, so
    # that the gaps between unequal rings leave no narrow well notch
    foreach row [dict get $model row_order] {
        set run {}
        foreach name [concat [dict get $model rows $row] {{}}] {
            set piece [expr {$name eq "" ? {} : [dict get $model pieces $name]}]
            if {[llength $run] > 0} {
                set last [dict get $model pieces [lindex $run end]]
                if {$name eq "" || [dict get $piece type] ne "p" || [dict get $piece body] ne [dict get $last body]} {
                    set first [dict get $model pieces [lindex $run 0]]
                    set top 0.0
                    foreach member $run {
                        set m [dict get $model pieces $member]
                        set top [expr {max($top, [dict get $m y] + [dict get $m half_y])}]
                    }
                    ota_paint nwell [expr {[dict get $first x] - [dict get $first half_x] - 0.265}] \
                        [expr {[dict get $model baseline $row] - 0.265}] \
                        [expr {[dict get $last x] + [dict get $last half_x] + 0.265}] [expr {$top + 0.265}]
                    set run {}
                }
            }
            if {$name ne "" && [dict get $piece type] eq "p"} {lappend run $name}
        }
    }

    # Stubs and tracks
    foreach stub [dict get $wiring stubs] {
        lassign $stub x track_y from_y
        ota_paint m1 [expr {$x - 0.115}] $track_y [expr {$x + 0.115}] $from_y
        ota_via1 $x $track_y
    }
    dict for {key segment} [dict get $wiring segments] {
        lassign $segment low high y
        ota_paint m2 $low [expr {$y - $half_track}] $high [expr {$y + $half_track}]
    }

    # Trunks
    foreach trunk [dict get $wiring trunks] {
        lassign $trunk net x low high
        ota_paint m3 [expr {$x - $half_trunk}] $low [expr {$x + $half_trunk}] $high
    }
    foreach via [dict get $wiring via2] {
        ota_via2 {*}$via
    }

    # Capacitors and their straps
    foreach group [dict get $model caps] {
        lassign $group side x origin count members
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w 5 l 5 nx 1 ny $count bconnect 1 tconnect 0]
        if {$side eq "left"} {
            getcell $cell h child 0 0 parent [ota_grid $x]um [ota_grid $origin]um
        } else {
            getcell $cell child 0 0 parent [ota_grid $x]um [ota_grid $origin]um
        }
        identify [lindex $members 0]
    }
    set bay_x [dict create]
    foreach trunk [dict get $wiring trunks] {
        lassign $trunk net x
        dict set bay_x $net $x
    }
    foreach strap [dict get $wiring straps] {
        lassign $strap net x y width
        set trunk_x [dict get $bay_x $net]
        set far [expr {$x < $trunk_x ? $trunk_x + 0.25 : $trunk_x - 0.25}]
        ota_paint m4 $x [expr {$y - $width / 2.0}] $far [expr {$y + $width / 2.0}]
    }
    foreach via [dict get $wiring via3] {
        ota_via3 {*}$via
    }

    # Ports
    set pins [daysine_ota_pins]
    set index 1
    foreach name [ota_port_order] {
        lassign [dict get $pins $name] layer x1 y1 x2 y2
        ota_label $name $layer $x1 $y1 $x2 $y2
        port make $index
        incr index
    }
    property FIXED_BBOX "0 0 [expr {round([dict get $model width] * 200)}] [expr {round([dict get $model height] * 200)}]"
    return daysine_ota
}

# Port name to {layer llx lly urx ury} in the cell's own um
proc daysine_ota_pins {} {
    set model  [ota_model]
    set wiring [ota_wiring $model]
    set height [dict get $model height]
    set half_track [expr {[dict get [ota_rules] track_width] / 2.0}]
    set half_trunk [expr {[dict get [ota_rules] trunk_width] / 2.0}]
    set pins [dict create]
    foreach {net channel part} [ota_left_pins] {
        lassign [dict get $wiring segments "$channel $part $net"] low high y
        dict set pins $net [list metal2 0.000 [ota_grid [expr {$y - $half_track}]] \
            0.600 [ota_grid [expr {$y + $half_track}]]]
    }
    foreach trunk [dict get $wiring trunks] {
        lassign $trunk net x low high edge_pin
        if {$edge_pin eq ""} continue
        if {$edge_pin eq "top"} {
            set y1 [expr {$height - 0.6}]
            set y2 $height
        } else {
            set y1 0.0
            set y2 0.6
        }
        dict set pins $net [list metal3 [ota_grid [expr {$x - $half_trunk}]] [ota_grid $y1] \
            [ota_grid [expr {$x + $half_trunk}]] [ota_grid $y2]]
    }
    foreach name [ota_port_order] {
        if {![dict exists $pins $name]} {ota_fail "port $name has no pin"}
    }
    return $pins
}

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

if {[catch {stage_draw} message]} {
    puts stderr "daysine_sinestep: $message"
    exit 1
}
load daysine_sinestep
gds write [file join $out_dir daysine_sinestep.gds]
quit -noprompt
