# array.tcl: draw the sram16x16 bitcell array in Magic (IHP SG13G2, sg13_lv devices only).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/array.tcl
# Writes build/layout/array.gds and the .mag files of every cell into build/layout/.
# Devices come from the kit's generators (sg13g2::sg13_lv_nmos_draw / sg13_lv_pmos_draw); the wiring
# is boxes and paint. Rules cited are the kit's, by their names in "SG13G2 Layout Rules".
#
# Bitcell (x centred on 0, y from the VSSA rail at 0 to the VDDA rail at H):
#   NMOS chain of five fingers WBLB|MW2|QB|MC|X|MN2|VSSA|MN1|Q|MW1|WBL at y = YC (diffusion shared)
#   MR turned 90 degrees under X (its top contact is X, its bottom contact RBL)
#   PMOS chain QB|MP2|VDDA|MP1|Q at y = YP, in the N-well that the row above shares
#   bitlines WBLB, RBL, WBL vertical on Metal2; WWL, RWL, CS horizontal on Metal3; rails on Metal1.

set ROOT [file dirname [file dirname [file normalize [info script]]]]
set OUT  [file join $ROOT build layout]
file mkdir $OUT
cd $OUT
# start from nothing: a .mag left from an earlier run would be loaded and drawn over
foreach f [glob -nocomplain *.mag] { file delete $f }

# ---------------------------------------------------------------- parameters read from the sources
proc read_set {file name} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp -line "^set $name +(\[0-9\]+)" $t -> v]} { error "no 'set $name' in $file" }
    return $v
}
set NREP [read_set [file join $ROOT tools gen_array.tcl] NREP]
set ROWS [read_set [file join $ROOT tools gen_array.tcl] ROWS]
set COLS [read_set [file join $ROOT tools gen_array.tcl] COLS]

# w, l, ng of a device line in a SPICE file (footer sizes may change: read, never copy)
proc read_dev {file dev {optional 0}} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp -line "^$dev \[^\n\$\]*" $t line]} {
        if {$optional} { return "" }
        error "no $dev in $file"
    }
    set p [dict create ng 1]
    foreach k {w l ng} {
        if {[regexp "\[ \t\]$k=(\[0-9.\]+)(u?)" $line -> v u]} { dict set p $k $v }
    }
    return $p
}

# ---------------------------------------------------------------- drawing helpers (microns)
units microns
snap internal
drc off
proc rect {layer x1 y1 x2 y2} { box values $x1 $y1 $x2 $y2; paint $layer }
# a via1 (0.19 um cut, V1.a) with Metal1 0.01/0.05 (V1.c, V1.c1) and Metal2 0.005/0.05 around it
proc via1 {x y {dir h} {dir2 ""}} {
    if {$dir2 eq ""} { set dir2 $dir }
    if {$dir eq "h"} { set ex 0.15; set ey 0.11 } else { set ex 0.11; set ey 0.15 }
    rect metal1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    if {$dir2 eq "h"} { set ex 0.15; set ey 0.11 } else { set ex 0.11; set ey 0.15 }
    rect metal2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# Metal2 pad of a via1 + via2 stack: 0.50 x 0.29 um, the least Metal2 area (M2.d, 0.144 um2)
proc stack {x y} {
    via1 $x $y; via2 $x $y
    rect metal2 [expr {$x-0.25}] [expr {$y-0.145}] [expr {$x+0.25}] [expr {$y+0.145}]
}
proc via2 {x y {dir h}} {
    if {$dir eq "h"} { set ex 0.15; set ey 0.11 } else { set ex 0.11; set ey 0.15 }
    rect metal2 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    rect metal3 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a poly contact: 0.16 um cut (Cnt.a), poly 0.07 around it (Cnt.d), Metal1 pad wide enough for a via1
proc pcont {x y} {
    rect poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect metal1 [expr {$x-0.15}] [expr {$y-0.11}] [expr {$x+0.15}] [expr {$y+0.11}]
    rect pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
}
# one generated device in a cell of its own
proc device {name type pars} {
    load $name
    box values 0 0 0 0
    set p [dict merge [sg13g2::${type}_defaults] \
        {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 full_metal 1 topc 0 botc 0} $pars]
    sg13g2::${type}_draw $p
    save $name
}
proc place {cell x y {orient 0}} {
    box values $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
}

# ---------------------------------------------------------------- bitcell geometry
# Across a row: the five-finger NMOS chain is 3.15 um of diffusion (generator: 0.57 um finger pitch,
# 0.16 um contacts, Cnt.c/Cnt.f), the PMOS chain 3.18 um (two 1 um gates); neighbours' diffusions
# keep Act.b (0.21 um between cells) -> pitch 3.39 um.
set W   3.39
set HW  [expr {$W / 2}]
# Along a column (all from the VSSA rail at y = 0):
set YC  1.66                    ;# NMOS chain: MR under it, its RBL contact pad 0.18 um (M1.b) over the rail
set YM  [expr {$YC - 0.92}]     ;# MR gate and the RWL line: Metal2 pads of the two stacks 0.21 um apart (M2.b)
set YW  [expr {$YC - 0.42}]     ;# WWL gate contacts and line: Metal2 0.21 um (M2.b) under the bitline via pads
set YT  [expr {$YC + 0.37}]     ;# CS gate contact and strap: contact 0.14 um from the diffusion (Cnt.e), strap 0.18 um over the chain pads (M1.b)
set YQ  [expr {$YT + 0.40}]     ;# Q gate contact: Metal1 pads 0.18 um apart (M1.b) above the CS strap
set YQB [expr {$YQ + 0.40}]     ;# QB gate contact, likewise above the Q one
set YP  [expr {$YQB + 0.37}]    ;# PMOS chain: its contact pads 0.18 um (M1.b) above the QB strap
set H   [expr {$YP + 0.40}]     ;# VDDA rail: PMOS contact pads 0.18 um (M1.b) under the rail (0.28 um wide)
set NWB [expr {$YP - 0.46}]     ;# N-well edge: 0.31 um around the PMOS diffusion (NW.c1-type enclosure)

proc bitcell_devices {} {
    global YC YM YP
    place nchain 0 $YC
    place mr -0.285 $YM 90
    place pchain 0 $YP
}

# The wiring shared by bitcell and replica_cell (the replica adds its straps)
proc bitcell_wiring {} {
    global W HW YC YM YW YT YQ YQB YP H NWB
    # rails (each cell paints its half; mirrored rows share them)
    rect metal1 -$HW -0.14 $HW 0.14
    rect metal1 -$HW [expr {$H-0.14}] $HW [expr {$H+0.14}]
    rect nwell -$HW $NWB $HW $H
    # VSSA: the chain's middle source (MN1, MN2) down to the rail
    rect metal1 0.205 0 0.365 $YC
    # X: MR's top contact up to the chain's X contact
    rect metal1 -0.365 [expr {$YM+0.285}] -0.205 $YC
    # RWL: MR's gate to a poly contact on the left, up to the Metal3 line
    rect poly -0.72 [expr {$YM-0.065}] -0.5 [expr {$YM+0.065}]
    pcont -0.85 $YM
    stack -0.855 $YM
    rect metal1 -1.0 [expr {$YM-0.3}] -0.84 $YM      ;# Metal1 area (M1.d)
    rect metal3 -$HW [expr {$YM-0.1}] $HW [expr {$YM+0.1}]
    # WWL: MW2 and MW1 gates, contacted below the chain, stacked up beside the bitlines
    foreach {xg xv} {-1.14 -0.855 1.14 0.7} {
        rect poly [expr {$xg-0.065}] $YW [expr {$xg+0.065}] [expr {$YC-0.1}]
        pcont $xg $YW
        rect metal1 [expr {min($xg,$xv)-0.15}] [expr {$YW-0.11}] [expr {max($xg,$xv)+0.15}] [expr {$YW+0.11}]
        stack $xv $YW
    }
    rect metal3 -$HW [expr {$YW-0.1}] $HW [expr {$YW+0.1}]
    # CS: MC's gate contacted above the chain, strapped right to its stack
    rect poly -0.635 [expr {$YC+0.1}] -0.505 $YT
    pcont -0.57 $YT
    rect metal1 -0.72 [expr {$YT-0.11}] 0.65 [expr {$YT+0.11}]
    stack 0.5 $YT
    rect metal3 -$HW [expr {$YT-0.1}] $HW [expr {$YT+0.1}]
    # bitlines: WBLB (MW2), WBL (MW1), RBL (MR) on Metal2
    via1 -1.425 $YC; via1 1.425 $YC; via1 -0.285 [expr {$YM-0.285}] h v
    # tabs that bring those Metal1 pads to the least area (M1.d, 0.09 um2)
    rect metal1 -1.575 $YC -1.415 [expr {$YC+0.3}]
    rect metal1 1.415 $YC 1.575 [expr {$YC+0.3}]
    rect metal1 -0.135 [expr {$YM-0.395}] 0.025 [expr {$YM-0.235}]
    foreach x {-1.425 1.425 -0.285} { rect metal2 [expr {$x-0.1}] 0 [expr {$x+0.1}] $H }
    # QB: chain contact (MW2/MC) up the left side to the PMOS QB contact
    rect metal1 -1.095 [expr {$YC-0.08}] -0.725 [expr {$YC+0.08}]
    rect metal1 -1.095 $YC -0.935 $YP
    rect metal1 -1.57 [expr {$YP-0.08}] -0.935 [expr {$YP+0.08}]
    # Q: chain contact (MN1/MW1) up the right side to the PMOS Q contact
    rect metal1 0.725 [expr {$YC-0.08}] 1.095 [expr {$YC+0.08}]
    rect metal1 0.935 $YC 1.095 $YP
    rect metal1 0.935 [expr {$YP-0.08}] 1.57 [expr {$YP+0.08}]
    # Q gates: MN2 (x = 0) by poly to a contact, then left into MP2's gate; strap to the Q side
    rect poly -0.065 [expr {$YC+0.1}] 0.065 $YQ
    pcont 0 $YQ
    rect poly -0.38 [expr {$YQ-0.065}] 0 [expr {$YQ+0.15}]
    rect poly -0.38 $YQ -0.25 [expr {$YP-0.2}]
    rect metal1 -0.15 [expr {$YQ-0.11}] 1.095 [expr {$YQ+0.11}]
    # QB gates: MN1 (x = 0.57) straight up into MP1's gate; contact strapped to the QB side
    rect poly 0.505 [expr {$YC+0.1}] 0.635 [expr {$YP-0.2}]
    pcont 0.57 $YQB
    rect metal1 -1.095 [expr {$YQB-0.11}] 0.72 [expr {$YQB+0.11}]
    # VDDA: the PMOS chain's middle source up to the rail
    rect metal1 -0.08 $YP 0.08 $H
}

proc draw_bitcell {} {
    load bitcell
    bitcell_devices
    bitcell_wiring
    save bitcell
}

# replica_cell: the same cell, WBL and Q strapped to VDDA, WBLB and QB to VSSA (QB through the
# WBLB line, which the cell ties to the VSSA rail: never to VSS)
proc draw_replica {} {
    global YQ YP H
    load replica_cell
    bitcell_devices
    bitcell_wiring
    rect metal1 1.36 $YP 1.52 $H                     ;# Q to the VDDA rail
    via1 1.425 $H                                    ;# WBL to the VDDA rail
    via1 -1.425 0                                    ;# WBLB to the VSSA rail
    via1 -1.015 $YQ                                  ;# QB to WBLB
    rect metal2 -1.525 [expr {$YQ-0.11}] -1.0 [expr {$YQ+0.11}]
    save replica_cell
}

device nchain sg13_lv_nmos {w 0.2 l 0.13 nf 5 conn_gates 0}
device mr     sg13_lv_nmos {w 0.2 l 0.13 nf 1}
device pchain sg13_lv_pmos {w 0.15 l 1 nf 2 conn_gates 0}
draw_bitcell
draw_replica

# ---------------------------------------------------------------- ties
# A tie column, one a row: a substrate tie (p+ in the substrate) on the VSS line (Metal2) and an
# N-well tie on the VDDA rail. Width 1.0 um: the tie diffusions keep 0.3 um from the cells' n+ and
# p+ diffusions (Act.b, pSD/nSD implant spacing) and the VSS line 0.21 um from the bitlines (M2.b).
# One every 8 columns keeps every MOS diffusion well inside LU.b (20 um to a tie).
set WT 1.0
proc draw_tie {} {
    global WT YC YW YM YT YP H NWB
    set h [expr {$WT/2}]
    load tie
    rect metal1 -$h -0.14 $h 0.14
    rect metal1 -$h [expr {$H-0.14}] $h [expr {$H+0.14}]
    rect nwell -$h $NWB $h $H
    foreach y [list $YW $YM $YT] { rect metal3 -$h [expr {$y-0.1}] $h [expr {$y+0.1}] }
    # substrate tie -> VSS
    rect psd -0.2 [expr {$YC-0.25}] 0.2 [expr {$YC+0.25}]
    rect psc -0.08 [expr {$YC-0.08}] 0.08 [expr {$YC+0.08}]
    rect metal1 -0.15 [expr {$YC-0.17}] 0.15 [expr {$YC+0.17}]
    via1 0 $YC
    rect metal2 -0.1 0 0.1 $H
    # N-well tie -> VDDA
    rect nsd -0.2 [expr {$YP-0.2}] 0.2 [expr {$YP+0.2}]
    rect nsc -0.08 [expr {$YP-0.08}] 0.08 [expr {$YP+0.08}]
    rect metal1 -0.13 [expr {$YP-0.11}] 0.13 $H
    save tie
}

# ---------------------------------------------------------------- row
# One row, left to right: tie, 8 bitcells, tie, 8 bitcells, tie, NREP replica cells, tie.
# Returns the list of column centres (data columns, then replica columns) and the tie centres.
proc draw_row {} {
    global W WT COLS NREP ROWX TIEX
    load row
    set x 0.0
    set ROWX {}; set TIEX {}
    set tie_before [list 0 8 $COLS]
    for {set c 0} {$c < $COLS + $NREP} {incr c} {
        if {$c in $tie_before} {
            lappend TIEX [expr {$x + $WT/2}]; place tie [expr {$x + $WT/2}] 0; set x [expr {$x + $WT}]
        }
        set xc [expr {$x + $W/2}]
        lappend ROWX $xc
        place [expr {$c < $COLS ? "bitcell" : "replica_cell"}] $xc 0
        set x [expr {$x + $W}]
    }
    lappend TIEX [expr {$x + $WT/2}]; place tie [expr {$x + $WT/2}] 0; set x [expr {$x + $WT}]
    save row
    return $x
}

# ---------------------------------------------------------------- footer (cells/footer.sp)
# XMS (switch, VSSA -> VSS, gate RET_N) and XMD (clamp, gate and drain on VSSA), each turned 90
# degrees so that their source/drain strips run across a column: drains strapped to the VSSA
# Metal2 on the left half, sources to the VSS Metal2 on the right half (0.5 um apart: M2.e beside
# wide lines). A substrate tie column 1 um right of the switch's gate bar (LU.b).
proc fingers {p} {
    set ng [dict get $p ng]
    set wf [expr {double([dict get $p w]) / $ng}]
    # a finger narrower than 0.3 um must be a multiple of 10 nm (kit note: broken PCells)
    if {$wf < 0.15 || ($wf < 0.3 && abs($wf*100 - round($wf*100)) > 1e-6)} {
        error "footer finger width $wf um cannot be drawn"
    }
    return $wf
}
# top edge and finger pitch of a generated device: its diffusion ends (0.15 um from the end
# contacts' centres, Cnt.c) stand 0.3 um beyond nf pitches
proc device_geom {cell nf} {
    load $cell; select top cell; set b [box values]
    return [list [lindex $b 3] [expr {([lindex $b 2] - [lindex $b 0] - 0.3) / $nf}]]
}
# bounding box (um) of one layer of a saved cell, read from its .mag file
proc layer_bbox {cell layer} {
    set f [open $cell.mag]; set t [split [read $f] \n]; close $f
    set u 0.01; set in 0; set b {}
    foreach line $t {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a c]} { set u [expr {0.01 * $a / double($c)}] }
        if {[regexp {^<< (\S+) >>} $line -> l]} { set in [expr {$l eq $layer}]; continue }
        if {$in && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            set r [list [expr {$x1*$u}] [expr {$y1*$u}] [expr {$x2*$u}] [expr {$y2*$u}]]
            if {![llength $b]} { set b $r } else {
                set b [list [expr {min([lindex $b 0],[lindex $r 0])}] [expr {min([lindex $b 1],[lindex $r 1])}] \
                            [expr {max([lindex $b 2],[lindex $r 2])}] [expr {max([lindex $b 3],[lindex $r 3])}]]
            }
        }
    }
    if {![llength $b]} { error "no $layer in $cell" }
    return $b
}
proc draw_footer {} {
    global ROOT FOOT_H FOOT_GATE_X
    set fsp [file join $ROOT cells footer.sp]
    set ps [read_dev $fsp XMS]; set pd [read_dev $fsp XMD]
    set wfs [fingers $ps]; set wfd [fingers $pd]
    set ns [dict get $ps ng]; set nd [dict get $pd ng]
    device foot_sw sg13_lv_nmos [list w $wfs l [dict get $ps l] nf $ns conn_gates 1 topc 1 botc 0]
    device foot_cl sg13_lv_nmos [list w $wfd l [dict get $pd l] nf $nd conn_gates 1 topc 1 botc 0]
    lassign [device_geom foot_sw $ns] ts ps_pitch
    lassign [device_geom foot_cl $nd] td pd_pitch
    set half [expr {max($wfs, $wfd) / 2}]
    set pp [read_dev $fsp XMDP 1]
    if {$pp ne ""} {
        device foot_pcl sg13_lv_pmos [list w [fingers $pp] l [dict get $pp l] nf [dict get $pp ng] \
            conn_gates 1 topc 1 botc 0]
        lassign [layer_bbox foot_pcl pdiffc] - - xc2 -
        lassign [layer_bbox foot_pcl polycont] - - - yg2
        set xc [expr {$xc2 - 0.08}]                  ;# source/drain contact centres at -xc, +xc
        set tp [expr {$yg2 + 0.07}]                  ;# top of the gate contact's poly
    }
    load footer
    set y0 0.0
    if {$pp ne ""} {
        # PMOS clamp XMDP (drain VSSA, gate and source VSS) in its own N-well on VSSA (its body),
        # with an N-well tie; the well keeps 0.31 um from the n+ diffusions above it
        set y0 1.0
        place foot_pcl 0 $y0
        rect metal1 -1.45 [expr {$y0-0.08}] [expr {-$xc}] [expr {$y0+0.08}]
        rect metal1 -1.45 [expr {$y0-0.15}] -0.7 [expr {$y0+0.15}]
        via1 -0.85 $y0
        rect nsd -1.5 [expr {$y0-0.2}] -1.1 [expr {$y0+0.2}]
        rect nsc -1.38 [expr {$y0-0.08}] -1.22 [expr {$y0+0.08}]
        rect metal1 -1.45 [expr {$y0-0.15}] -1.15 [expr {$y0+0.15}]
        rect nwell -2.0 [expr {$y0-0.7}] [expr {$xc + 0.6}] [expr {$y0 + $tp + 0.3}]
        # gate to VSS through its own via (a Metal1 strap from the gate onto the source strip
        # made Magic's extraction hang)
        rect metal1 -0.13 [expr {$y0 + $tp - 0.23}] 1.45 [expr {$y0 + $tp - 0.07}]
        via1 1.3 [expr {$y0 + $tp - 0.15}]
        rect metal1 $xc [expr {$y0-0.25}] 1.0 [expr {$y0-0.05}]
        via1 0.85 [expr {$y0-0.15}]
        set y0 [expr {$y0 + $tp + 1.0}]
    }
    # clamp at the bottom (gate bar on the left, under VSSA), switch above it (gate bar on the right)
    set yd [expr {$y0 + $td + 0.5}]
    place foot_cl 0 $yd 270
    for {set k 0} {$k <= $nd} {incr k} {
        set y [expr {$yd + ($k - $nd/2.0) * $pd_pitch}]
        via1 [expr {$k % 2 ? -$wfd/4 : $wfd/4}] $y
    }
    set xg [expr {-$td + 0.15}]                      ;# the clamp's gate contact, onto VSSA
    for {set k 0} {$k < $nd} {incr k} {
        set y [expr {$yd + ($k + 0.5 - $nd/2.0) * $pd_pitch}]
        # the via sits left of the contact, 0.18 um clear of the source/drain strips (M1.b)
        rect metal1 [expr {$xg-0.4}] [expr {$y-0.15}] [expr {$xg-0.05}] [expr {$y+0.15}]
        via1 [expr {$xg-0.225}] $y
    }
    set ys [expr {$yd + ($nd/2.0 + 1) * $pd_pitch + 1.0 + $ns/2.0 * $ps_pitch}]
    place foot_sw 0 $ys 90
    for {set k 0} {$k <= $ns} {incr k} {
        set y [expr {$ys - ($k - $ns/2.0) * $ps_pitch}]
        via1 [expr {$k % 2 ? -$wfs/4 : $wfs/4}] $y
    }
    set FOOT_GATE_X [expr {$ts - 0.15}]
    set ytop [expr {$ys + $ns/2.0 * $ps_pitch + 0.6}]
    set FOOT_H $ytop
    # VSSA (left) and VSS (right) Metal2; the VSS side runs over the gate bar to the tie column
    rect metal2 [expr {-$half - 0.6}] 0 -0.25 $ytop
    rect metal2 0.25 0 [expr {$ts + 1.5}] $ytop
    # substrate tie column
    set xt [expr {$ts + 1.1}]
    rect psd [expr {$xt-0.2}] 0.3 [expr {$xt+0.2}] [expr {$ytop-0.3}]
    rect psc [expr {$xt-0.08}] 0.4 [expr {$xt+0.08}] [expr {$ytop-0.4}]
    rect metal1 [expr {$xt-0.15}] 0.3 [expr {$xt+0.15}] [expr {$ytop-0.3}]
    for {set y 1.0} {$y < $ytop - 0.5} {set y [expr {$y + 2.0}]} { via1 $xt $y v }
    save footer
    return [list [expr {-$half - 0.6}] [expr {$ts + 1.5}]]
}

# ---------------------------------------------------------------- array
# Rows mirrored in pairs: row r (r even) has VSSA at its bottom, row r+1 is flipped so that the two
# share the VDDA rail and N-well; row r+1 and r+2 share the next VSSA rail. Row 0 is at the bottom
# (next to the column periphery), column 0 at the left (next to the row decoder).
proc label_on {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
proc wl_y {r y} {
    global H
    return [expr {$r % 2 ? ($r + 1) * $H - $y : $r * $H + $y}]
}
# the rails that are strapped to their spine: every one (a list, so that each strap is one entry)
proc rail_straps {} {
    global ROWS
    set l {}
    for {set k 0} {$k <= $ROWS} {incr k} { lappend l $k }
    return $l
}
proc draw_array {} {
    global ROWS COLS NREP H W ROWX TIEX YW YM YT FOOT_H FOOT_GATE_X
    set xr [draw_row]
    lassign [draw_footer] fl fr
    load array
    for {set r 0} {$r < $ROWS} {incr r} {
        if {$r % 2} { place row 0 [expr {($r + 1) * $H}] v } else { place row 0 [expr {$r * $H}] }
    }
    set top [expr {$ROWS * $H}]
    # spines right of the array: VDDA (0.8 um Metal2), then VSSA, which runs on over the footer's
    # drains; rails reach them on Metal1 (the VSSA ones pass under the VDDA spine), two vias each
    set xv1 [expr {$xr + 0.5}]; set xv2 [expr {$xr + 1.3}]
    set xs1 [expr {$xr + 1.8}]; set xf [expr {$xr + 2.9 - $fl}]
    place footer $xf [expr {($top - $FOOT_H) / 2}]
    rect metal2 $xv1 -0.14 $xv2 [expr {$top + 0.14}]
    rect metal2 $xs1 -0.14 [expr {$xf - 0.25}] [expr {$top + 0.14}]
    # a second VSSA spine at the left joins the VSSA rails' far ends: a row's read current (about
    # 1.3 mA at ff 1.32 V) then returns over all nine rails, not one (one 0.28 um rail is 24 Ohm)
    set xl1 -1.3; set xl2 -0.5
    rect metal2 $xl1 -0.14 $xl2 [expr {$top + 0.14}]
    foreach k [rail_straps] {
        set y [expr {$k * $H}]
        if {$k % 2} {
            rect metal1 $xr [expr {$y-0.14}] $xv2 [expr {$y+0.14}]
            foreach dx {0.19 0.61} { via1 [expr {$xv1 + $dx}] $y }
        } else {
            rect metal1 $xr [expr {$y-0.14}] [expr {$xs1 + 0.85}] [expr {$y+0.14}]
            foreach dx {0.25 0.67} { via1 [expr {$xs1 + $dx}] $y }
            rect metal1 $xl1 [expr {$y-0.14}] 0 [expr {$y+0.14}]
            foreach dx {0.19 0.61} { via1 [expr {$xl1 + $dx}] $y }
        }
    }
    # VSS: a Metal1 bus above the array joins the tie columns' VSS lines and the footer's VSS side
    set yb [expr {$top + 0.7}]
    rect metal1 0 [expr {$yb-0.2}] [expr {$xf + $fr}] [expr {$yb+0.2}]
    foreach x $TIEX {
        rect metal2 [expr {$x-0.1}] [expr {$top-0.5}] [expr {$x+0.1}] [expr {$yb+0.11}]
        via1 $x $yb
    }
    rect metal2 [expr {$xf + 0.25}] [expr {($top - $FOOT_H) / 2}] [expr {$xf + $fr}] [expr {$yb+0.2}]
    foreach dx {0.6 1.2 1.8} { via1 [expr {$xf + $dx}] $yb }
    # replica read bitlines joined into RBLR below the array
    set rx {}
    foreach xc [lrange $ROWX $COLS end] {
        set x [expr {$xc - 0.285}]; lappend rx $x
        rect metal2 [expr {$x-0.1}] -0.9 [expr {$x+0.1}] 0
    }
    label_on RBLR metal2 [expr {[lindex $rx 0]-0.1}] -0.9 [expr {[lindex $rx end]+0.1}] -0.7
    # ports: bitlines at the bottom edge, word lines at the left edge, supplies on their spines
    for {set c 0} {$c < $COLS} {incr c} {
        set xc [lindex $ROWX $c]
        foreach {n dx} {WBLB -1.425 RBL -0.285 WBL 1.425} {
            set x [expr {$xc + $dx}]
            label_on $n$c metal2 [expr {$x-0.1}] 0 [expr {$x+0.1}] 0.4
        }
    }
    for {set r 0} {$r < $ROWS} {incr r} {
        foreach {n y} [list WWL $YW RWL $YM CS $YT] {
            set yy [wl_y $r $y]
            label_on $n$r metal3 $xl1 [expr {$yy-0.1}] 0.4 [expr {$yy+0.1}]
        }
    }
    label_on VDDA metal2 $xv1 [expr {$top-1}] $xv2 $top
    label_on VSSA metal2 $xs1 [expr {$top-1}] [expr {$xs1+0.8}] $top
    label_on VSS metal1 0 [expr {$yb-0.2}] 1 [expr {$yb+0.2}]
    set yg [expr {($top - $FOOT_H) / 2 + $FOOT_H / 2}]
    label_on RET_N metal1 [expr {$xf + $FOOT_GATE_X - 0.08}] [expr {$yg-0.5}] [expr {$xf + $FOOT_GATE_X + 0.08}] [expr {$yg+0.5}]
    select top cell
    set b [box values]
    puts [format "array: cell %.2f x %.2f um (%.2f um2), array %.2f x %.2f um" $W $H [expr {$W*$H}] \
        [expr {[lindex $b 2]-[lindex $b 0]}] [expr {[lindex $b 3]-[lindex $b 1]}]]
    save array
}

draw_tie
draw_array
load array
gds write array.gds
quit -noprompt
