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
set pitch    6.2
set segments {2 1 2 0 2 1 1 2 0 2 1 2}
set half     [expr {([llength $segments] - 1) / 2.0}]

# Trunks under the row in four groups, x, cg, g and bk. The cascode gate
# trunks are on metal3 over a vss plane on metal2, so the input gate spines
# pass under them shielded on their way down to the g trunks.
proc trunk {name k} {
    set group [dict get {x 0 cg 1 g 2 bk 3} $name]
    return [expr {-2.9 - 0.8 * (3 * $group + $k) - 0.4 * $group}]
}

# vss plane under the cascode gate trunks, which also guards them from the
# x and g trunks beside the group
set vss_x       -43.0
set plane_top   [expr {[trunk cg 0] + 0.8}]
set plane_low   [expr {[trunk cg 2] - 0.6}]
set plane_right [expr {($half + 2) * $pitch + 2.7}]
rect m2 [expr {$vss_x - 0.2}] $plane_low $plane_right $plane_top

# Opening in the plane for a via from a spine up to its trunk
proc opening {x y} {
    box values [expr {$x - 0.42}] [expr {$y - 0.42}] [expr {$x + 0.42}] [expr {$y + 0.42}]
    erase m2
}

# Verticals from the x and cg trunks down to the periphery cross the lower
# trunks on metal4 and return to metal3 under the g trunks.
set hop_low [expr {([trunk g 2] + [trunk bk 0]) / 2.0}]

# Each trunk runs only as far as its farthest tap
proc reach {name k x} { lappend ::reach($name$k) $x }

# ============================================================================
# Array row
# ============================================================================

# Two or more via1 cuts on a strip, the cut area from y1 to y2, with the
# metal1 ends that a cut needs on the strip's long side
proc stripcuts {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Via1 along a strip, from y1 to y2
proc stripvias {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

# Strip n (0 to 4) of a four-finger device centred on x
proc strip {x n} { return [expr {$x - 0.96 + 0.48 * $n}] }

# Four-finger device of the unit's geometry (w 2, l 0.15) centred on cx.
# It is drawn here because the kit's generator centres every strip contact
# and puts gate heads on both ends. heads gives the end (-1 bottom, 1 top)
# of each finger's gate contact, mirrored with flip, and fingers with their
# heads on one end share a poly bar there. contacts gives the y range of
# the diffusion contact on each of the five strips.
proc fingers {cx flip heads contacts} {
    rect ndiff [expr {$cx - 1.105}] -1.0 [expr {$cx + 1.105}] 1.0
    foreach n {1 2 3 4} side $heads {
        set fx [expr {$cx + $flip * (-1.2 + 0.48 * $n)}]
        set y  [expr {$side * 1.275}]
        rect poly [expr {$fx - 0.075}] -1.13 [expr {$fx + 0.075}] 1.13
        hwire poly $y [expr {$fx - 0.165}] [expr {$fx + 0.165}] 0.33
        rect pc    [expr {$fx - 0.085}] [expr {$y - 0.085}] [expr {$fx + 0.085}] [expr {$y + 0.085}]
        rect li    [expr {$fx - 0.165}] [expr {$y - 0.085}] [expr {$fx + 0.165}] [expr {$y + 0.085}]
        rect viali [expr {$fx - 0.085}] [expr {$y - 0.085}] [expr {$fx + 0.085}] [expr {$y + 0.085}]
        hwire m1 $y [expr {$fx - 0.145}] [expr {$fx + 0.145}] 0.23
    }
    if {[llength [lsort -unique $heads]] == 1} {
        set y [expr {[lindex $heads 0] * 1.275}]
        hwire poly $y [expr {$cx - 0.885}] [expr {$cx + 0.885}] 0.33
        hwire li   $y [expr {$cx - 0.885}] [expr {$cx + 0.885}] 0.17
    }
    foreach n {0 1 2 3 4} range $contacts {
        lassign $range y1 y2
        set x [strip $cx $n]
        rect ndc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        rect li  [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    }
}

# Metal1 over a strip's contact, from y1 to y2
proc strip_metal {x y1 y2} {
    rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect m1    [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
}

# d bus above the row, clear of every input gate and x strip
set dbus_low  4.0
set dbus_high 5.2

# Each slot holds an input half-unit and its cascode, two four-finger
# devices side by side. The input's strips 0 2 4 are vss and 1 3 are x, the
# cascode's 0 2 4 are x and 1 3 are d. Odd slots are drawn mirrored, so the
# spines of neighbouring slots pair g with g and cg with cg.
#
# Code 000 leaves the input gates driven, and the signal reaches x through
# the input devices, so g and x are kept away from d. The input has all its
# gate heads at the bottom, far from the d bus. The cascode's x strips are
# contacted at their lower end and its d strips at their upper end, so no
# x contact faces a d contact across a gate, and x leaves the row below
# it. Cascodes with the generator's full contacts put 8 fF from x to d over
# the row in extraction, against 1.4 fF here.

# x position at offset dx from the slot centre, mirrored in odd slots
proc at {dx} { return [expr {$::sx + $::flip * $dx}] }
proc srect {layer dx1 y1 dx2 y2} {
    set x1 [at $dx1]
    set x2 [at $dx2]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# Diffusion contact ranges of a strip. The cascode's x and d contacts are
# 0.58 um long, which holds two contacts and two mcon cuts, and 0.72 um
# apart along the strips.
set full  {-0.94 0.94}
set lower {-0.94 -0.36}
set upper {0.36 0.94}

set i 0
foreach k $segments {
    set sx   [expr {($i - $half) * $pitch}]
    set flip [expr {$i % 2 ? -1 : 1}]
    set ci   [at -1.25]
    set cc   [at 1.25]
    fingers $ci $flip {-1 -1 -1 -1} [list $full $full $full $full $full]
    fingers $cc $flip {-1 1 -1 1} [list $lower $upper $lower $upper $lower]
    foreach n {0 2 4} {
        strip_metal [strip $ci $n] -0.94 0.94
        strip_metal [strip $cc $n] -0.92 -0.38
    }
    foreach n {1 3} {
        strip_metal [strip $ci $n] -0.94 -0.38
        strip_metal [strip $cc $n] 0.38 0.92
    }

    # input gate bars and spine, down to trunk gk
    set yg [trunk g $k]
    srect m1 -2.98 -1.39 -0.385 -1.16
    srect m1 -2.98 [expr {$yg - 0.18}] -2.72 -1.16
    via1 [at -2.85] $yg
    reach g $k [at -2.85]

    # cascode gate bars and spine, down to trunk cgk
    set yc [trunk cg $k]
    srect m1 0.865  1.16 2.98  1.39
    srect m1 0.385 -1.39 2.98 -1.16
    srect m1 2.72 [expr {$yc - 0.18}] 2.98 1.39
    opening [at 2.85] $yc
    via1 [at 2.85] $yc
    via2 [at 2.85] $yc
    reach cg $k [at 2.85]

    # x strips of the input on a metal2 bar, those of the cascode on a bar
    # under the row, so that no x wire crosses a d strip.
    #   current   the slot's drain current, 0.60 mA at ff_cold and -3 dBm
    #             in (drv_idc_ma of the drive bench, 7.19 mA over 12
    #             slots), leaves the input's two x strips and enters the
    #             cascode's three, 0.30 mA at most in a strip
    #   cuts      two contacts, two mcon and two via1 on every x strip, 0.15
    #             mA a cut against 0.36 mA for an mcon and 0.29 mA for a via1
    #   bars      0.6 um of metal2 (2.8 mA/um) under the input and 0.3 um
    #             from each cascode strip, under 0.1 mV
    # The metal3 spine from the bar down to trunk xk carries only the park
    # clamp's current of an off segment, yet has two via2 cuts at each end.
    foreach n {1 3} { stripcuts [strip $ci $n] -0.95 -0.37 }
    foreach n {0 2 4} {
        stripcuts [strip $cc $n] -0.95 -0.37
        rect m2 [expr {[strip $cc $n] - 0.215}] -0.98 [expr {[strip $cc $n] + 0.215}] -0.36
        vwire m2 [strip $cc $n] -0.75 -1.6 0.3
    }
    srect m2 -1.9 -0.98 0.5 -0.36
    srect m2 0.14 -1.75 2.36 -1.45
    set yx [trunk x $k]
    set xx [at -1.3]
    kitvia via2 [expr {$xx - 0.34}] -0.86 [expr {$xx + 0.34}] -0.58
    rect m3 [expr {$xx - 0.405}] -0.925 [expr {$xx + 0.405}] -0.515
    vwire m3 $xx -0.72 $yx
    kitvia via2 [expr {$xx - 0.34}] [expr {$yx - 0.14}] [expr {$xx + 0.34}] [expr {$yx + 0.14}]
    rect m3 [expr {$xx - 0.405}] [expr {$yx - 0.205}] [expr {$xx + 0.405}] [expr {$yx + 0.205}]
    reach x $k [expr {$xx - 0.4}]
    reach x $k [expr {$xx + 0.4}]

    # vss strips up to the strap through a plate over the input, and up to
    # the top tap row
    foreach n {0 2 4} {
        stripvias [strip $ci $n] -0.1 0.9
        vwire m1 [strip $ci $n] 0.9 1.95 0.26
    }
    srect m2 -3.1 -0.22 -0.05 1.6
    srect m3 -3.1 -0.2 -0.05 1.6
    set x1 [expr {min([at -2.75], [at -0.55])}]
    set x2 [expr {max([at -2.75], [at -0.55])}]
    kitvia via2 $x1 -0.05 $x2 1.4
    kitvia via3 $x1 -0.05 $x2 1.4

    # d strips straight up to the bus, over the cascode only, each with two
    # contacts, two mcon, two via1 and two via2 cuts (see the d bus)
    foreach n {1 3} {
        set x [strip $cc $n]
        stripcuts $x 0.37 0.95
        rect m2 [expr {$x - 0.215}] 0.36 [expr {$x + 0.215}] 0.98
        vwire m2 $x 0.75 [expr {$dbus_high - 0.1}] 0.3
        kitvia via2 [expr {$x - 0.14}] [expr {$dbus_low + 0.1}] [expr {$x + 0.14}] [expr {$dbus_high - 0.15}]
    }
    incr i
}
set row_end [expr {$half * $pitch + 2.4}]

# Replica slots, one at each end of the row at the slot pitch, beyond a
# dummy slot, so that the last unit slots face a dummy as every other unit
# faces a unit. Each replica is two single fingers of the input's geometry,
# one in each slot, so that its centroid is at the row's centre too.
# Segment k's finger sits at offset k from the outer side. Source strips
# face outwards on the left and the slot on the right is the mirror image.
set replica [expr {($half + 2) * $pitch}]
foreach side {-1 1} {
    foreach k {0 1 2} {
        set cx [expr {$side * ($replica + 1.68 * (1 - $k))}]
        set sx [expr {$cx + 0.22 * $side}]
        set dx [expr {$cx - 0.22 * $side}]
        device sky130_fd_pr__nfet_01v8 xm${k}16[expr {$side < 0 ? "l" : "r"}] $cx 0 w 2 l 0.15 nf 1 guard 0

        # gate to drain at both ends of the finger
        foreach y {-1.275 1.275} {
            hwire m1 $y [expr {min($cx - 0.145, $dx - 0.115)}] [expr {max($cx + 0.145, $dx + 0.115)}] 0.23
        }
        rect m1 [expr {$dx - 0.115}] -1.39 [expr {$dx + 0.115}] 1.39

        # drain down to trunk bk, 0.11 mA on 0.3 um of metal1 (0.84 mA
        # allowed) over 12 um, 5 ohm
        set yb [trunk bk $k]
        vwire m1 $dx -1.0 [expr {$yb - 0.18}] 0.3
        via1 $dx $yb
        reach bk $k $dx

        # source up to the strap
        stripvias $sx -0.1 0.9
        rect m2 [expr {$sx - 0.2}] -0.22 [expr {$sx + 0.2}] 1.0
        kitvia via2 [expr {$sx - 0.14}] 0.25 [expr {$sx + 0.14}] 0.9
        kitvia via3 [expr {$sx - 0.16}] 0.25 [expr {$sx + 0.16}] 0.9
    }
}

# Dummy slots at the slot pitch between the units and the replicas and
# beyond the replicas, drawn like a slot, every strip and gate tied to the
# substrate taps and to the strap
set inner [expr {($half + 1) * $pitch}]
set dummy [expr {($half + 3) * $pitch}]
foreach x [list -$dummy -$inner $inner $dummy] {
    set name [expr {$x < 0 ? "l" : "r"}][expr {abs($x) < $dummy ? "i" : ""}]
    foreach dx {-1.25 1.25} {
        set c [expr {$x + $dx}]
        device sky130_fd_pr__nfet_01v8 xdummy${name}[expr {$dx < 0 ? 0 : 1}] $c 0 \
            w 2 l 0.15 nf 4 guard 0 viagate 0
        rect li [expr {$c - 1.045}]  0.95  [expr {$c + 1.045}]  1.985
        rect li [expr {$c - 1.045}] -1.985 [expr {$c + 1.045}] -0.95
    }
    set c [expr {$x - 1.25}]
    stripvias $c -0.1 0.9
    rect m2 [expr {$c - 0.2}] -0.22 [expr {$c + 0.2}] 1.0
    kitvia via2 [expr {$c - 0.14}] 0.25 [expr {$c + 0.14}] 0.9
    kitvia via3 [expr {$c - 0.16}] 0.25 [expr {$c + 0.16}] 0.9
}
set tap [expr {$dummy + 2.7}]
kitvia subconn -$tap  1.9  $tap  2.07
kitvia subconn -$tap -2.07 $tap -1.9

# The top tap row is strapped on metal1 and joins every slot's vss strips,
# because the cascodes' body otherwise reaches vss only along the li tap
# from the dummies. With resistance extracted that body followed x and
# carried code 000's signal to d.
rect viali -$tap 1.9 $tap 2.07
hwire m1 1.985 [expr {-$tap - 0.06}] [expr {$tap + 0.06}] 0.23

# vss strap on metal4 over the whole row, with the port at its centre.
# Sheet resistances and current limits are the kit's, at 90 C, from
# sky130_fd_sc_hd__nom.tlef.
#   current   7.19 mA of array current at ff_cold in the top mode at
#             -3 dBm in (drv_idc_ma of the drive bench), 0.60 mA a slot,
#             and 0.63 mA in the replicas
#   width     3.25 um of metal4 (0.047 ohm/sq, 6.8 mA/um), 111 um long,
#             1.6 ohm end to end and 0.49 ohm from the port to the last
#             slot. Each half carries 3.9 mA, 1.2 mA/um.
#   vias      each slot has 15 mcon, 9 via1, 15 via2 and 15 via3 cuts from
#             its vss strips up to the strap (9.3, 4.5, 3.41 and 3.41 ohm,
#             0.36, 0.29, 0.48 and 0.48 mA a cut), 1.6 ohm and at most
#             0.07 mA a cut
#   drop      0.9 mV along the strap to the last slot and 1.0 mV in each
#             slot's vias. The resistance extraction gives at most 0.8 mV
#             at every slot's strip metal at tt.
set strap_low  -1.5
set strap_high  1.75
set strap_end  [expr {$dummy + 2.7}]
rect m4 -$strap_end $strap_low $strap_end $strap_high

# d bus on metal3 above the row, 1.2 um wide, carrying 3.6 mA each way from
# the port at ff_cold and -3 dBm in (drv_idc_ma of the drive bench, 7.19
# mA), against 8.2 mA allowed (6.8 mA/um). Each d strip carries 0.30 mA
# through two contacts, two mcon, two via1 and two via2 cuts, 0.15 mA a cut
# against 0.36 mA for an mcon and 0.29 mA for a via1, and a 0.3 um metal2
# stub (0.84 mA allowed). The mcon, via1 and via2 pairs are 8.6 ohm, 2.6 mV.
rect m3 -$row_end $dbus_low $row_end $dbus_high

# ============================================================================
# Capacitors and gate feeds
# ============================================================================

# Each segment has a column under the row, which holds its coupling
# capacitor and gate feed resistor, its cascode gate capacitor and then its
# periphery. No capacitor lies over the row, so none couples g to d.
set column_pitch 27.5
proc column {k} { return [expr {-41.25 + $::column_pitch * $k}] }
set cap_top     [expr {[trunk bk 2] - 2.7}]
set decap_top   [expr {$cap_top - 18.0}]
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

    # bk down to the periphery, and up beside the resistor to trunk bk
    stripvia $rx [expr {$ry - 2.8}]
    rect m2 [expr {$rx - 0.2}] [expr {$ry - 3.0}] [expr {$rx + 0.2}] [expr {$ry - 2.2}]
    via2 $rx [expr {$ry - 2.4}]
    set bx [expr {$rx + 1.2}]
    set yb [trunk bk $k]
    hwire m3 [expr {$ry - 2.4}] $rx $bx
    vwire m3 $bx [expr {$ry - 2.6}] $yb
    via2 $bx $yb
    reach bk $k $bx

    # cascode gate capacitor, its top plate reached from the cgk vertical on
    # metal5 at mid height, over the bottom plate's metal4 strip and away
    # from the coupling capacitor above
    device sky130_fd_pr__cap_mim_m3_1 xc${k}1 [expr {$left + ($decap_size + 1.86) / 2.0}] \
        [expr {$decap_top - ($decap_size + 0.4) / 2.0}] w $decap_size l $decap_size
    set cx [expr {$left + $cg_dx}]
    via3 $cx [trunk cg $k]
    vwire m4 $cx [trunk cg $k] $hop_low
    via3 $cx $hop_low
    reach cg $k $cx
    set y [expr {$decap_top - ($decap_size + 0.4) / 2.0}]
    kitvia via4 [expr {$left + 13.0}] [expr {$y - 0.59}] [expr {$left + 14.18}] [expr {$y + 0.59}]
    rect m5 [expr {$left + 12.8}] [expr {$y - 0.8}] [expr {$cx + 0.8}] [expr {$y + 0.8}]
    kitvia via4 [expr {$cx - 0.59}] [expr {$y - 0.59}] [expr {$cx + 0.59}] [expr {$y + 0.59}]
    via3 $cx $y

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

# The bk trunks carry each mirror's 0.21 mA at tt from its column to the
# replica fingers at both ends of the row, on 0.6 um of metal2 (0.125
# ohm/sq, 2.8 mA/um), at most 16 ohm (77 um) to the far finger, 1.7 mV at
# 0.105 mA. With the row one slot shorter at each end and the far finger
# 13 ohm away, the resistance extraction at tt put the feed resistors'
# ends 2.5 to 4 mV above the replica gates, which the units' current
# follows.
foreach name {x g cg bk} {
    foreach k {0 1 2} {
        set taps $::reach($name$k)
        hwire [expr {$name eq "cg" ? "m3" : "m2"}] [trunk $name $k] \
            [expr {[tcl::mathfunc::min {*}$taps] - 0.3}] [expr {[tcl::mathfunc::max {*}$taps] + 0.3}] \
            [expr {$name eq "bk" ? 0.6 : 0.4}]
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
# match one another. Their replicas sit in the row.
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

    # mirror drain and bias-off drain on the bk line
    r m1 11.835 -16.4 12.245 -16.025
    r m1 12.015 -16.4 12.245 -9.8
    foreach x {1.36 12.145} { rstripvia $x -10.0 }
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
    vwire m3 [expr {$left + $cg_dx}] $hop_low [expr {$periphery_top - 8.1}]
    set x [expr {$left + $x_dx}]
    via2 $x [trunk x $k]
    via3 $x [trunk x $k]
    vwire m3 $x [expr {[trunk x $k] - 0.3}] [expr {[trunk x $k] + 0.3}]
    vwire m4 $x [trunk x $k] $hop_low
    via3 $x $hop_low
    vwire m3 $x $hop_low [expr {$periphery_top - 11.6}]
}

# ============================================================================
# Rails
# ============================================================================

set rail_left  -43.5
set rail_right  [expr {[column 2] + $column_pitch}]
# vdd rail along the top of the pmos rows, fed from the port at the left.
#   current   0.63 mA, the three mirror branches of 0.21 mA at tt
#   width     1.1 um of metal1 under 1.1 um of metal2 (0.125 ohm/sq and
#             2.8 mA/um each), joined by via1 arrays, 0.057 ohm/um
#   drop      at most 1.5 mV to the far mirror in the resistance extraction
#             at tt, where a 0.3 um rail of metal1 alone dropped 10 mV
set rail_low  [expr {$periphery_top - 0.15}]
set rail_high [expr {$periphery_top + 0.95}]
rect m1 $rail_left $rail_low $rail_right $rail_high
rect m2 $rail_left $rail_low $rail_right $rail_high
for {set x [expr {$rail_left + 0.6}]} {$x < $rail_right - 2.0} {set x [expr {$x + 4.0}]} {
    kitvia via1 $x [expr {$rail_low + 0.1}] [expr {$x + 1.4}] [expr {$rail_high - 0.1}]
}
hwire m1 [expr {$periphery_top - 17.0}] $rail_left $rail_right 0.3
hwire m2 [expr {$periphery_top - 18.0}] $rail_left $rail_right
hwire m2 [expr {$periphery_top - 19.0}] $rail_left $rail_right
hwire m2 $vss_line -43.5 $rail_right

# vss from the strap down the left edge to the plane, the capacitor line
# and the rail. It carries no DC current in normal operation.
via3 $vss_x 0
vwire m3 $vss_x 0 [expr {$periphery_top - 17.0}]
via2 $vss_x $vss_line
set y [expr {$periphery_top - 17.0}]
rect m2 [expr {$vss_x - 0.2}] [expr {$y - 0.2}] [expr {$vss_x + 0.2}] [expr {$y + 0.6}]
via2 $vss_x [expr {$y + 0.4}]
stripvia $vss_x $y

via2 $vss_x [expr {($plane_top + $plane_low) / 2.0}]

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
pin d      2 m3  -1.0   4.6   1.0   5.6
pin pb_drv 3 m2 -43.5 [expr {$y - 19.2}] -42.5 [expr {$y - 18.8}]
pin vpark  4 m2 -43.5 [expr {$y - 18.2}] -42.5 [expr {$y - 17.8}]
foreach k {0 1 2} {
    set x [expr {[column $k] + 11.9}]
    pin seg_on$k [expr {5 + $k}] m1 [expr {$x + 9.505}] [expr {$y - 12.0}] [expr {$x + 9.795}] [expr {$y - 11.0}]
}
pin vdd    8 m1 -43.5 [expr {$y - 0.15}] -42.5 [expr {$y + 0.15}]
pin vss    9 m4  -1.0  -0.5   1.0   0.5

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
