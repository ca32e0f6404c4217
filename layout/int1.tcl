file mkdir build/layout
cd build/layout

# amp1 comes in as Magic wrote it, not regenerated from its .mag
gds readonly true
gds read amp1.gds

# ---- PROCEDURES -------------------------------------------------------------

source ../../layout/procs.tcl

# via1 on a 0.23 um source/drain strip: both metals grow along the strip only
proc via1v {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint metal1
    paint metal2
}

# One transistor from the kit's generator, made once for each size, gate contacted at both
# ends. Gate pads (metal1) sit hw + 0.275 (nfet) or hw + 0.32 (pfet) from its centre, its
# source/drain strips at x +-(l/2 + 0.145).
proc device {model w l {nf 1}} {
    global devices
    set key "$model $w $l $nf"
    if {![info exists devices($key)]} {
        set here [box values]
        box 0um -200um 0um -200um
        magic::gencell sky130::sky130_fd_pr__$model scratch w $w l $l nf $nf m 1 guard 0
        set devices($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $devices($key)
}

proc place {cell x y} {
    setbox $x $y $x $y
    getcell $cell child 0 0
}

# Ccm unit centred on x, y: capm side s, metal3 plate 0.17 beyond it, and a metal3 strip
# on side hand (-1 left, +1 right) for the via2 of its bottom plate
proc mim {x y s hand} {
    set h [expr {$s / 2.0}]
    rect metal3 [expr {$x - $h - 0.17}] [expr {$y - $h - 0.17}] [expr {$x + $h + 0.17}] [expr {$y + $h + 0.17}]
    rect metal3 [expr {$x + $hand * ($h + 0.17)}] [expr {$y - $h - 0.17}] [expr {$x + $hand * ($h + 0.77)}] [expr {$y + $h + 0.17}]
    rect mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect mimcapcontact [expr {$x - $h + 0.2}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.2}] [expr {$y + $h - 0.2}]
}

# Dummy: top plate down to its own bottom plate through a tab above the capm
proc short {x y s} {
    set h [expr {$s / 2.0}]
    rect metal3 [expr {$x - 0.6}] [expr {$y + $h}] [expr {$x + 0.6}] [expr {$y + $h + 0.62}]
    rect metal4 [expr {$x - 0.6}] [expr {$y + $h - 0.4}] [expr {$x + 0.6}] [expr {$y + $h + 0.6}]
    via3 [expr {$x - 0.3}] [expr {$y + $h + 0.38}]
    via3 [expr {$x + 0.3}] [expr {$y + $h + 0.38}]
}

# ---- ARRAY ------------------------------------------------------------------

# Sites: columns -1..16 at pitch px (axis of symmetry between 7 and 8), rows -1..14 at py;
# column -1, 16 and rows -1, 14 are the dummy ring. Even columns hold side P, odd columns
# side N as the mirror image of column 15 - c. Capm keeps 1.34 um from unrelated metal3.
load int1_array -silent
set unit 4.86
set px 7.4
set py 7.0
proc colx {c} { global px; return [expr {($c - 7.5) * $px}] }
proc rowy {r} { global py; return [expr {$r * $py}] }

# Centre of side P: 4 columns (P columns 4..10) by 8 rows (3..10), point-symmetric.
# A = Cs_A, R = Cr1, X = Cs_X, D = dummy; bottom row first. Cf1 (F) fills the rest.
set centre {
    {D A R X}
    {A X R A}
    {X R A R}
    {D R X A}
    {A X R X}
    {R A R X}
    {A R X A}
    {X R A D}
}

proc kind {c r} {
    global centre
    if {$c < 0 || $c > 15 || $r < 0 || $r > 13} { return D }
    set p [expr {$c % 2 ? 15 - $c : $c}]
    set i [expr {$p / 2 - 2}]
    set j [expr {$r - 3}]
    if {$i >= 0 && $i < 4 && $j >= 0 && $j < 8} { return [lindex $centre $j $i] }
    return F
}

# Array unit: plate 0.17 um beyond the capm and a tab below it, where via2 drops to the
# metal2 track of its net under the column
proc unitcell {x y s} {
    set h [expr {$s / 2.0}]
    rect metal3 [expr {$x - $h - 0.17}] [expr {$y - $h - 0.77}] [expr {$x + $h + 0.17}] [expr {$y + $h + 0.17}]
    rect mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect mimcapcontact [expr {$x - $h + 0.2}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.2}] [expr {$y + $h - 0.2}]
}

# Bottom plates: metal2 tracks run down each column, 1.2 um apart, to metal3 buses under the
# ring; side N's column is the mirror image of side P's
set trackOff [dict create X1 -2.4 VSS -1.2 CRL 0.0 X 1.2 LP 2.4]
set buses {VSS X1P X1N CRLP CRLN XP XN LPP LPN}
proc busy {net} { global buses; return [expr {-11.5 - [lsearch $buses $net]}] }

set bottoms [dict create A LP R CRL X X F X1 D VSS]
set topsOf [dict create A RP R RP X RP F SUM]
set used {}
set reach {}
for {set c -1} {$c <= 16} {incr c} {
    set side [expr {($c < 0 || $c > 15) ? ($c < 0 ? "P" : "N") : ($c % 2 ? "N" : "P")}]
    set mirror [expr {$side eq "P" ? 1 : -1}]
    for {set r -1} {$r <= 14} {incr r} {
        set x [colx $c]
        set y [rowy $r]
        set k [kind $c $r]
        unitcell $x $y $unit
        if {$k eq "D"} { short $x $y $unit }
        if {$c < 0 || $c > 15 || $r < 0 || $r > 13} { continue }
        set bottom [dict get $bottoms $k]
        set net [expr {$bottom eq "VSS" ? "VSS" : "$bottom$side"}]
        set tx [expr {$x + $mirror * [dict get $trackOff $bottom]}]
        via2 $tx [expr {$y - 2.9}]
        if {![dict exists $reach $net $tx] || [dict get $reach $net $tx] < $y} { dict set reach $net $tx $y }
        if {$k eq "D"} { continue }

        # top plate to the channel: side P takes RP on its left and SUM on its right
        set top [dict get $topsOf $k]
        set dir [expr {($top eq "RP") == ($side eq "P") ? -1 : 1}]
        set tx [expr {$x + $dir * ($px / 2.0 - 0.8)}]
        rect metal4 [expr {$x + $dir * 2.0}] [expr {$y - 0.5}] $tx [expr {$y + 0.5}]
        dict set used $top$side $tx 1
    }
}

# the ring: its plates joined along the tabs of rows -1 and 14 and up columns -1 and 16
foreach r {-1 14} {
    hwire metal3 [expr {[rowy $r] - 2.9}] [colx -1] [colx 16] 0.6
}
foreach c {-1 16} {
    vwire metal3 [colx $c] [expr {[busy VSS] - 0.2}] [rowy 14] 1.2
}

# bottom-plate tracks and their buses, side P's out to the left, side N's to the right
dict for {net xs} $reach {
    set yb [busy $net]
    dict for {tx ytop} $xs {
        vwire metal2 $tx [expr {$yb - 0.2}] [expr {$ytop - 2.9}] 0.3
        via2 $tx $yb
    }
    set left [expr {[string index $net end] eq "P" || $net eq "VSS"}]
    set right [expr {[string index $net end] eq "N" || $net eq "VSS"}]
    set xl [expr {$left ? -76.0 : [tcl::mathfunc::min {*}[dict keys $xs]] - 0.3}]
    set xr [expr {$right ? 76.0 : [tcl::mathfunc::max {*}[dict keys $xs]] + 0.3}]
    hwire metal3 $yb $xl $xr 0.4
}

# Top-plate tracks on metal4 in the channels, joined on metal3 above the ring
set topBus [dict create RPP 4.5 RPN 6.0 SUMP 7.5 SUMN 9.0]
set ytop [rowy 14]
dict for {net xs} $used {
    set yb [expr {$ytop + [dict get $topBus $net]}]
    foreach tx [dict keys $xs] {
        vwire metal4 $tx [expr {[rowy -1] - 3.2}] [expr {$yb + 0.5}] 0.5
        via3 $tx $yb
    }
    set xl [tcl::mathfunc::min {*}[dict keys $xs]]
    set xr [tcl::mathfunc::max {*}[dict keys $xs]]
    hwire metal3 $yb [expr {$xl - 0.5}] [expr {$xr + 0.5}] 1.0
}

# ---- TRIM ROW ---------------------------------------------------------------

# Tile k (1..31) at x = (k - 16) wt holds unit k of both sides: side P's 1 x 1 um unit in the
# upper MIM row over x - 1.05, side N's in the lower row over x + 1.05, and below them both
# sides' select gates. The three small Cs_X units of each side and a dummy at each end of
# both rows extend the rows to positions -3..35.
load int1_trim -silent
set wt 4.2
set yRowN -3.5
set ySelP -5.6      ;# XP left, XN right
set yLP -6.4
set yVCM -7.2
set yLN -8.0
set yp -9.0         ;# pfets
set yn -12.2        ;# nfets
set yVssTop 2.2
set yBottom -14.4
proc tilex {k} { global wt; return [expr {($k - 16) * $wt}] }

# small unit: plate 0.17 beyond the capm, a tab below it for the via2 down to its line
proc mim1 {x y} {
    rect metal3 [expr {$x - 0.67}] [expr {$y - 0.67}] [expr {$x + 0.67}] [expr {$y + 0.67}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 1.27}] [expr {$x + 0.3}] [expr {$y - 0.67}]
    rect mimcap [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect mimcapcontact [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# rows: P is k = -3 dummy, -2..0 Cs_X, 1..31 trim, 32 dummy; N is 0 dummy, 1..31, 32..34 Cs_X, 35 dummy
foreach row {P N} y [list 0 $yRowN] dx {-1.05 1.05} {
    set ks [expr {$row eq "P" ? [list -3 -2 -1 0] : [list 0]}]
    for {set k 1} {$k <= 31} {incr k} { lappend ks $k }
    lappend ks {*}[expr {$row eq "P" ? [list 32] : [list 32 33 34 35]}]
    foreach k $ks {
        set x [expr {[tilex $k] + $dx}]
        mim1 $x $y
        if {$k == [lindex $ks 0] || $k == [lindex $ks end]} {
            # dummy: both plates to the VSS line above the rows
            short $x $y 1.0
            vwire metal3 $x [expr {$y + 0.6}] [expr {$yVssTop + 0.2}] 0.4
        } elseif {$k < 1 || $k > 31} {
            # Cs_X unit: bottom plate down to its line
            vwire metal3 $x [expr {$y - 1.2}] [expr {$ySelP + 0.2}] 0.4
        }
    }
    set first [expr {[tilex [lindex $ks 1]] + $dx}]
    set last [expr {[tilex [lindex $ks end-1]] + $dx}]
    hwire metal4 $y [expr {$first - 0.4}] [expr {$last + 0.4}] 0.8
}
hwire metal3 $yVssTop [expr {[tilex -3] - 1.35}] [expr {[tilex 35] + 1.35}]
hwire metal3 $ySelP [expr {[tilex -3] - 1.35}] [expr {[tilex 0] - 1.05 + 0.3}]
hwire metal3 $ySelP [expr {[tilex 32] + 1.05 - 0.3}] [expr {[tilex 35] + 1.35}]

# side N's top plates come down through the gap beside P unit 16 on metal3
set xh [expr {[tilex 16] + 1.05}]
vwire metal3 $xh -1.4 1.2 0.42
via3 $xh 1.0
rect metal4 [expr {$xh - 0.3}] 0.7 [expr {$xh + 0.3}] 1.3
via3 $xh -1.2
vwire metal4 $xh -1.2 $yRowN 0.8

set pfet [device pfet_01v8_lvt 0.42 0.35]
set nfet [device nfet_01v8_lvt 0.42 0.15]
for {set k 1} {$k <= 31} {incr k} {
    set x [tilex $k]

    # pfets: select and hold of each side share the unit's strip (P left, N right)
    place $pfet [expr {$x - 1.37}] $yp
    place $pfet [expr {$x - 0.73}] $yp
    place $pfet [expr {$x + 0.73}] $yp
    place $pfet [expr {$x + 1.37}] $yp
    place $nfet [expr {$x - 1.27}] $yn
    place $nfet [expr {$x + 1.27}] $yn

    # unit nodes UPk, UNk straight down from their plates
    foreach dx {-1.05 1.05} y [list -0.97 [expr {$yRowN - 0.97}]] {
        via2 [expr {$x + $dx}] $y
        vwire metal2 [expr {$x + $dx}] $yn $y 0.2
        via1v [expr {$x + $dx}] $yp
        via1v [expr {$x + $dx}] $yn
    }

    # left plates LPP, LPN from both strips, VCM from the hold strips
    foreach sign {-1 1} ybus [list $yLP $yLN] {
        via1v [expr {$x + $sign * 1.69}] $yp
        via1v [expr {$x + $sign * 1.49}] $yn
        rect metal2 [expr {$x + $sign * 1.36}] [expr {$yn - 0.18}] [expr {$x + $sign * 1.82}] [expr {$ybus + 0.2}]
        via2 [expr {$x + $sign * 1.59}] $ybus
        via1v [expr {$x + $sign * 0.41}] $yp
        vwire metal2 [expr {$x + $sign * 0.41}] $yp $yVCM 0.28
        via2 [expr {$x + $sign * 0.41}] $yVCM
    }

    # unused gate contacts made up to the minimum metal1 area
    foreach dx {-1.37 1.37 -0.73 0.73 -1.27 1.27} y [list [expr {$yp + 0.53}] [expr {$yp + 0.53}] \
            [expr {$yp - 0.53}] [expr {$yp - 0.53}] [expr {$yn - 0.485}] [expr {$yn - 0.485}]] {
        set out [expr {$y > $yp ? 1 : -1}]
        rect metal1 [expr {$x + $dx - 0.145}] [expr {$y - $out * 0.115}] [expr {$x + $dx + 0.145}] [expr {$y + $out * 0.215}]
    }

    # Sk: hold pfets and nfets of both sides to the line at the tile's centre
    hwire metal1 [expr {$yp + 0.53}] [expr {$x - 0.73}] [expr {$x + 0.73}] 0.23
    hwire metal1 [expr {$yn + 0.485}] [expr {$x - 1.27}] [expr {$x + 1.27}] 0.23
    via1 $x [expr {$yp + 0.53}]
    via1 $x [expr {$yn + 0.485}]
    vwire metal2 $x $yBottom [expr {$yp + 0.53}] 0.2

    # SBk: select pfets from their lower contacts to the line at the tile's left edge
    foreach dx {-1.37 1.37} {
        vwire metal1 [expr {$x + $dx}] [expr {$yp - 1.2}] [expr {$yp - 0.5}] 0.23
    }
    hwire metal1 [expr {$yp - 1.1}] [expr {$x - 2.1}] [expr {$x + 1.37 + 0.115}] 0.23
    via1 [expr {$x - 2.1}] [expr {$yp - 1.1}]
    vwire metal2 [expr {$x - 2.1}] $yBottom [expr {$yp - 1.1}] 0.2

}
foreach y [list $yLP $yVCM $yLN] {
    hwire metal3 $y [expr {[tilex 1] - 2.1}] [expr {[tilex 31] + 2.1}] 0.4
}

# wells and taps along the row
set xl [expr {[tilex 1] - 2.4}]
set xr [expr {[tilex 31] + 2.4}]
rect nwell $xl [expr {$yp - 0.8}] $xr [expr {$yp + 1.75}]
tap n [expr {$xl + 0.4}] [expr {$yp + 1.115}] [expr {$xr - 0.4}] [expr {$yp + 1.285}]
tap p [expr {$xl + 0.4}] [expr {$yn - 1.285}] [expr {$xr - 0.4}] [expr {$yn - 1.115}]


# ---- TOP CELL ---------------------------------------------------------------

load int1 -silent
set yTrim -25.5
place int1_array 0 0
place int1_trim 0 $yTrim

# via2 and via3 stacked: a metal2 pin up to a metal4 jumper
proc stack23 {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# metal4 jumper at y from a stack at x1 to the metal3 track of net
proc touch {side net y} {
    global spans
    set key "$side $net"
    if {![dict exists $spans $key]} { dict set spans $key [list $y $y]; return }
    lassign [dict get $spans $key] lo hi
    dict set spans $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
}

proc jump {net y x1} {
    global trackX side
    touch $side $net $y
    set x2 [dict get $trackX $net]
    hwire metal4 $y $x1 $x2 0.3
    via3 $x2 $y
}

# A device of nf fingers at pitch l + 0.29 with its tap, drawn from strip 0 at x0 towards dir
# (+1 right, -1 left), row centre y. Strips 0, 2, .. are net a, 1, 3, .. net b. Pins on metal2:
# a near the top of the strips, b near the bottom, the gate above, the tap below; each goes
# through a via stack to a metal4 jumper that ends on its net's metal3 track.
proc fet {model w l nf x0 y dir a b g} {
    set cell [device $model $w $l]
    set hw [expr {$w / 2.0}]
    set pfet [string match p* $model]
    set off [expr {$pfet ? 0.32 : 0.275}]
    set ya [expr {$y + $hw - 0.18}]
    set yb [expr {$y - $hw + 0.18}]
    set yg [expr {$y + $hw + 0.9}]
    set yt [expr {$y - $hw - 0.9}]

    # Neighbours share a strip, except short nfets: their gate heads (0.33 um) need 0.54 um.
    set half [expr {$l / 2.0 + 0.145}]
    if {$pfet || $nf == 1} {
        set p [expr {$l + 0.29}]
        set centres {}
        set strips {}
        for {set j 0} {$j < $nf} {incr j} { lappend centres [expr {$x0 + $dir * ($j + 0.5) * $p}] }
        for {set j 0} {$j <= $nf} {incr j} { lappend strips [expr {$x0 + $dir * $j * $p}] [expr {$j % 2 ? $yb : $ya}] }
    } else {
        set centres {}
        set strips {}
        for {set j 0} {$j < $nf} {incr j} {
            set c [expr {$x0 + $dir * ($half + $j * 1.0)}]
            lappend centres $c
            lappend strips [expr {$c - $dir * $half}] $ya [expr {$c + $dir * $half}] $yb
        }
    }
    foreach c $centres { place $cell $c $y }
    foreach {x yy} $strips { via1v $x $yy }
    set xend [lindex $strips end-1]
    set xr [expr {$xend + $dir * 0.8}]
    hwire metal2 $ya $x0 $xr 0.26
    hwire metal2 $yb $x0 [expr {$xr + $dir * 1.0}] 0.26

    # gate bars over the contacts at both ends, riser from the top one
    set g1 [lindex $centres 0]
    set g2 [lindex $centres end]
    foreach side {1 -1} {
        set yc [expr {$y + $side * ($hw + $off)}]
        rect metal1 [expr {min($g1, $g2) - 0.2}] [expr {$yc - 0.115}] [expr {max($g1, $g2) + 0.2}] [expr {$yc + 0.115}]
    }
    vwire metal1 $g2 [expr {$y + $hw + $off}] [expr {$yg + 0.15}] 0.26
    via1 $g2 $yg
    hwire metal2 $yg $g2 [expr {$xr + $dir * 2.0}] 0.26

    # tap beside strip 0, its own well for a pfet
    set xt [expr {$x0 - $dir * 0.9}]
    tap [expr {$pfet ? "n" : "p"}] [expr {$xt - 0.085}] [expr {$y - $hw}] [expr {$xt + 0.085}] [expr {$y + $hw}]
    vwire metal1 $xt [expr {$yt - 0.2}] [expr {$y - $hw}] 0.5
    via1 $xt $yt
    hwire metal2 $yt $xt [expr {$xr + $dir * 3.0}] 0.26
    set xwell [expr {$xend + $dir * 0.45}]
    if {$nf > 4} {
        # second tap at the far end: a wide nfet reaches past 15 um from the first
        set xf [expr {$xend + $dir * 0.9}]
        tap [expr {$pfet ? "n" : "p"}] [expr {$xf - 0.085}] [expr {$y - $hw}] [expr {$xf + 0.085}] [expr {$y + $hw}]
        vwire metal1 $xf [expr {$yt - 0.2}] [expr {$y - $hw}] 0.5
        via1 $xf $yt
        set xwell [expr {$xf + $dir * 0.45}]
    }
    if {$pfet} {
        rect nwell [expr {$xt - $dir * 0.45}] [expr {$y - $hw - 0.5}] $xwell [expr {$y + $hw + 0.5}]
    }

    foreach net [list $a $b $g [expr {$pfet ? "VDD" : "VSS"}]] k {0 1 2 3} yy [list $ya $yb $yg $yt] {
        set xs [expr {$xr + $dir * $k}]
        stack23 $xs $yy
        jump $net $yy $xs
    }
    return [expr {$w + 2.6}]
}

# ---- SWITCH COLUMNS ---------------------------------------------------------

# Side P at the left, side N at the right: every switch in one column per side, its pins on
# metal4 jumpers to metal3 tracks between the column and the array. Connections that come
# from the array, the trim row, amp1 and Ccm reach the tracks on metal2. Nets that both sides
# use also run under the trim row on metal4 buses.
set yBus [expr {$yTrim + $yBottom - 1.5}]
set shared {REFP REFN P1 P1B SX SXB DP DPB DN DNB P2 P2B RST RSTB P1E P1EB VDD VSS CRLN}
set spans {}
set columns {
    P {CMP INP LPP XP CRLP LPN CRLN VCM REFP REFN P1 P1B P2A P2AB SX SXB DP DPB DN DNB VDD VSS
       RPP RPN SUMP X1P P2 P2B P1E P1EB RST RSTB}
    N {CMN INN LPN XN CRLN VCM REFP REFN P1 P1B SX SXB DP DPB DN DNB VDD VSS
       RPN RPP SUMN X1N P2 P2B P1E P1EB RST RSTB}
}

# transmission gates: tg is a pair, tgd adds half-size dummies on its B side
proc tg {a b en enb} {
    return [list [list nfet_01v8_lvt 1 0.15 1 $a $b $en] [list pfet_01v8_lvt 2 0.35 1 $a $b $enb]]
}
proc tgd {a b en enb} {
    return [list [list nfet_01v8_lvt 2 0.15 1 $a $b $en] [list pfet_01v8_lvt 4 0.35 1 $a $b $enb] \
        [list nfet_01v8_lvt 1 0.15 1 $b $b $enb] [list pfet_01v8_lvt 2 0.35 1 $b $b $en]]
}

# input, range and P2A switches of capbank1 (8 um and 73 um, the latter as 16 fingers of 4.56)
set devicesOf [dict create P [list \
    {nfet_01v8_lvt 4 0.15 2 LPP INP P1} {pfet_01v8_lvt 4 0.35 2 LPP INP P1B} \
    {nfet_01v8_lvt 4 0.15 2 LPP LPN P2A} {pfet_01v8_lvt 4 0.35 2 LPP LPN P2AB} \
    {nfet_01v8_lvt 4.56 0.15 16 LPP XP SX} {pfet_01v8_lvt 4.56 0.35 16 LPP XP SXB} \
    {nfet_01v8_lvt 4.56 0.15 16 XP VCM SXB} {pfet_01v8_lvt 4.56 0.35 16 XP VCM SX}] N [list \
    {nfet_01v8_lvt 4 0.15 2 LPN INN P1} {pfet_01v8_lvt 4 0.35 2 LPN INN P1B} \
    {nfet_01v8_lvt 4.56 0.15 16 LPN XN SX} {pfet_01v8_lvt 4.56 0.35 16 LPN XN SXB} \
    {nfet_01v8_lvt 4.56 0.15 16 XN VCM SXB} {pfet_01v8_lvt 4.56 0.35 16 XN VCM SX}]]

# DAC, P2A short of the DAC plates, floating short, transfer, Ccm and reset gates
foreach {side gates} [list P [list \
        [tg CRLP REFN DP DPB] [tg CRLP REFN DP DPB] [tg CRLP REFP DN DNB] [tg CRLP REFP DN DNB] \
        [tg CRLP CRLN P2A P2AB] [tg CRLP CRLN P2A P2AB] [tgd RPP RPN P1E P1EB] \
        [tgd RPP SUMP P2 P2B] [tgd RPP SUMP P2 P2B] [tgd CMP VCM P2 P2B] [tgd CMP SUMP P1 P1B] \
        [tgd SUMP X1P RST RSTB] [tgd SUMP VCM RST RSTB] [tgd RPP VCM RST RSTB]] N [list \
        [tg CRLN REFP DP DPB] [tg CRLN REFP DP DPB] [tg CRLN REFN DN DNB] [tg CRLN REFN DN DNB] \
        [tgd RPN RPP P1E P1EB] [tgd RPN SUMN P2 P2B] [tgd RPN SUMN P2 P2B] [tgd CMN VCM P2 P2B] [tgd CMN SUMN P1 P1B] \
        [tgd SUMN X1N RST RSTB] [tgd SUMN VCM RST RSTB] [tgd RPN VCM RST RSTB]]] {
    foreach gate $gates { dict lappend devicesOf $side {*}$gate }
}

foreach {side nets} $columns sign {-1 1} {
    set trackX {}
    set i 0
    foreach net $nets {
        dict set trackX $net [expr {$sign * (85.0 + $i)}]
        incr i
    }
    set y -31.0
    set previous 0
    foreach spec [dict get $devicesOf $side] {
        lassign $spec model w l nf a b g
        set y [expr {$y + $previous / 2.0 + ($w + 2.6) / 2.0}]
        set previous [fet $model $w $l $nf [expr {$sign * 140.0}] $y [expr {-$sign}] $a $b $g]
    }
    dict set trackXs $side $trackX
}
foreach net $shared k [lsort -integer [lmap net $shared {lsearch $shared $net}]] {
    set y [expr {$yBus - $k}]
    set xl [dict get $trackXs P $net]
    set xr [dict get $trackXs N $net]
    hwire metal4 $y [expr {$xl - 0.25}] [expr {$xr + 0.25}] 0.5
    via3 $xl $y
    via3 $xr $y
    touch P $net $y
    touch N $net $y
}

# metal2 jumper from a metal3 point at x1 to the track of net on side
proc link {side net y x1} {
    global trackXs
    touch $side $net $y
    set x2 [dict get $trackXs $side $net]
    via2 $x1 $y
    hwire metal2 $y $x1 $x2 0.3
    via2 $x2 $y
}

# ---- ARRAY AND TRIM ROW TO THE TRACKS ---------------------------------------

# array buses at their outer ends
foreach net $buses {
    if {$net ne "XN" && $net ne "X1N" && $net ne "CRLN" && $net ne "LPN"} { link P $net [busy $net] -75.8 }
    if {$net ne "XP" && $net ne "X1P" && $net ne "CRLP" && $net ne "LPP"} { link N $net [busy $net] 75.8 }
}

# trim row buses out past both ends
foreach {net y} [list LPP $yLP VCM $yVCM LPN $yLN] {
    set y [expr {$yTrim + $y}]
    hwire metal3 $y -67.2 67.2 0.4
    link P $net $y -67.0
    if {$net ne "LPP"} { link N $net $y 67.0 }
}
link P XP [expr {$yTrim + $ySelP}] [expr {[tilex -3] - 1.0}]
link N XN [expr {$yTrim + $ySelP}] [expr {[tilex 35] + 1.0}]
link P VSS [expr {$yTrim + $yVssTop}] [expr {[tilex -3] - 1.0}]
foreach side {P N} sign {-1 1} {
    set x [dict get $trackXs $side VDD]
    set y [expr {$yTrim + $yp + 1.2}]
    touch $side VDD $y
    hwire metal1 $y [expr {$sign * 64.0}] $x 0.3
    via1 $x $y
    via2 $x $y
    set x [dict get $trackXs $side VSS]
    set y [expr {$yTrim + $yn - 1.2}]
    touch $side VSS $y
    hwire metal1 $y [expr {$sign * 64.0}] $x 0.3
    via1 $x $y
    via2 $x $y
}

# top plates: the trim row's from the array's channel tracks 5|6 and 9|10, the tracks' own
# buses above the ring out to the columns
set yJog [expr {$yTrim + 4.0}]
foreach x0 [list [expr {[colx 6] - $px / 2.0 + 0.8}] [expr {[colx 9] + $px / 2.0 - 0.8}]] x1 [list [expr {[tilex 16] - 1.05}] [expr {[tilex 16] + 1.05}]] \
        y1 [list $yTrim [expr {$yTrim + 1.0}]] {
    vwire metal4 $x0 $yJog [expr {[rowy -1] - 3.2}] 0.5
    hwire metal4 $yJog $x0 $x1 0.8
    vwire metal4 $x1 $y1 $yJog 0.8
}
foreach {net side} {RPP P RPN P SUMP P RPN N RPP N SUMN N} {
    set y [expr {[rowy 14] + [dict get $topBus $net]}]
    set xs [dict keys [dict get $used $net]]
    set xe [expr {$side eq "P" ? [tcl::mathfunc::min {*}$xs] - 0.3 : [tcl::mathfunc::max {*}$xs] + 0.3}]
    link $side $net $y $xe
}

# ---- AMPLIFIER --------------------------------------------------------------

# amp1 above the array; its inputs come straight down on metal4 to the summing buses.
# SENP, SENN join OUTP, OUTN (X1N, X1P) on metal4 inside the amplifier's outline.
set yAmp 110.0
place amp1 0 $yAmp
foreach x {-14.6 14.6} net {SUMP SUMN} {
    set yb [expr {[rowy 14] + [dict get $topBus $net]}]
    via3 $x $yb
    vwire metal4 $x $yb [expr {$yAmp + 20.0}] 0.8
    via3 $x [expr {$yAmp + 20.0}]
}
foreach sign {-1 1} side {P N} net {X1P X1N} {
    set y [expr {$yAmp + 21.0}]
    via3 [expr {$sign * 15.4}] $y
    via3 [expr {$sign * 5.0}] $y
    hwire metal4 $y [expr {$sign * 15.4}] [expr {$sign * 5.0}] 0.6
    hwire metal4 $y [expr {$sign * 15.4}] [expr {$sign * 30.0}] 0.6
    via3 [expr {$sign * 30.0}] $y
    rect metal3 [expr {$sign * 30.0 - 0.3}] [expr {$y - 0.3}] [expr {$sign * 30.0 + 0.3}] [expr {$y + 0.3}]
    link $side $net $y [expr {$sign * 30.0}]

    # supplies from the tap rings
    foreach net {VDD VSS} y [list [expr {$yAmp + 34.0}] [expr {$yAmp + 10.0}]] {
        via1 [expr {$sign * 17.4}] $y
        hwire metal2 $y [expr {$sign * 17.4}] [dict get $trackXs $side $net] 0.3
        via2 [dict get $trackXs $side $net] $y
        touch $side $net $y
    }
}

# ---- COMMON-MODE CAPACITORS -------------------------------------------------

# Ccm, two units a side beside amp1: top plate to its track on metal4, bottom plate to VSS
foreach side {P N} sign {-1 1} hand {-1 1} {
    foreach y [list [expr {$yAmp + 4.0}] [expr {$yAmp + 16.0}]] {
        set x [expr {$sign * 66.0}]
        mim $x $y $unit $hand
        rect metal4 $x [expr {$y - 0.5}] [dict get $trackXs $side CM$side] [expr {$y + 0.5}]
        via3 [dict get $trackXs $side CM$side] $y
        touch $side CM$side $y
        via2 [expr {$x + $hand * 2.9}] [expr {$y - 1.5}]
        link $side VSS [expr {$y - 1.5}] [expr {$x + $hand * 2.9}]
    }
}

# ---- TRACKS AND PORTS -------------------------------------------------------

# each track only as long as its connections
dict for {key span} $spans {
    lassign $key side net
    lassign $span lo hi
    vwire metal3 [dict get $trackXs $side $net] [expr {$lo - 0.3}] [expr {$hi + 0.3}] 0.4
}

set index 1
foreach net {VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB SX SXB} {
    set side [expr {[dict exists $trackXs P $net] ? "P" : "N"}]
    set x [dict get $trackXs $side $net]
    set y [lindex [dict get $spans "$side $net"] 0]
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal3
    port make $index
    incr index
}
# port numbers follow the schematic: S1-S31, then SB1-SB31, then the outputs
for {set k 1} {$k <= 31} {incr k} {
    foreach net [list S$k SB$k] x [list [tilex $k] [expr {[tilex $k] - 2.1}]] index [list [expr {23 + $k}] [expr {54 + $k}]] {
        setbox [expr {$x - 0.1}] [expr {$yTrim + $yBottom}] [expr {$x + 0.1}] [expr {$yTrim + $yBottom + 0.2}]
        label $net c metal2
        port make $index
    }
}
foreach net {X1P X1N} x {-5.0 5.0} index {86 87} {
    setbox [expr {$x - 0.1}] [expr {$yAmp + 20.9}] [expr {$x + 0.1}] [expr {$yAmp + 21.1}]
    label $net c metal4
    port make $index
}

# summing nodes named for the benches that probe them
foreach net {SUMP SUMN} x {-14.6 14.6} {
    setbox [expr {$x - 0.1}] [expr {$yAmp - 2.1}] [expr {$x + 0.1}] [expr {$yAmp - 1.9}]
    label $net c metal4
}

# ---- OUTPUT -----------------------------------------------------------------

select top cell
gds write int1.gds
quit -noprompt
