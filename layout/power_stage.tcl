# ----------------------------------------------------------------------------
# power_stage.tcl    Magic layout of the stacked class-AB power stage
# ----------------------------------------------------------------------------

drc off
units microns
load power_stage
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

# Via1 on a point, drawn as Magic's 0.26 um contact with the metal1 and
# metal2 ends that a cut needs along y
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ============================================================================
# Rows
# ============================================================================

# Both devices have 2 um and 4 um fingers of 0.15 um in rows of 120 from
# the kit's generator, at a strip pitch of 0.48 um. A bottom row (p) of
# 240 um and a top row (sg) of 480 um have their strips on the same x, so
# each bottom row's drains (odd strips) meet its top row's sources (odd
# strips) straight across the 0.8 um gap between them, on one metal1 link
# a pair of fingers. Even strips are vss in a bottom row and out in a top
# row. Four such pairs, every other one mirrored, make the 960 um and
# 1920 um of the schematic:
#
#     tap B3 | T3 T2 | B2 tap B1 | T1 T0 | B0 tap
#
# Rows of one kind face each other: top rows share an sg strap, bottom
# rows a substrate tap row between their p straps.
set nf      120
set pitch   0.48
set half    [expr {$nf * $pitch / 2.0}]
set rows    {B0 T0 T1 B1 B2 T2 T3 B3}
# gap after each row but the last: pair 0.8, sg strap 3.2, tap row 5.0
set gaps    {0.8 3.2 0.8 5.0 0.8 3.2 0.8}

proc strip {k} { return [expr {$::pitch * ($k - $::nf / 2)}] }
proc finger {f} { return [expr {$::pitch * ($f - $::nf / 2 + 0.5)}] }

set y 0.0
foreach row $rows g [concat $gaps 0] {
    set h [expr {[string index $row 0] eq "B" ? 2.0 : 4.0}]
    set low($row)  $y
    set high($row) [expr {$y + $h}]
    set y [expr {$y + $h + $g}]
}

# y range from a to b measured off a row edge, dir 1 up and -1 down
proc span {edge dir a b} {
    set ya [expr {$edge + $dir * $a}]
    set yb [expr {$edge + $dir * $b}]
    return [list [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
}

# With 0.15 um gates the generator puts each finger's poly contact at
# alternate ends (even fingers at the bottom), so half of every row's
# heads face the gap where the row meets its partner, beside every mid
# link. Each row is flattened in place and the heads on that side are
# taken off, down to the 0.13 um end cap each finger needs past the
# diffusion. Strapped there, they put 86 fF from mid to p, which alone
# cost 1.05 dB of S21 at tt; left unconnected, 27 fF; taken off, 23 fF.
# Every finger is fed from the row's outer side instead (outer_heads).
proc trim_heads {edge dir} {
    lassign [span $edge $dir 0.10 0.60] y1 y2
    box values [expr {-$::half - 1.0}] $y1 [expr {$::half + 1.0}] $y2
    erase pc
    erase poly
    erase li
    lassign [span $edge $dir 0.0 0.13] y1 y2
    for {set f 0} {$f < $::nf} {incr f} {
        set x [finger $f]
        rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
    }
}

foreach row $rows {
    set cy [expr {($low($row) + $high($row)) / 2.0}]
    set w  [expr {[string index $row 0] eq "B" ? 2 : 4}]
    device sky130_fd_pr__nfet_01v8 x$row 0 $cy w $w l 0.15 nf $nf guard 0 \
        viasrc 100 viadrn 100 viagate 0
    flatten -doinplace x$row
    if {$row in {B0 T1 B2 T3}} {
        trim_heads $high($row) 1
    } else {
        trim_heads $low($row) -1
    }
}

# ============================================================================
# Gate straps, mid links and taps
# ============================================================================

# Trunks at both ends of the rows, on metal2: p inside, sg outside. mid
# is joined on metal3 at the left end.
set plate_x 29.0
set p_in    30.4
set p_out   31.6
set sg_in   32.2
set sg_out  33.2
set mid_x   -29.8
set ring_in 34.2

# Each finger whose head was taken off the pair gap's side gets a head on
# its row's outer side: a poly extension past its neighbours' heads to a
# contact 0.65 to 0.98 um off the diffusion. Every finger is then fed from
# its outer end alone, as the generator feeds it. Both rows of outer heads
# reach one local interconnect bar through a stub each, so the bar and its
# metal1 strap keep 0.95 um from the strips' ends, where at 0.16 um they
# put 6 fF more from mid to p.
proc outer_heads {edge dir} {
    set first [expr {$dir > 0 ? 0 : 1}]
    for {set f 0} {$f < $::nf} {incr f} {
        set x [finger $f]
        if {($f - $first) % 2 == 0} {
            lassign [span $edge $dir 0.0 0.98] y1 y2
            rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
            lassign [span $edge $dir 0.65 0.98] y1 y2
            rect poly [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
            lassign [span $edge $dir 0.73 0.90] y1 y2
            rect pc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
            lassign [span $edge $dir 0.65 1.10] y1 y2
        } else {
            lassign [span $edge $dir 0.19 1.10] y1 y2
        }
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    }
    lassign [span $edge $dir 0.95 1.40] y1 y2
    rect li [expr {-$::half - 0.13}] $y1 [expr {$::half + 0.13}] $y2
    lassign [span $edge $dir 1.05 1.22] y1 y2
    for {set k 0} {$k <= $::nf} {incr k} {
        set x [strip $k]
        rect viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    }
}

# Via1 array where a metal1 strap from y1 to y2 meets a trunk on both sides
proc trunk_vias {y1 y2 inner outer} {
    foreach s {-1 1} {
        set xa [expr {$s * ($inner + 0.1)}]
        set xb [expr {$s * ($outer - 0.1)}]
        rect m2 [expr {min($xa, $xb)}] $y1 [expr {max($xa, $xb)}] $y2
        rect via1 [expr {min($xa, $xb)}] [expr {$y1 + 0.03}] [expr {max($xa, $xb)}] [expr {$y2 - 0.03}]
    }
}

# p strap on metal1 over a bottom row's outer heads, out to the p trunks
proc p_strap {edge dir} {
    outer_heads $edge $dir
    lassign [span $edge $dir 0.95 1.45] y1 y2
    rect m1 -$::p_out $y1 $::p_out $y2
    trunk_vias $y1 $y2 $::p_in $::p_out
}

# sg strap between two top rows, over both rows' outer heads
proc sg_strap {e1 e2} {
    outer_heads $e1 1
    outer_heads $e2 -1
    set y1 [expr {$e1 + 0.95}]
    set y2 [expr {$e2 - 0.95}]
    rect m1 -$::sg_out $y1 $::sg_out $y2
    trunk_vias $y1 $y2 $::sg_in $::sg_out
}

# Substrate tap row 2.2 to 2.8 um off a bottom row's edge, on local
# interconnect and metal1 out under the trunks to the substrate ring at
# both ends, so no vss plate covers the p straps. Beside the p strap at
# 0.48 um it put 18 fF from p to vss; at 1.2 um it keeps the latch-up
# distance, 15 um from every diffusion, with three rows.
proc tap_row {edge dir} {
    set x [expr {$::half + 0.2}]
    lassign [span $edge $dir 2.2 2.8] y1 y2
    rect psd -$x $y1 $x $y2
    lassign [span $edge $dir 2.25 2.75] y1 y2
    rect li -$x $y1 $x $y2
    lassign [span $edge $dir 2.415 2.585] y1 y2
    rect psc   [expr {-$x + 0.1}] $y1 [expr {$x - 0.1}] $y2
    rect viali [expr {-$x + 0.1}] $y1 [expr {$x - 0.1}] $y2
    lassign [span $edge $dir 2.34 2.66] y1 y2
    rect m1 -$::ring_in $y1 $::ring_in $y2
}

# Gap inside a pair: the mid links (odd strips) cross it on metal1, and a
# metal2 line along its middle joins them with a via1 each and runs to
# the mid trunk.
proc pair_gap {e1 e2} {
    set ym [expr {($e1 + $e2) / 2.0}]
    for {set k 1} {$k < $::nf} {incr k 2} {
        set x [strip $k]
        rect m1 [expr {$x - 0.115}] [expr {$e1 - 0.1}] [expr {$x + 0.115}] [expr {$e2 + 0.1}]
        rect m1 [expr {$x - 0.13}] [expr {$ym - 0.19}] [expr {$x + 0.13}] [expr {$ym + 0.19}]
        rect via1 [expr {$x - 0.13}] [expr {$ym - 0.13}] [expr {$x + 0.13}] [expr {$ym + 0.13}]
    }
    rect m2 [expr {$::mid_x - 0.25}] [expr {$ym - 0.16}] [expr {$::half - 0.3}] [expr {$ym + 0.16}]
    rect via2 [expr {$::mid_x - 0.14}] [expr {$ym - 0.14}] [expr {$::mid_x + 0.14}] [expr {$ym + 0.14}]
    lappend ::mid_ys $ym
}

p_strap $low(B0) -1
tap_row $low(B0) -1
p_strap $high(B1) 1
tap_row $high(B1) 1
p_strap $low(B2) -1
p_strap $high(B3) 1
tap_row $high(B3) 1
sg_strap $high(T0) $low(T1)
sg_strap $high(T2) $low(T3)
foreach {lower upper} {B0 T0 T1 B1 B2 T2 T3 B3} {
    pair_gap $high($lower) $low($upper)
}
rect m3 [expr {$mid_x - 0.4}] [expr {[lindex $mid_ys 0] - 0.3}] [expr {$mid_x + 0.4}] [expr {[lindex $mid_ys end] + 0.3}]

# ============================================================================
# Source and drain plates
# ============================================================================

# Each even strip takes via1 up to metal2. Over a top row a metal2 plate
# takes every out strip and is stacked with via2 and via3 to metal3 and
# metal4 plates. Over a bottom row the metal2 is one finger on each vss
# strip, joined by a 1 um metal3 bar along the row's middle, which meets
# metal4 pads under the vss stripes. A metal2 plate there put 18 fF from p
# to vss, and metal4 plates under the out stripes 15 fF from out to vss.
proc plate {y1 y2 kind} {
    set x [expr {$::plate_x - 0.2}]
    if {$kind eq "out"} {
        foreach layer {m2 m3 m4} { rect $layer -$::plate_x $y1 $::plate_x $y2 }
        rect via2 -$x [expr {$y1 + 0.2}] $x [expr {$y2 - 0.2}]
        rect via3 -$x [expr {$y1 + 0.2}] $x [expr {$y2 - 0.2}]
        return
    }
    set cy [expr {($y1 + $y2) / 2.0}]
    rect m3 -$::plate_x [expr {$cy - 0.5}] $::plate_x [expr {$cy + 0.5}]
    for {set k 0} {$k <= $::nf} {incr k 2} {
        set sx [strip $k]
        rect m2 [expr {$sx - 0.18}] $y1 [expr {$sx + 0.18}] $y2
        rect via2 [expr {$sx - 0.14}] [expr {$cy - 0.42}] [expr {$sx + 0.14}] [expr {$cy + 0.42}]
    }
    foreach xs $::vss_stripes {
        set x1 [expr {$xs - $::stripe_w / 2.0}]
        set x2 [expr {$xs + $::stripe_w / 2.0}]
        rect m4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.2}] [expr {$cy - 0.42}] [expr {$x2 - 0.2}] [expr {$cy + 0.42}]
    }
}

proc strip_vias {row} {
    set y1 [expr {$::low($row) + 0.3}]
    set y2 [expr {$::high($row) - 0.3}]
    for {set k 0} {$k <= $::nf} {incr k 2} {
        set x [strip $k]
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

foreach row $rows { strip_vias $row }

# Nine metal5 stripes over the rows, vss and out in turn (section below)
set stripe_w     4.9
set stripe_pitch 6.5
set vss_stripes  {}
for {set i 0} {$i < 9} {incr i 2} { lappend vss_stripes [expr {$stripe_pitch * ($i - 4)}] }

# One plate a row, clear of the gate straps. A row's plate keeps 0.14 um
# from its edge on the pair gap's side, where the mid line runs.
set vss_plates {}
set out_plates {}
foreach row $rows {
    set y1 [expr {$low($row) + ($row in {T0 B1 T2 B3} ? 0.14 : 0.0)}]
    set y2 [expr {$high($row) - ($row in {B0 T1 B2 T3} ? 0.14 : 0.0)}]
    if {[string index $row 0] eq "B"} {
        lappend vss_plates $y1 $y2
    } else {
        lappend out_plates $y1 $y2
    }
}
foreach {y1 y2} $vss_plates { plate $y1 $y2 vss }
foreach {y1 y2} $out_plates { plate $y1 $y2 out }

# ============================================================================
# Trunks and gate feeds
# ============================================================================

# p runs up both ends and is joined under the array, where its port sits in
# the middle, so both ends of every strap see the same feed. It carries no
# DC. Trunks of 1.2 um and a 1.8 um bar keep the feed's resistance low
# for the 25 mA of gate current a volt of p draws at 2.44 GHz: with 0.6 um
# trunks and a 0.7 um bar the stage alone lost 0.13 dB more with
# resistance extracted, against 0.07 dB less of S21 in the amplifier with
# capacitance only.
set p_bar_low  [expr {$low(B0) - 5.0}]
set p_bar_high [expr {$low(B0) - 3.2}]
set top_p      [expr {$high(B3) + 1.45}]
foreach s {-1 1} {
    set xa [expr {$s * $p_in}]
    set xb [expr {$s * $p_out}]
    rect m2 [expr {min($xa, $xb)}] $p_bar_low [expr {max($xa, $xb)}] $top_p
}
rect m2 -$p_out $p_bar_low $p_out $p_bar_high

# sg runs up both ends outside p and is joined over the array, toward the
# stack gate resistor and capacitor at the right.
set sg_bar_low  [expr {$high(B3) + 3.3}]
set sg_bar_high [expr {$high(B3) + 4.1}]
foreach s {-1 1} {
    set xa [expr {$s * $sg_in}]
    set xb [expr {$s * $sg_out}]
    rect m2 [expr {min($xa, $xb)}] $high(T0) [expr {max($xa, $xb)}] $sg_bar_high
}

# ============================================================================
# Stack gate resistor and capacitor
# ============================================================================

set cap_left  35.2
set cap_cy    [expr {($low(B0) + $high(B3)) / 2.0}]
device sky130_fd_pr__cap_mim_m3_1 xc1 [expr {$cap_left + 15.93}] $cap_cy w 30 l 30
set cap_top   [expr {$cap_cy + 15.2}]

# bottom plate (metal3) to the shared vss plate of B1 and B2
rect m3 $plate_x [expr {$low(B1) + 0.14}] [expr {$cap_left + 0.5}] [expr {$high(B2) - 0.14}]

# top plate (metal4) up to the sg bar through via3 and via2
set tap_x [expr {$cap_left + 10.0}]
rect m2 -$sg_out $sg_bar_low [expr {$tap_x + 10.0}] $sg_bar_high
rect m4 [expr {$tap_x - 1.0}] [expr {$cap_top - 1.0}] [expr {$tap_x + 1.0}] $sg_bar_high
rect m3 [expr {$tap_x - 1.0}] $sg_bar_low [expr {$tap_x + 1.0}] $sg_bar_high
rect via2 [expr {$tap_x - 0.8}] [expr {$sg_bar_low + 0.1}] [expr {$tap_x + 0.8}] [expr {$sg_bar_high - 0.1}]
rect via3 [expr {$tap_x - 0.8}] [expr {$sg_bar_low + 0.1}] [expr {$tap_x + 0.8}] [expr {$sg_bar_high - 0.1}]

# 4.4 kohm resistor from stack_on, standing above the sg bar
set res_x  [expr {$tap_x + 8.0}]
set res_cy [expr {$sg_bar_high + 4.4}]
device sky130_fd_pr__res_high_po_0p35 xr1 $res_x $res_cy l 3.5 guard 0
rect m1 [expr {$res_x - 0.13}] [expr {$sg_bar_low + 0.1}] [expr {$res_x + 0.13}] [expr {$res_cy - 2.0}]
via1 $res_x [expr {($sg_bar_low + $sg_bar_high) / 2.0}]

# ============================================================================
# Output and ground on metal5
# ============================================================================

# Nine metal5 stripes over the rows, vss and out in turn, take the plates
# up through via4: vss down to a bar under the array, out up to a bar
# over it, each bar with its pin in the middle.
#
# Sizing, at the stage's 50.9 mA of DC with -3 dBm in at ff_cold (drive
# bench, ps_idc_ma, code 111), 12.7 mA a row, against the kit's
# electromigration limits at 90 C (DCCURRENTDENSITY in the technology LEF
# of sky130_fd_sc_hd: 2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3
# and metal4, 10.17 mA/um on metal5; 0.36 mA an mcon, 0.29 mA a via1,
# 0.48 mA a via2 or via3, 2.49 mA a via4). Cut counts are a row's, counted
# in this script's GDS.
#   strips   0.21 mA on each of a row's 61 even strips: 0.23 um of metal1
#            (0.64 mA), 5 or 11 mcon, 4 via1 (bottom row, 1.16 mA) or 10
#   vss      122 via2 (58 mA) from the metal2 fingers to the 1 um metal3
#            bar, which carries at most 1.6 mA each way between two vss
#            stripes 13 um apart (6.8 mA); 110 via3 (53 mA) and 10 via4
#            (25 mA) under the five stripes
#   out      1152 via2 and 1152 via3 over a top row's plates, 16 via4
#            (40 mA) under the four stripes
#   stripes  a vss stripe takes 10.2 mA at its foot and an out stripe 12.7
#            mA at its head, on 4.9 um of metal5 (50 mA)
#   bars     25 mA each way from the pin on 6 um of metal5 (61 mA)
# Source resistance from the strips to the vss pin, by hand with the
# kit's typical cut and sheet resistances: 976 via1, 488 via2, 440 via3
# and 40 via4 0.029 ohm together, the metal3 bars 0.003 ohm, the stripes
# 0.021 ohm (row currents entering 6 to 45 um up), the vss bar 0.025 ohm
# (stripes up to 26 um from the pin): 0.078 ohm, under the 0.1 ohm whose
# degeneration costs 0.1 dB. The diffusion contacts under the strips, six
# a 2 um strip at 185 ohm a cut, add 0.13 ohm that no wiring can remove.
set out_bar_low  [expr {$sg_bar_high + 1.0}]
set out_bar_high [expr {$out_bar_low + 6.0}]
set vss_bar_high [expr {$p_bar_low - 0.4}]
set vss_bar_low  [expr {$vss_bar_high - 6.0}]
for {set i 0} {$i < 9} {incr i} {
    set x  [expr {$stripe_pitch * ($i - 4)}]
    set x1 [expr {$x - $stripe_w / 2.0}]
    set x2 [expr {$x + $stripe_w / 2.0}]
    if {$i % 2 == 0} {
        rect m5 $x1 $vss_bar_low $x2 [lindex $vss_plates end]
        set plates $vss_plates
    } else {
        rect m5 $x1 [lindex $out_plates 0] $x2 $out_bar_high
        set plates $out_plates
    }
    foreach {y1 y2} $plates {
        rect via4 [expr {$x1 + 0.4}] [expr {$y1 + 0.3}] [expr {$x2 - 0.4}] [expr {$y2 - 0.3}]
    }
}
rect m5 [expr {-$half + 0.4}] $out_bar_low [expr {$half - 0.4}] $out_bar_high
rect m5 [expr {-$half + 0.4}] $vss_bar_low [expr {$half - 0.4}] $vss_bar_high

# ============================================================================
# Substrate ring
# ============================================================================

set ring_left   [expr {-$ring_in - 0.5}]
set ring_right  [expr {$cap_left + 33.4}]
set ring_low    [expr {$vss_bar_low - 1.0}]
set ring_high   [expr {$res_cy + 5.5}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li  $x1 $y1 $x2 $y2
    rect m1  $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.2}]
    set cy1 [expr {$y1 + 0.2}]
    set cx2 [expr {$x2 - 0.2}]
    set cy2 [expr {$y2 - 0.2}]
    rect psc   $cx1 $cy1 $cx2 $cy2
    rect viali $cx1 $cy1 $cx2 $cy2
}
ring_side $ring_left $ring_low $ring_right [expr {$ring_low + 0.6}]
ring_side $ring_left [expr {$ring_high - 0.6}] $ring_right $ring_high
ring_side $ring_left $ring_low [expr {$ring_left + 0.6}] $ring_high
ring_side [expr {$ring_right - 0.6}] $ring_low $ring_right $ring_high

# Power ground
# The ring and everything inside it are the power stage's own ground,
# vss_pa, which must stay apart from the vss that the driver, bias and
# logic share. The substrate between this ring and the nearest vss tap is
# the only tie between the two grounds, so the block is marked as its own
# substrate (isosub, 81/53) out to the middle of a 15 um keep-out, which
# keeps extraction from joining the two. With the kit's well sheet
# resistance of 4.4 kohm a square (Magic's extraction rules) across 15 um
# around the ring's 337 um perimeter, the tie is about 4.4 kohm x 15 /
# (337 + 4 x 15) = 166 ohm; the substrate below the well lowers that, so
# the package bench also runs the tie at a third.
set keepout 15.0
rect isosub [expr {$ring_left - $keepout / 2.0}] [expr {$ring_low - $keepout / 2.0}] \
    [expr {$ring_right + $keepout / 2.0}] [expr {$ring_high + $keepout / 2.0}]

# The ring's bottom side meets the vss bar through a via stack.
set ys1 $ring_low
set ys2 [expr {$ring_low + 1.6}]
rect m1 -20 $ys1 20 $ys2
foreach layer {m2 m3 m4} { rect $layer -20 $ys1 20 $ys2 }
rect m5 -20 $ys1 20 $vss_bar_high
rect via1 -19.8 [expr {$ys1 + 0.1}] 19.8 [expr {$ys2 - 0.1}]
rect via2 -19.8 [expr {$ys1 + 0.1}] 19.8 [expr {$ys2 - 0.1}]
rect via3 -19.8 [expr {$ys1 + 0.1}] 19.8 [expr {$ys2 - 0.1}]
rect via4 -19.6 [expr {$ys1 + 0.2}] 19.6 [expr {$ys2 - 0.2}]

# ============================================================================
# Ports
# ============================================================================

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

pin p        1 m2 -1.0 $p_bar_low 1.0 $p_bar_high
pin stack_on 2 m1 [expr {$res_x - 0.125}] [expr {$res_cy + 2.0}] [expr {$res_x + 0.125}] [expr {$res_cy + 3.5}]
pin out      3 m5 -1.0 $out_bar_low 1.0 $out_bar_high
pin vss      4 m5 -1.0 $vss_bar_low 1.0 $vss_bar_high

# ============================================================================
# Output
# ============================================================================

select top cell
writeall force
gds write power_stage.gds

quit -noprompt
