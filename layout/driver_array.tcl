# ----------------------------------------------------------------------------
# driver_array.tcl    Magic layout of the switched-cascode driver array
# ----------------------------------------------------------------------------

drc off
units microns
load driver_array
cellname delete (UNNAMED)

# ============================================================================
# Drawing helpers
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Generated cells are centred on their origin, so the instance is moved by
# half its size to put that origin on (x, y).
proc device {kind inst x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind $inst {*}$args
    select cell $inst
    set b [box values]
    move to [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 2.0}] \
            [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 2.0}]
    select clear
}

# The kit's via and tap procedures read the box in internal units.
proc kitvia {kind x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    units internal
    sky130::${kind}_draw
    units microns
}

proc via1 {x y} { kitvia via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { kitvia via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} { kitvia via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# Via1 on a generated 0.23 um strip, which is narrower than the via's
# metal1 enclosure.
proc stripvia {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Vertical and horizontal wires of width w centred on a line
proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2 {w 0.4}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

# ============================================================================
# Floorplan
# ============================================================================

# Half-unit slots, segment of each slot from left to right. The row is
# mirror-symmetric, so every segment has its centroid at x = 0, and no
# segment holds two neighbouring slots on one side of the centre.
set pitch    5.6
set segments {2 1 2 0 2 1 1 2 0 2 1 2}
set half     [expr {([llength $segments] - 1) / 2.0}]

# Trunks under the row in three groups, x, g and cg. The extra space
# between groups keeps the gate trunks away from the x and cg trunks.
proc trunk {name k} {
    set group [dict get {x 0 g 1 cg 2} $name]
    return [expr {-2.9 - 0.8 * (3 * $group + $k) - 0.4 * $group}]
}

# Each trunk runs only as far as its farthest tap
proc reach {name k x} { lappend ::reach($name$k) $x }

# ============================================================================
# Array row
# ============================================================================

# Each slot is one nf=8 device whose fingers 1 to 4 are the input half-unit
# and fingers 5 to 8 its cascode, on one diffusion. Strips 0 2 4 6 8 are x,
# 1 3 are vss and 5 7 are d.
proc strip {sx n} { return [expr {$sx - 1.92 + 0.48 * $n}] }

set i 0
foreach k $segments {
    set sx [expr {($i - $half) * $pitch}]
    device sky130_fd_pr__nfet_01v8 xu$i $sx 0 w 2 l 0.15 nf 8 guard 0

    # input gate bars and spine, down to trunk gk
    set yg [trunk g $k]
    rect m1 [expr {$sx - 2.55}]  1.16 [expr {$sx - 0.095}]  1.39
    rect m1 [expr {$sx - 2.55}] -1.39 [expr {$sx - 0.575}] -1.16
    rect m1 [expr {$sx - 2.55}] [expr {$yg - 0.18}] [expr {$sx - 2.29}] 1.39
    via1 [expr {$sx - 2.42}] $yg
    reach g $k [expr {$sx - 2.42}]

    # cascode gate bars and spine, down to trunk cgk
    set yc [trunk cg $k]
    rect m1 [expr {$sx + 0.575}]  1.16 [expr {$sx + 2.55}]  1.39
    rect m1 [expr {$sx + 0.095}] -1.39 [expr {$sx + 2.55}] -1.16
    rect m1 [expr {$sx + 2.29}] [expr {$yc - 0.18}] [expr {$sx + 2.55}] 1.39
    via1 [expr {$sx + 2.42}] $yc
    reach cg $k [expr {$sx + 2.42}]

    # strips to the d, vss and x buses
    foreach n {5 7} { stripvia [strip $sx $n] 0.55 }
    foreach n {1 3} { stripvia [strip $sx $n] 0 }
    foreach n {0 2 4 6 8} { stripvia [strip $sx $n] -0.55 }
    hwire m2 -0.55 [expr {$sx - 2.1}] [expr {$sx + 2.1}] 0.3

    # x down to trunk xk, d up to the wide strip
    set yx [trunk x $k]
    via2 [expr {$sx + 0.6}] -0.55
    vwire m3 [expr {$sx + 0.6}] -0.55 $yx
    via2 [expr {$sx + 0.6}] $yx
    reach x $k [expr {$sx + 0.6}]
    via2 [expr {$sx + 0.96}] 0.55
    incr i
}
set row_end [expr {$half * $pitch + 2.1}]

# End dummies, strips and gate tied to the substrate taps
set dummy [expr {$half * $pitch + 3.1}]
foreach x [list -$dummy $dummy] {
    device sky130_fd_pr__nfet_01v8 xdummy[expr {$x < 0 ? "l" : "r"}] $x 0 w 2 l 0.15 nf 1 guard 0 viagate 0
    rect li [expr {$x - 0.305}]  0.95  [expr {$x + 0.305}]  1.985
    rect li [expr {$x - 0.305}] -1.985 [expr {$x + 0.305}] -0.95
}
set tap [expr {$dummy + 0.7}]
kitvia subconn -$tap  1.9  $tap  2.07
kitvia subconn -$tap -2.07 $tap -1.9

# vss bus through the dummies' inner strips, out to the left edge
hwire m2 0 -43.2 [expr {$dummy + 0.2}] 0.3
foreach x [list [expr {-$dummy + 0.24}] [expr {$dummy - 0.24}]] { stripvia $x 0 }

# d on metal2 and metal3 along the row, out at the centre
hwire m2 0.55 -$row_end $row_end 0.3
hwire m3 0.55 -$row_end $row_end 0.5
vwire m3 0 0.55 2.6
rect m3 -1.0 2.6 1.0 3.6

# ============================================================================
# Capacitors and gate feeds
# ============================================================================

# Each segment has a column under the row, which holds its coupling
# capacitor and gate feed resistor, its cascode gate capacitor and then its
# periphery. No capacitor lies over the row, so none couples g to d.
set column_pitch 27.5
proc column {k} { return [expr {-41.25 + $::column_pitch * $k}] }
set cap_top     [expr {[trunk cg 2] - 2.7}]
set decap_top   [expr {$cap_top - 16.0}]
set decap_size   15
set vss_line    [expr {$decap_top - 16.0}]
set feed_dx      17.5
set cg_dx        19.885
set x_dx         26.125

foreach k {0 1 2} size {8 11 14} {
    set left [column $k]
    set width [expr {$size + 1.86}]
    set cy [expr {$cap_top - ($size + 0.4) / 2.0}]
    device sky130_fd_pr__cap_mim_m3_1 xc${k}0 [expr {$left + $width / 2.0}] $cy w $size l $size

    # top plate up to the g bar
    set plate_left [expr {$left + 0.2}]
    rect m4 [expr {$plate_left + 0.5}] [expr {$cap_top - 0.7}] [expr {$plate_left + $size - 0.5}] [expr {$cap_top + 0.4}]

    # gate feed resistor, gk at its top end and bk at its bottom end
    set rx [expr {$left + $feed_dx}]
    set ry [expr {$cap_top - 4.66}]
    device sky130_fd_pr__res_high_po_0p35 xr${k}0 $rx $ry l 3.5

    # gk from its trunk to the resistor and the bottom plate
    set yg [trunk g $k]
    via2 $rx $yg
    reach g $k $rx
    vwire m3 $rx $yg [expr {$cap_top - 1.4}]
    hwire m3 [expr {$cap_top - 0.8}] [expr {$left + $width - 0.5}] $rx 0.6
    via2 $rx [expr {$cap_top - 1.4}]
    rect m2 [expr {$rx - 0.2}] [expr {$cap_top - 2.2}] [expr {$rx + 0.2}] [expr {$cap_top - 1.2}]
    stripvia $rx [expr {$cap_top - 2.0}]

    # bk down to the periphery
    stripvia $rx [expr {$ry - 2.8}]
    rect m2 [expr {$rx - 0.2}] [expr {$ry - 3.0}] [expr {$rx + 0.2}] [expr {$ry - 2.2}]
    via2 $rx [expr {$ry - 2.4}]

    # cascode gate capacitor, its top plate reached from the cgk trunk
    device sky130_fd_pr__cap_mim_m3_1 xc${k}1 [expr {$left + ($decap_size + 1.86) / 2.0}] \
        [expr {$decap_top - ($decap_size + 0.4) / 2.0}] w $decap_size l $decap_size
    set cx [expr {$left + $cg_dx}]
    via2 $cx [trunk cg $k]
    reach cg $k $cx
    set y [expr {$decap_top + 0.8}]
    via3 $cx $y
    hwire m4 $y [expr {$left + 0.7}] [expr {$cx + 0.2}] 0.5
    rect m4 [expr {$left + 0.7}] [expr {$decap_top - 0.7}] [expr {$left + $decap_size - 0.3}] [expr {$y + 0.25}]

    # bottom plate down to the vss line
    set bottom [expr {$decap_top - $decap_size - 0.4}]
    rect m3 [expr {$left + 0.5}] [expr {$vss_line - 0.25}] [expr {$left + $decap_size}] $bottom
    for {set x [expr {$left + 1.0}]} {$x < $left + $decap_size} {set x [expr {$x + 1.0}]} {
        via2 $x $vss_line
    }

    reach x $k [expr {$left + $x_dx}]
}

# g bar over the coupling capacitors' top plates
rect m4 -43.5 [expr {$cap_top + 0.4}] [expr {[column 2] + 14.2}] [expr {$cap_top + 1.6}]

# ============================================================================
# Trunks
# ============================================================================

foreach name {x g cg} {
    foreach k {0 1 2} {
        set taps $::reach($name$k)
        hwire m2 [trunk $name $k] [expr {[tcl::mathfunc::min {*}$taps] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$taps] + 0.3}]
    }
}

# ============================================================================
# Segment periphery
# ============================================================================

# Coordinates in the periphery are relative to (ox, oy), which lies on the
# mirror's left ring line and on the top ring line of the pmos row.
proc r {layer x1 y1 x2 y2} {
    rect $layer [expr {$::ox + $x1}] [expr {$::oy + $y1}] [expr {$::ox + $x2}] [expr {$::oy + $y2}]
}
proc rdevice {kind inst x y args} {
    device $kind $inst [expr {$::ox + $x}] [expr {$::oy + $y}] {*}$args
}
proc rstripvia {x y} { stripvia [expr {$::ox + $x}] [expr {$::oy + $y}] }
proc rvia2 {x y} { via2 [expr {$::ox + $x}] [expr {$::oy + $y}] }

# Via1 where a metal1 line at least 0.26 um wide crosses a metal2 line
proc rcross {x y} { r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }

# Metal1 to metal3 beside a strip, with the via2 offset from the via1
proc rstack {x y} {
    rstripvia $x $y
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.6}]
    rvia2 $x [expr {$y + 0.4}]
}

set periphery_top [expr {$decap_top - 17.5}]

# Every column's periphery is drawn alike, so the three mirror branches
# and replicas match one another. Each replica is two fingers of the
# unit's own geometry (w 2, l 0.15) beside its mirror branch.
proc periphery {k} {
    set ::ox [expr {[column $k] + 11.9}]
    set ::oy $::periphery_top

    # pmos row, whose n-wells merge across the 0.5 um gaps
    rdevice sky130_fd_pr__pfet_01v8 xm${k}15 1.36 -7.905 w 14.5 l 0.5 nf 2 topc 0 viagt 100
    rdevice sky130_fd_pr__pfet_01v8 xm${k}14 4.75 -2.83  w 4 l 0.15 nf 4 viagt 100
    rdevice sky130_fd_pr__pfet_01v8 xm${k}12 7.57 -1.655 w 2 l 0.15 nf 1 topc 0 viagt 100
    rdevice sky130_fd_pr__pfet_01v8 xm${k}10 9.65 -1.155 w 1 l 0.15 nf 1 topc 0 viagt 100
    r nwell 2.72 -5.66 3.22 0
    r nwell 6.28 -3.31 6.78 0
    r nwell 8.36 -2.31 8.86 0

    # nmos row on the vss rail, the driver and inverter under their pmos
    rdevice sky130_fd_pr__nfet_01v8 xm${k}16  4.9  -15.215 w 2 l 0.15 nf 2 viagb 100
    rdevice sky130_fd_pr__nfet_01v8 xm${k}13  7.57 -15.87  w 1 l 0.15 nf 1 botc 0 viagb 100
    rdevice sky130_fd_pr__nfet_01v8 xm${k}11  9.65 -16.12  w 0.5 l 0.15 nf 1 botc 0 viagb 100
    rdevice sky130_fd_pr__nfet_01v8 xm${k}18 11.73 -16.12  w 0.5 l 0.15 nf 1 botc 0 viagb 100
    rdevice sky130_fd_pr__nfet_01v8 xm${k}17 13.81 -16.12  w 0.5 l 0.15 nf 1 botc 0 viagb 100

    # sources to the rings
    r m1  3.675 -0.83   3.905  0
    r m1  7.235 -0.475  7.465  0
    r m1  9.315 -0.475  9.545  0
    r m1  9.315 -16.885 9.545 -16.525
    r m1 11.395 -16.885 11.625 -16.525
    r li  3.77 -15.315 4.505 -15.115
    r li  5.295 -15.315 6.03 -15.115

    # bias switch with vdd strips on metal2 and gates on bars and a spine
    r m1 4.365 -0.625 6.26 -0.395
    r m1 3.885 -5.265 6.26 -5.035
    r m1 6.0 -7.2 6.26 -0.395
    foreach x {3.79 4.75 5.71} { rstripvia $x -1.83 }
    r m2 3.6 -1.98 5.9 -1.68

    # sw from the switch drains to the mirror's outer strips
    foreach x {0.57 2.15 4.27 5.23} { rstripvia $x -3.83 }
    r m2 0.38 -3.98 5.42 -3.68

    # pb_drv from the mirror gates down to its rail
    r m1 0.735 -15.41 1.985 -15.18
    r m1 1.23 -15.9 1.49 -15.18
    rstripvia 1.36 -15.7
    r m2 1.16 -16.4 1.56 -15.5
    rvia2 1.36 -16.2
    r m3 1.16 -19.1 1.56 -16.2
    rvia2 1.36 -19.0

    # inverter with seg_on on the gate line and off on the drain jog
    r m1 9.505 -15.865 9.795 -1.91
    r m1 9.755 -1.52 10.165 -1.0
    r m1 9.935 -16.4 10.165 -1.52
    r m1 9.755 -16.4 10.165 -16.025

    # cascode gate driver with off on the gate line and cgk on the drain jog
    r m1 7.425 -15.365 7.715 -2.91
    r m1 7.675 -2.52 8.085 -2.0
    r m1 7.855 -15.9 8.085 -2.52
    r m1 7.675 -15.9 8.085 -15.525
    rstack 7.985 -8.5

    # off line to the switch, driver, inverter, bias-off and clamp
    r m1 11.585 -15.865 11.875 -6.8
    r m1 13.665 -15.865 13.955 -6.8
    r m2 5.8 -7.2 14.1 -6.8
    foreach x {6.13 7.57 11.73 13.81} { rcross $x -7.0 }
    rstripvia 10.065 -7.0

    # replica diode, mirror drain and bias-off drain on the bk line
    r m1 4.785 -16.605 5.015 -9.8
    r m1 11.835 -16.4 12.245 -16.025
    r m1 12.015 -16.4 12.245 -9.8
    foreach x {1.36 4.9 12.145} { rstripvia $x -10.0 }
    r m2 1.2 -10.2 12.3 -9.8
    rvia2 5.6 -10.0

    # source park clamp, x up to metal3 and vpark down to its rail
    r m1 13.915 -16.4 14.325 -16.025
    r m1 14.095 -16.4 14.325 -11.5
    rstack 14.225 -12.0
    foreach x {7.35 13.59} {
        rstripvia $x -16.2
        r m2 [expr {$x - 0.15}] -18.2 [expr {$x + 0.15}] -16.0
    }
}

foreach k {0 1 2} {
    periphery $k

    # column verticals, bk from the resistor and cgk and xk from their trunks
    set left [column $k]
    vwire m3 [expr {$left + $feed_dx}] [expr {$cap_top - 4.66 - 2.4}] [expr {$periphery_top - 10.0}]
    vwire m3 [expr {$left + $cg_dx}] [trunk cg $k] [expr {$periphery_top - 8.1}]
    set x [expr {$left + $x_dx}]
    via2 $x [trunk x $k]
    vwire m3 $x [trunk x $k] [expr {$periphery_top - 11.6}]
}

# ============================================================================
# Rails
# ============================================================================

set rail_left  -43.5
set rail_right  [expr {[column 2] + $column_pitch}]
hwire m1 $periphery_top $rail_left $rail_right 0.3
hwire m1 [expr {$periphery_top - 17.0}] $rail_left $rail_right 0.3
hwire m2 [expr {$periphery_top - 18.0}] $rail_left $rail_right
hwire m2 [expr {$periphery_top - 19.0}] $rail_left $rail_right
hwire m2 $vss_line -43.5 $rail_right

# vss from the row down the left edge to the capacitor line and the rail
set vss_x -43.0
via2 $vss_x 0
vwire m3 $vss_x 0 [expr {$periphery_top - 17.0}]
via2 $vss_x $vss_line
set y [expr {$periphery_top - 17.0}]
rect m2 [expr {$vss_x - 0.2}] [expr {$y - 0.2}] [expr {$vss_x + 0.2}] [expr {$y + 0.6}]
via2 $vss_x [expr {$y + 0.4}]
stripvia $vss_x $y

# ============================================================================
# Ports
# ============================================================================

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

set y $periphery_top
pin g      1 m4 -43.5 [expr {$cap_top + 0.4}] -42.5 [expr {$cap_top + 1.6}]
pin d      2 m3  -1.0   2.6   1.0   3.6
pin pb_drv 3 m2 -43.5 [expr {$y - 19.2}] -42.5 [expr {$y - 18.8}]
pin vpark  4 m2 -43.5 [expr {$y - 18.2}] -42.5 [expr {$y - 17.8}]
foreach k {0 1 2} {
    set x [expr {[column $k] + 11.9}]
    pin seg_on$k [expr {5 + $k}] m1 [expr {$x + 9.505}] [expr {$y - 12.0}] [expr {$x + 9.795}] [expr {$y - 11.0}]
}
pin vdd    8 m1 -43.5 [expr {$y - 0.15}] -42.5 [expr {$y + 0.15}]
pin vss    9 m2 -43.5 [expr {$vss_line - 0.2}] -43.25 [expr {$vss_line + 0.2}]

# ============================================================================
# Output
# ============================================================================

# Nothing here may switch the DRC style to drc(full), because a GDS written
# after that loses the poly resistor implant (86/20) and the gate feed
# resistors then extract as res_generic_po. doc/driver_array_layout.png is drawn
# from this GDS by scripts/layout_png.py (make layout-png).
select top cell
writeall force
gds write driver_array.gds

quit -noprompt
