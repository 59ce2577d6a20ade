# ------------------------------------------------------------------
# ota.tcl -- FFZC OTA with its CMFB, drawn for Magic
# ------------------------------------------------------------------

# ---------------------------------------------------------------- devices
# w is the total width as in the schematic and l the length, in um.
# fingers are split evenly over the units that the group pattern gives.
# For rppd, fingers is the number of straight segments in series; for
# cmim, w and l are the plate. Nets: drain gate source, or the two
# resistor ends, or top and bottom plate.
#   name  type   w       l       fingers  place    nets
set devices {
    MT    nmos   60      0.25    12       bias     {tail  ibias tf}
    MB    nmos   2.5     0.25    1        bias     {ibias ibias nbs}
    MCT   nmos   10      0.25    2        bias     {ctail ibias ctf}
    MTF   nmos   10      0.13    2        foot1    {tf    pdn   vss}
    MBF   nmos   1       0.13    1        foot1    {nbs   pdn   vss}
    MBPD  nmos   1       0.13    1        foot1    {ibias pd    vss}
    M1A   nmos   120     0.5     24       input    {o1a   inp   tail}
    M1B   nmos   120     0.5     24       input    {o1b   inn   tail}
    MFA   nmos   50      0.25    10       ffpair   {dn    fa    fts}
    MFB   nmos   50      0.25    10       ffpair   {dp    fb    fts}
    MFT   nmos   80      0.13    16       fftail   {fts   nt    ftf}
    MTD   nmos   2       0.13    1        fftail   {nt    nt    ntf}
    MFTF  nmos   20      0.13    4        foot2    {ftf   pdn   vss}
    MTDF  nmos   1       0.13    1        foot2    {ntf   pdn   vss}
    MTPD  nmos   1       0.13    1        foot2    {nt    pd    vss}
    MFD   nmos   1.2     0.25    1        foot2    {nf    nf    ls}
    MLSF  nmos   1       0.13    1        foot2    {lsf   pdn   vss}
    MFPD  nmos   1       0.13    1        foot2    {nf    pd    vss}
    MC1   nmos   10      0.5     2        cmpair   {pa    cms   ctail}
    MC2   nmos   20      0.5     4        cmpair   {pb    vcm   ctail}
    MND   nmos   2       0.13    1        sink     {ncm   ncm   ndf}
    MCSA  nmos   13      0.13    2        sink     {dp    ncm   csf}
    MCSB  nmos   13      0.13    2        sink     {dn    ncm   csf}
    MCTF  nmos   1       0.13    1        foot3    {ctf   pdn   vss}
    MNDF  nmos   1       0.13    1        foot3    {ndf   pdn   vss}
    MNPD  nmos   1       0.13    1        foot3    {ncm   pd    vss}
    MCSF  nmos   4       0.13    1        foot3    {csf   pdn   vss}
    MH    pmos   60      0.13    12       header   {hp    pd    vdda}
    M2A   pmos   125     1       25       second   {dp    o1a   hp}
    M2B   pmos   125     1       25       second   {dn    o1b   hp}
    MLA   pmos   55      1       11       load     {o1a   gl    hp}
    MLB   pmos   55      1       11       load     {o1b   gl    hp}
    MPR   pmos   2.3     1       1        load     {nt    gl    hp}
    MPS   pmos   2.3     1       1        load     {nf    gl    hp}
    MXA   pmos   7       1       1        cross    {o1a   o1b   hp}
    MXB   pmos   7       1       1        cross    {o1b   o1a   hp}
    MPUA  pmos   1       0.13    1        pullup   {o1a   pdn   vdda}
    MPUB  pmos   1       0.13    1        pullup   {o1b   pdn   vdda}
    MPA   pmos   10      0.25    2        cmload   {pa    pa    vdda}
    MPB   pmos   10      0.25    2        cmload   {pb    pb    vdda}
    MPM   pmos   10      0.25    2        cmload   {ncm   pa    vdda}
    MPM2  pmos   5       0.25    1        cmload   {nt    pa    vdda}
    RCA   rppd   0.5     194     6        rcm      {o1a   gl}
    RCB   rppd   0.5     194     6        rcm      {o1b   gl}
    RFA   rppd   0.5     583.6   18       rff      {fa    nf}
    RFB   rppd   0.5     583.6   18       rff      {fb    nf}
    RLS   rppd   0.5     72      3        rls      {ls    lsf}
    RSA   rppd   0.5     194     6        rsense   {outp  cms}
    RSB   rppd   0.5     194     6        rsense   {outn  cms}
    ROP   rppd   3       1       1        rout     {dp    outp}
    RON   rppd   3       1       1        rout     {dn    outn}
    CCA   cmim   22.4    22.4    1        ccomp    {o1a   vdda}
    CCB   cmim   22.4    22.4    1        ccomp    {o1b   vdda}
    CFA   cmim   25.8    25.8    1        cff      {inp   fa}
    CFB   cmim   25.8    25.8    1        cff      {inn   fb}
    CSA   cmim   5.8     5.8     1        csense   {outp  cms}
    CSB   cmim   5.8     5.8     1        csense   {outn  cms}
}

# ---------------------------------------------------------------- groups
# Rows: n below the channel, p above it, r (resistors) right of n,
# c (capacitors) right of p. Letters are the group's devices in table
# order (A first); d is a one-finger dummy of the first device's size.
#   group   row  pattern
set groups {
    bias    n    dABCAd
    foot1   n    ABC
    input   n    dABBAd
    ffpair  n    dABBAd
    fftail  n    dABAd
    foot2   n    ABCDEF
    cmpair  n    dABBAd
    sink    n    dBACd
    foot3   n    ABCD
    header  p    A
    second  p    dABBAABBAABd
    load    p    dCABBAABBAABBAABBAABBAABDd
    cross   p    AB
    pullup  p    AB
    cmload  p    dABCDCBAd
    rcm     r    AB
    rff     r    AB
    rls     r    A
    rsense  r    AB
    rout    r    AB
    ccomp   c    AB
    cff     c    AB
    csense  c    AB
}

set ports {vdda vss inp inn outp outn vcm ibias pd pdn}

set groups_row [dict create]
foreach {group grow pattern} $groups { dict set groups_row $group $grow }

# ---------------------------------------------------------------- rules
# Every via is one 0.2 um tile (one cut) with 0.4 um pads around it, so
# that the pads meet the minimum area of Metal2 to Metal4.
set pitch_term  0.7
set wire        0.3
set pad         0.4
set track_w     0.4
set track_gap   0.3
set signal_gap  1.2
set signal_nets {o1a o1b dp dn fa fb inp inn outp outn}
set supply_w    1.0
set unit_gap    0.6
set group_gap   1.5
set ring_w      0.6
set ring_gap    0.8
set seg_pitch   2.0
set cap_gap     3.0
set tab_drop    3.2

# ---------------------------------------------------------------- helpers
proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal `from` to metal `to` at one point
proc stack {x y from to} {
    global pad
    set names {{} via1 via2 via3 via4}
    for {set m $from} {$m < $to} {incr m} {
        square metal$m $x $y $pad
        square metal[expr {$m + 1}] $x $y $pad
        square [lindex $names $m] $x $y 0.2
    }
}

# rectangles of one saved cell, in um, by layer
proc cell_rects {file} {
    set scale 0.01
    set layer ""
    set rects [dict create]
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $handle
    return $rects
}

proc bounds {list} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $list {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------- unit cells
set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out
addpath $out

# Draws one unit with the kit's generator in a cell of its own and
# returns its geometry: bounding box, diffusion stripes, gate pads.
proc mos_unit {type w l nf} {
    global unit_cache
    set key "$type $w $l $nf"
    if {[info exists unit_cache($key)]} { return $unit_cache($key) }

    set name [string map {. p} "ota_[string index $type 0]_w${w}_l${l}_f${nf}"]
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] [list \
        w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    sg13g2::sg13_lv_${type}_draw $parameters
    save $name

    set rects [cell_rects $name.mag]
    set all {}
    dict for {layer list} $rects {
        if {$layer ne "checkpaint"} { lappend all {*}$list }
    }
    set contact [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    set stripes {}
    foreach r [dict get $rects $contact] {
        lappend stripes [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    lassign [bounds [dict get $rects $contact]] -> sy1 -> sy2
    set gates [bounds [dict get $rects polycont]]
    set unit [dict create cell $name bbox [bounds $all] stripes [lsort -real $stripes] \
        stripe_y [list $sy1 $sy2] gate_y [list [lindex $gates 1] [lindex $gates 3]] \
        gate_x [list [lindex $gates 0] [lindex $gates 2]]]
    set unit_cache($key) $unit
    load ota
    return $unit
}

proc res_unit {w l} {
    global unit_cache
    set key "rppd $w $l"
    if {[info exists unit_cache($key)]} { return $unit_cache($key) }

    set name [string map {. p} "ota_r_w${w}_l${l}"]
    load $name
    box values 0 0 0 0
    # bar 0 keeps the heads to single contacts (CntB.h1)
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list \
        w $w l $l bar 0 guard 0 doports 0]]
    save $name

    set rects [cell_rects $name.mag]
    set heads [lsort -real -index 1 [dict get $rects polycont]]
    set all {}
    dict for {layer list} $rects {
        if {$layer ne "checkpaint"} { lappend all {*}$list }
    }
    set bottom [lindex $heads 0]
    set top [lindex $heads end]
    set unit [dict create cell $name bbox [bounds $all] \
        head_y [list [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}] \
                     [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}]]]
    set unit_cache($key) $unit
    load ota
    return $unit
}

proc cap_unit {w l} {
    global unit_cache
    set key "cmim $w $l"
    if {[info exists unit_cache($key)]} { return $unit_cache($key) }

    set name [string map {. p} "ota_c_w${w}_l${l}"]
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list \
        w $w l $l doports 0]]
    save $name

    set rects [cell_rects $name.mag]
    set unit [dict create cell $name bbox [bounds [dict get $rects metal5]] \
        top [bounds [dict get $rects mimcapcontact]]]
    set unit_cache($key) $unit
    load ota
    return $unit
}

# ---------------------------------------------------------------- table
set table [dict create]
foreach {name type w l fingers place nets} $devices {
    dict set table $name [dict create type $type w $w l $l fingers $fingers \
        place $place nets $nets]
}

proc members {group} {
    global devices
    set list {}
    foreach {name type w l fingers place nets} $devices {
        if {$place eq $group} { lappend list $name }
    }
    return $list
}

# ---------------------------------------------------------------- placement
load ota
drc off

set terminals {}
set instance 0

proc place {cell x y} {
    global instance
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    incr instance
}

# A terminal is a point on its net, reached by a vertical wire from the
# channel: metal3 from below, metal5 from above.
proc terminal {net x y side {group ""}} {
    global terminals
    lappend terminals [list $net [snap $x] [snap $y] $side $group]
}

# One transistor unit, with its drain and source straps on metal2 and
# its gates joined on metal1. Returns the footprint.
proc draw_mos {unit type x edge side nets} {
    global pitch_term pad wire
    lassign $nets drain gate source
    lassign [dict get $unit bbox] bx1 by1 bx2 by2
    lassign [dict get $unit stripe_y] sy1 sy2
    lassign [dict get $unit gate_y] gy1 gy2
    lassign [dict get $unit gate_x] gx1 gx2

    # gate stub above the pads
    set yg [expr {$gy2 + 0.2}]
    set top [expr {max($by2, $yg + $pad / 2.0)}]
    set bottom $by1
    set x1 [expr {min($bx1, -$pitch_term - $pad / 2.0)}]
    set x2 [expr {max($bx2, $pitch_term + $pad / 2.0)}]
    set cx [expr {$x - $x1}]
    if {$side eq "south"} {
        set cy [expr {$edge - $top}]
    } else {
        set cy [expr {$edge - $bottom}]
    }
    place [dict get $unit cell] $cx $cy

    # gates
    rect metal1 [expr {$cx + $gx1}] [expr {$cy + $gy1}] [expr {$cx + $gx2}] [expr {$cy + $gy2}]
    rect metal1 [expr {$cx - 0.15}] [expr {$cy + $gy1}] [expr {$cx + 0.15}] [expr {$cy + $yg + 0.15}]
    square via1 $cx [expr {$cy + $yg}] 0.2
    square metal2 $cx [expr {$cy + $yg}] $pad
    terminal $gate $cx [expr {$cy + $yg}] $side $::current_group

    # drains on even stripes at the top, sources on odd ones at the bottom
    set xd [expr {$cx - $pitch_term}]
    set xs [expr {$cx + $pitch_term}]
    set yd [expr {$cy + $sy2 - 0.15}]
    set ys [expr {$cy + $sy1 + 0.15}]
    set dx {}
    set sx {}
    set i 0
    foreach s [dict get $unit stripes] {
        set xs_i [expr {$cx + $s}]
        if {$i % 2 == 0} {
            lappend dx $xs_i
            square metal1 $xs_i $yd 0.3
            square via1 $xs_i $yd 0.2
        } else {
            lappend sx $xs_i
            square metal1 $xs_i $ys 0.3
            square via1 $xs_i $ys 0.2
        }
        incr i
    }
    lappend dx $xd
    lappend sx $xs
    rect metal2 [expr {[tcl::mathfunc::min {*}$dx] - 0.15}] [expr {$yd - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$dx] + 0.15}] [expr {$yd + 0.15}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$sx] - 0.15}] [expr {$ys - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$sx] + 0.15}] [expr {$ys + 0.15}]
    terminal $drain $xd $yd $side $::current_group
    terminal $source $xs $ys $side $::current_group

    return [list $x [expr {$cy + $bottom}] [expr {$x + $x2 - $x1}] [expr {$cy + $top}]]
}

# Places the groups of one row from x0, against the channel edge.
proc draw_row {row x0 edge side} {
    global groups table unit_gap group_gap
    set x $x0
    set feet {}
    foreach {group grow pattern} $groups {
        if {$grow ne $row} continue
        set ::current_group $group
        set names [members $group]
        set count [dict create]
        foreach letter [split $pattern ""] {
            dict incr count $letter
        }
        foreach letter [split $pattern ""] {
            if {$letter eq "d"} {
                set first [dict get $table [lindex $names 0]]
                set type [dict get $first type]
                set l [dict get $first l]
                set w [expr {[dict get $first w] / double([dict get $first fingers])}]
                set nf 1
                set rail [expr {$type eq "nmos" ? "vss" : "vdda"}]
                set nets [list $rail $rail $rail]
            } else {
                set name [lindex $names [expr {[scan $letter %c] - 65}]]
                set device [dict get $table $name]
                set type [dict get $device type]
                set l [dict get $device l]
                set units [dict get $count $letter]
                set fingers [dict get $device fingers]
                if {$fingers % $units != 0} {
                    error "$name: $fingers fingers do not split into $units units"
                }
                set nf [expr {$fingers / $units}]
                set w [expr {[dict get $device w] / double($fingers)}]
                set nets [dict get $device nets]
            }
            set unit [mos_unit $type [snap $w] $l $nf]
            set foot [draw_mos $unit $type $x $edge $side $nets]
            lappend feet $foot
            set x [expr {[lindex $foot 2] + $unit_gap}]
        }
        set x [expr {$x - $unit_gap + $group_gap}]
    }
    return [bounds $feet]
}

# Resistors as straight segments in series, joined on metal2 at
# alternate ends. Both ends of an even count face the channel.
proc draw_resistors {x0 edge} {
    global groups table seg_pitch group_gap pitch_term
    set x $x0
    set feet {}
    foreach {group grow pattern} $groups {
        if {$grow ne "r"} continue
        set names [members $group]
        foreach letter [split $pattern ""] {
            set name [lindex $names [expr {[scan $letter %c] - 65}]]
            set device [dict get $table $name]
            set segments [dict get $device fingers]
            set w [dict get $device w]
            set l [snap [expr {[dict get $device l] / double($segments)}]]
            set unit [res_unit $w $l]
            lassign [dict get $unit bbox] bx1 by1 bx2 by2
            lassign [dict get $unit head_y] hy1 hy2
            set cy [expr {$edge - $by2}]
            set step [expr {max($seg_pitch, $bx2 - $bx1 + 1.2)}]
            set cx [expr {$x - $bx1}]
            set previous {}
            for {set i 0} {$i < $segments} {incr i} {
                place [dict get $unit cell] $cx $cy
                if {$i > 0} {
                    set y [expr {$cy + ($i % 2 ? $hy1 : $hy2)}]
                    rect metal2 [expr {$previous - 0.15}] [expr {$y - 0.15}] \
                        [expr {$cx + 0.15}] [expr {$y + 0.15}]
                }
                set previous $cx
                lappend feet [list [expr {$cx + $bx1}] [expr {$cy + $by1}] \
                    [expr {$cx + $bx2}] [expr {$cy + $by2}]]
                if {$i < $segments - 1} { set cx [expr {$cx + $step}] }
            }
            lassign [dict get $device nets] a b
            set first [expr {$x - $bx1}]
            terminal $a $first [expr {$cy + $hy2}] south
            if {$segments % 2} {
                # odd count: the far end is at the bottom, and its wire
                # rises beside the segment, clear of the top head
                set y [expr {$cy + $hy1}]
                set xb [expr {$cx + $pitch_term}]
                rect metal2 [expr {$cx - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
                terminal $b $xb $y south
            } else {
                terminal $b $cx [expr {$cy + $hy2}] south
            }
            set x [expr {$cx + $bx2 + $group_gap}]
        }
    }
    return [bounds $feet]
}

# MIM capacitors above the channel. The bottom plate leaves on Metal5,
# the top plate on TopMetal1 down to a TopVia1 beside the plate.
proc draw_caps {x0 edge} {
    global groups table cap_gap tab_drop
    set x $x0
    set feet {}
    foreach {group grow pattern} $groups {
        if {$grow ne "c"} continue
        set names [members $group]
        foreach letter [split $pattern ""] {
            set name [lindex $names [expr {[scan $letter %c] - 65}]]
            set device [dict get $table $name]
            set unit [cap_unit [dict get $device w] [dict get $device l]]
            lassign [dict get $unit bbox] bx1 by1 bx2 by2
            lassign [dict get $unit top] tx1 ty1 tx2 ty2
            set cx [expr {$x - $bx1}]
            set cy [expr {$edge + $tab_drop - $by1}]
            place [dict get $unit cell] $cx $cy
            lassign [dict get $device nets] top bottom

            set xt [expr {$cx + min(1.5, $tx2 - 0.85)}]
            set yv [expr {$cy + $by1 - 1.6}]
            rect metal6 [expr {$xt - 0.85}] [expr {$yv - 0.85}] [expr {$xt + 0.85}] [expr {$cy + $ty1 + 1.0}]
            square via5 $xt $yv 0.62
            square metal5 $xt $yv 0.62
            terminal $top $xt $yv plate

            set xb [expr {$cx - min(1.5, $tx2 - 0.85)}]
            terminal $bottom $xb [expr {$cy + $by1 + 0.5}] plate

            lappend feet [list [expr {$cx + $bx1}] $edge [expr {$cx + $bx2}] [expr {$cy + $by2}]]
            set x [expr {$cx + $bx2 + $cap_gap}]
        }
    }
    return [bounds $feet]
}

# Tap ring on Metal1 around a region, tied to its rail at both upper
# or lower corners.
proc ring {box diff contact rail side} {
    global ring_w ring_gap
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 - $ring_gap - $ring_w}]
    set y1 [expr {$y1 - $ring_gap - $ring_w}]
    set x2 [expr {$x2 + $ring_gap + $ring_w}]
    set y2 [expr {$y2 + $ring_gap + $ring_w}]
    set h [expr {$ring_w / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $ring_w}] \
                            $x1 [expr {$y2 - $ring_w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + $ring_w}] $y2 \
                            [expr {$x2 - $ring_w}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        if {$c - $a > $d - $b} {
            rect $contact [expr {$a + 0.2}] [expr {($b + $d) / 2.0 - 0.08}] [expr {$c - 0.2}] [expr {($b + $d) / 2.0 + 0.08}]
        } else {
            rect $contact [expr {($a + $c) / 2.0 - 0.08}] [expr {$b + 0.2}] [expr {($a + $c) / 2.0 + 0.08}] [expr {$d - 0.2}]
        }
        rect metal1 [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
    set ty [expr {$side eq "south" ? $y2 - $h : $y1 + $h}]
    foreach tx [list [expr {$x1 + $h}] [expr {$x2 - $h}]] {
        square via1 $tx $ty 0.2
        square metal2 $tx $ty $::pad
        terminal $rail $tx $ty $side
    }
    return [list $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------- rows
# The channel runs from y = 0 up to its height. Each transistor row
# keeps a band between it and the channel for its groups' local buses,
# one level for every net of the group.
set clear [expr {$ring_gap + $ring_w + 0.5}]
set level_pitch [expr {$track_w + 0.6}]

set levels 1
foreach {group grow pattern} $groups {
    if {$grow ni {n p}} continue
    set group_nets [expr {$grow eq "n" ? "vss" : "vdda"}]
    foreach name [members $group] {
        foreach net [dict get $table $name nets] {
            if {$net ni $group_nets} { lappend group_nets $net }
        }
    }
    set bus_nets($group) $group_nets
    set levels [expr {max($levels, [llength $group_nets])}]
}
set band [expr {$levels * $level_pitch + 0.3}]

set nedge [expr {-$clear - $band}]
set nrow [draw_row n 0 $nedge south]
set nring [ring [lreplace $nrow 3 3 [expr {-$clear + $ring_gap}]] psd psc vss south]
set rx [expr {[lindex $nring 2] + 1.0 + $ring_w + $ring_gap}]
set rrow [draw_resistors $rx [expr {-$clear}]]
set rring [ring $rrow psd psc vss south]

# tracks, one per net, from the nets mostly below the channel up to
# those mostly above it
set nets {}
dict for {name device} $table {
    set grow [dict get $groups_row [dict get $device place]]
    foreach net [dict get $device nets] {
        lappend nets $net
        if {![info exists north($net)]} { set north($net) 0; set south($net) 0 }
        if {$grow in {p c}} { incr north($net) } else { incr south($net) }
    }
}
set order {}
foreach net [lsort -unique $nets] {
    if {$net in {vss vdda}} continue
    lappend order [list $net [expr {double($north($net)) / ($north($net) + $south($net))}]]
}
set order [concat vss [lmap item [lsort -real -index 1 $order] {lindex $item 0}] vdda]

# Signal tracks of the differential path keep a wider gap to their
# neighbours, since the coupling between a pair counts twice for the
# differential mode.
set y 0.5
set previous ""
foreach net $order {
    set width [expr {$net in {vss vdda} ? $supply_w : $track_w}]
    if {$previous ne ""} {
        set wide [expr {$net in $signal_nets || $previous in $signal_nets}]
        set y [expr {$y + ($wide ? $signal_gap : $track_gap)}]
    }
    set track_y($net) [expr {$y + $width / 2.0}]
    set track_h($net) $width
    set y [expr {$y + $width}]
    set previous $net
}
set y [expr {$y + $track_gap}]
set channel [expr {$y + 0.2}]

set pedge [expr {$channel + $clear + $band}]
set prow [draw_row p 0 $pedge north]
set pring [ring [lreplace $prow 1 1 [expr {$channel + $clear - $ring_gap}]] nsd nsc vdda north]
lassign $pring px1 py1 px2 py2
rect nwell [expr {$px1 - 0.5}] [expr {$py1 - 0.5}] [expr {$px2 + 0.5}] [expr {$py2 + 0.5}]
set crow [draw_caps [expr {$px2 + 2.5}] [expr {$channel + 0.5}]]

# ---------------------------------------------------------------- wiring
# Within a group, the terminals of one net meet on a local bus (Metal4)
# and one of them, the nearest the middle, goes on to the channel.
foreach t $terminals {
    lassign $t net x y side group
    if {$group ne ""} { lappend members_of($group,$net) $x }
}

foreach t $terminals {
    lassign $t net x y side group
    set ty $track_y($net)
    set trunk 1
    set bus ""
    if {$group ne "" && [llength $members_of($group,$net)] > 1} {
        set xs $members_of($group,$net)
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best [lindex [lsort -real -command {apply {{a b} {
            upvar 1 middle m
            expr {abs($a - $m) < abs($b - $m) ? -1 : (abs($a - $m) > abs($b - $m) ? 1 : 0)}
        }}} $xs] 0]
        set trunk [expr {$x == $best}]
        set level [lsearch $bus_nets($group) $net]
        if {$side eq "south"} {
            set bus [expr {$nedge + 0.5 + $level * $level_pitch}]
        } else {
            set bus [expr {$pedge - 0.5 - $level * $level_pitch}]
        }
        set bus_y($group,$net) $bus
    }
    if {$trunk} {
        lappend span($net) $x
        set end $ty
    } else {
        set end $bus
    }
    if {$side eq "south"} {
        stack $x $y 2 3
        rect metal3 [expr {$x - $wire / 2.0}] $y [expr {$x + $wire / 2.0}] [expr {$end + 0.15}]
        if {$trunk} { stack $x $ty 3 4 }
        if {$bus ne ""} { stack $x $bus 3 4 }
    } else {
        if {$side eq "north"} { stack $x $y 2 5 }
        rect metal5 [expr {$x - $wire / 2.0}] [expr {$end - 0.15}] [expr {$x + $wire / 2.0}] $y
        if {$trunk} { stack $x $ty 4 5 }
        if {$bus ne ""} { stack $x $bus 4 5 }
    }
}

foreach key [array names bus_y] {
    set xs $members_of($key)
    set h [expr {$track_w / 2.0}]
    rect metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$bus_y($key) - $h}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$bus_y($key) + $h}]
}

foreach net $order {
    set h [expr {$track_h($net) / 2.0}]
    set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.5}]
    rect metal4 $x1 [expr {$track_y($net) - $h}] $x2 [expr {$track_y($net) + $h}]
    puts [format "track %-6s y %6.2f x %7.2f to %7.2f, %d wires" $net $track_y($net) $x1 $x2 [llength $span($net)]]
    set track_x($net) $x1
}

# ---------------------------------------------------------------- ports
set index 1
foreach net $ports {
    set h [expr {$track_h($net) / 2.0}]
    set x $track_x($net)
    box values [snap $x] [snap [expr {$track_y($net) - $h}]] [snap [expr {$x + 1.0}]] \
        [snap [expr {$track_y($net) + $h}]]
    label $net c metal4
    port make $index
    incr index
}

# ---------------------------------------------------------------- probed nets
# The stability bench breaks the loops at dp and dn, and the loop bench
# sets a nodeset on the others. Labels keep their names in any extraction.
foreach net {dp dn o1a o1b gl hp fa fb nf tail fts cms} {
    set h [expr {$track_h($net) / 2.0}]
    set x $track_x($net)
    box values [snap $x] [snap [expr {$track_y($net) - $h}]] [snap [expr {$x + 1.0}]] \
        [snap [expr {$track_y($net) + $h}]]
    label $net c metal4
}

# ---------------------------------------------------------------- output
select top cell
puts "ota: [llength $terminals] terminals, [llength $order] tracks, bbox [box values]"
save ota
gds write ota.gds
quit -noprompt
