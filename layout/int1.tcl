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

# Sites: columns 0..23 at pitch px, rows 0..12 at py; column 0, 23 and rows 0, 12 are the
# dummy ring. Columns 1..8 hold side P's Cf1 block, 15..22 side N's; between them the core,
# side P in columns 9..11 and side N in 12..14. Capm keeps 1.34 um from unrelated metal3.
load int1_array -silent
set unit 4.86
set px 7.4
set py 7.0
proc colx {c} { global px; return [expr {($c - 11.5) * $px}] }
proc rowy {r} { global py; return [expr {$r * $py}] }

# One side of the core, 3 columns by 11 rows, point-symmetric about its centre, so that
# Cs_A (A), Cr1 (R) and Cs_X (X) share one centroid; D = dummy. Bottom row first. Side N's
# half is its image through the core's centre, which for this pattern is a plain shift.
set core {
    {D A R}
    {R X A}
    {A R X}
    {X A R}
    {R D A}
    {X X X}
    {A D R}
    {R A X}
    {X R A}
    {A X R}
    {R A D}
}

# M = Ccm (row 11, outer columns), D = dummy, E = the site of a Cf1 block (drawn apart)
proc kind {c r} {
    global core
    if {$c <= 0 || $c >= 23 || $r <= 0 || $r >= 12} { return D }
    if {$c <= 2 || $c >= 21} { return [expr {$r == 11 ? "M" : "D"}] }
    if {$c <= 8 || $c >= 15} { return E }
    return [lindex $core [expr {$r - 1}] [expr {($c - 9) % 3}]]
}
proc sideof {c} { return [expr {$c <= 11 ? "P" : "N"}] }

# Array unit: plate 0.17 um beyond the capm and a tab below it, where via2 drops to the
# metal2 track of its net under the column
proc unitcell {x y s} {
    set h [expr {$s / 2.0}]
    rect metal3 [expr {$x - $h - 0.17}] [expr {$y - $h - 0.77}] [expr {$x + $h + 0.17}] [expr {$y + $h + 0.17}]
    rect mimcap [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect mimcapcontact [expr {$x - $h + 0.2}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.2}] [expr {$y + $h - 0.2}]
}

# Core bottom plates: metal2 tracks under each column, 1.2 um apart, down to metal3 buses
# under the ring; side N's offsets are side P's mirrored, so both sides' Cs_A tracks face
# the VSS shield on the core's axis.
set trackOff [dict create VSS -1.2 CRL 0.0 X 1.2 LP 2.4]
set buses {VSS CRL X LP}
proc busy {net} { global buses; return [expr {-4.5 - [lsearch $buses $net]}] }
set bottoms [dict create A LP R CRL X X D VSS]

# Cs_X's three small units of each side: two in one centre dummy site, one in the other,
# mirrored between the sides so that the core stays point-symmetric
set smallUnits [dict create 10,5 2 10,7 1 13,7 2 13,5 1]
set reach {}
set used {}
for {set c 0} {$c <= 23} {incr c} {
    set side [sideof $c]
    set mirror [expr {$side eq "P" ? 1 : -1}]
    for {set r 0} {$r <= 12} {incr r} {
        set x [colx $c]
        set y [rowy $r]
        set k [kind $c $r]
        if {$k eq "E"} { continue }
        if {[dict exists $smallUnits $c,$r]} {
            # Cs_X's small units on a plate of a unit's outline: bottom plate to the X track,
            # top plates on metal4 to the channel
            set n [dict get $smallUnits $c,$r]
            set dir [expr {-$mirror}]
            rect metal3 [expr {$x - 2.6}] [expr {$y - 3.2}] [expr {$x + 2.6}] [expr {$y + 2.6}]
            set xs [expr {$n == 2 ? [list [expr {$x - 1.2}] [expr {$x + 1.2}]] : [list $x]}]
            foreach xu $xs {
                rect mimcap [expr {$xu - 0.5}] [expr {$y - 0.5}] [expr {$xu + 0.5}] [expr {$y + 0.5}]
                rect mimcapcontact [expr {$xu - 0.3}] [expr {$y - 0.3}] [expr {$xu + 0.3}] [expr {$y + 0.3}]
            }
            set xin [expr {$dir < 0 ? [tcl::mathfunc::max {*}$xs] + 0.3 : [tcl::mathfunc::min {*}$xs] - 0.3}]
            set tx [expr {$x + $dir * ($px / 2.0 - 0.8)}]
            hwire metal4 $y $xin $tx 0.6
            dict set used RP$side $tx 1
            set tx [expr {$x + $mirror * [dict get $trackOff X]}]
            via2 $tx [expr {$y - 2.9}]
            if {![dict exists $reach X$side $tx] || [dict get $reach X$side $tx] < $y} { dict set reach X$side $tx $y }
            continue
        }
        unitcell $x $y $unit
        if {$k eq "D"} { short $x $y $unit }
        if {$c < 9 || $c > 14 || $r < 1 || $r > 11} { continue }
        set bottom [dict get $bottoms $k]
        set net [expr {$bottom eq "VSS" ? "VSS" : "$bottom$side"}]
        set tx [expr {$x + $mirror * [dict get $trackOff $bottom]}]
        via2 $tx [expr {$y - 2.9}]
        if {![dict exists $reach $net $tx] || [dict get $reach $net $tx] < $y} { dict set reach $net $tx $y }
        if {$k eq "D"} { continue }

        # top plate to the channel: side P's on the unit's left, side N's on its right
        set dir [expr {-$mirror}]
        set tx [expr {$x + $dir * ($px / 2.0 - 0.8)}]
        rect metal4 [expr {$x + $dir * 2.0}] [expr {$y - 0.5}] $tx [expr {$y + 0.5}]
        dict set used RP$side $tx 1
    }
}

# the ring: its plates joined along the tabs of rows 0 and 12 and down columns 0 and 23;
# the dummies and Ccm units outside each Cf1 block on lines of their own
foreach r {0 12} {
    hwire metal3 [expr {[rowy $r] - 2.9}] [colx 0] [colx 23] 0.6
}
for {set r 1} {$r <= 11} {incr r} {
    foreach c0 {0 21} c1 {2 23} {
        hwire metal3 [expr {[rowy $r] - 2.9}] [colx $c0] [colx $c1] 0.6
    }
}
foreach c {0 23} {
    vwire metal3 [colx $c] [expr {[busy VSS] - 0.2}] [rowy 12] 1.2
}

# core bottom-plate tracks and their buses
dict for {net xs} $reach {
    set yb [busy [expr {$net eq "VSS" ? "VSS" : [string range $net 0 end-1]}]]
    dict for {tx ytop} $xs {
        vwire metal2 $tx [expr {$yb - 0.2}] [expr {$ytop - 2.9}] 0.3
        via2 $tx $yb
    }
    if {$net eq "VSS"} { continue }
    hwire metal3 $yb [expr {[tcl::mathfunc::min {*}[dict keys $xs]] - 0.3}] [expr {[tcl::mathfunc::max {*}[dict keys $xs]] + 0.3}] 0.4
}
hwire metal3 [busy VSS] [colx 0] [colx 23] 0.4

# VSS shield on the core's axis, between the two sides' tracks
vwire metal2 0 [expr {[busy VSS] - 0.2}] [expr {[rowy 11] + 2.0}] 0.3
via2 0 [busy VSS]

# Cf1 blocks: each side's 80 units at the closest pitch (0.84 um between capms) over one
# bottom plate, 7 columns by 12 rows less 4 sites, its inner column where column 8 was; the
# top-plate straps run over that plate, so their coupling lies in parallel with Cf1. The spine
# leaves between the two inner columns, then jogs to the channel between the ring's units;
# the output's metal2 riser starts from a tab at the block's inner top corner.
set pf 5.7
proc cfx {s j} { global pf; return [expr {$s * (25.9 + $j * $pf)}] }
proc cfy {i} { global pf; return [expr {77.0 - $i * $pf}] }
foreach s {-1 1} {
    rect metal3 [expr {[cfx $s 5] + $s * 2.6}] [expr {[cfy 11] - 2.6}] [expr {[cfx $s 0] - $s * 2.6}] [expr {[cfy 0] + 2.6}]
    rect metal3 [expr {[cfx $s 6] + $s * 2.6}] [expr {[cfy 11] - 2.6}] [expr {[cfx $s 5] + $s * 2.6}] [expr {[cfy 0] + 2.6}]
    for {set i 0} {$i <= 11} {incr i} {
        for {set j 0} {$j <= 6} {incr j} {
            if {$j == 6 && $i >= 8} { continue }
            set x [cfx $s $j]
            set y [cfy $i]
            rect mimcap [expr {$x - 2.43}] [expr {$y - 2.43}] [expr {$x + 2.43}] [expr {$y + 2.43}]
            rect mimcapcontact [expr {$x - 2.23}] [expr {$y - 2.23}] [expr {$x + 2.23}] [expr {$y + 2.23}]
        }
        set jl [expr {$i >= 8 ? 5 : 6}]
        hwire metal4 [cfy $i] [expr {[cfx $s $jl] + $s * 2.0}] [expr {[cfx $s 0] - $s * 2.0}] 1.0
    }
    # spine over the gap between the two inner columns, wide enough to merge with both
    set xs [expr {$s * (25.9 + $pf / 2.0)}]
    set xc [expr {[colx [expr {$s < 0 ? 8 : 15}]] + $s * $px / 2.0}]
    vwire metal4 $xs [expr {[cfy 11] - 0.5}] [expr {[cfy 0] + 3.8}] 1.4
    rect metal4 [expr {min($xs, $xc) - 0.5}] [expr {[cfy 0] + 2.8}] [expr {max($xs, $xc) + 0.5}] [expr {[cfy 0] + 3.8}]
    # output tab and riser
    rect metal3 [expr {$s * 23.3}] [expr {[cfy 0] - 0.5}] [expr {$s * 22.4}] [expr {[cfy 0] + 0.5}]
    via2 [expr {$s * 22.85}] [cfy 0]
}
set ySpine [expr {[rowy 12] + 3.0}]
foreach s {-1 1} {
    set xc [expr {[colx [expr {$s < 0 ? 8 : 15}]] + $s * $px / 2.0}]
    vwire metal4 $xc [expr {[cfy 0] + 2.8}] $ySpine 1.0
    vwire metal2 [expr {$s * 22.85}] [cfy 0] $ySpine 0.4
}

# Ccm: top plates to the channel between the two units, then up
foreach c0 {1 21} {
    set tx [expr {[colx $c0] + $px / 2.0}]
    foreach c [list $c0 [expr {$c0 + 1}]] {
        set dir [expr {$c == $c0 ? 1 : -1}]
        rect metal4 [expr {[colx $c] + $dir * 2.0}] [expr {[rowy 11] - 0.5}] $tx [expr {[rowy 11] + 0.5}]
    }
    vwire metal4 $tx [expr {[rowy 11] - 0.5}] $ySpine 0.6
}

# core top plates: channel tracks up to a metal3 bus above the ring
set yRP [expr {[rowy 12] + 4.5}]
dict for {net xs} $used {
    foreach tx [dict keys $xs] {
        vwire metal4 $tx [expr {[rowy 1] - 0.5}] [expr {$yRP + 0.5}] 0.5
        via3 $tx $yRP
    }
    set xl [tcl::mathfunc::min {*}[dict keys $xs]]
    set xr [tcl::mathfunc::max {*}[dict keys $xs]]
    hwire metal3 $yRP [expr {$xl - 0.5}] [expr {$xr + 0.5}] 1.0
}

# ---- TRIM ROW ---------------------------------------------------------------

# Tile k (1..31) at x = (k - 16) wt holds unit k of both sides: side P's 1 x 1 um unit in the
# upper MIM row over x - 1.05, side N's in the lower row over x + 1.05, and below them both
# sides' select gates. The three small Cs_X units of each side and a dummy at each end of
# both rows extend the rows to positions -3..35.
load int1_trim -silent
set wt 4.2
set yRowN -3.5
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

# rows: P is k = -3..0 dummies, 1..31 trim, 32 dummy; N is 0 dummy, 1..31, 32..35 dummies.
# Cs_X's three small units of each side sit in the core; their sites here stay as dummies,
# so that trim units 1 and 31 keep the surroundings they had.
foreach row {P N} y [list 0 $yRowN] dx {-1.05 1.05} {
    set ks [expr {$row eq "P" ? [list -3 -2 -1 0] : [list 0]}]
    for {set k 1} {$k <= 31} {incr k} { lappend ks $k }
    lappend ks {*}[expr {$row eq "P" ? [list 32] : [list 32 33 34 35]}]
    foreach k $ks {
        set x [expr {[tilex $k] + $dx}]
        mim1 $x $y
        if {$k < 1 || $k > 31} {
            # dummy: both plates to the VSS line above the rows
            short $x $y 1.0
            vwire metal3 $x [expr {$y + 0.6}] [expr {$yVssTop + 0.2}] 0.4
        }
    }
    hwire metal4 $y [expr {[tilex 1] + $dx - 0.4}] [expr {[tilex 31] + $dx + 0.4}] 0.8
}
hwire metal3 $yVssTop [expr {[tilex -3] - 1.35}] [expr {[tilex 35] + 1.35}]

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

# From the top: amp1 between two blocks of transfer, short, refresh and reset gates, a band of
# metal2 lines under them; the array; a band of lines and the blocks of input, range and DAC
# gates; the trim row. Each block is a short column of gates with the metal3 tracks of its
# nets beside it; a band line joins a net's tracks and sources on its side, or on both.
load int1 -silent
set yTrim -70.0
set yTop 90.5       ;# lowest line of the upper band, 1 um pitch upwards
set yBot -9.5       ;# highest line of the lower band, 1 um pitch downwards
set yAmp 104.5
place int1_array 0 0
place int1_trim 0 $yTrim

# via2 and via3 stacked: a metal2 pin up to a metal4 jumper
proc stack23 {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# extent of each block track, grown by every connection
proc touch {key net y} {
    global spans
    set k "$key $net"
    if {![dict exists $spans $k]} { dict set spans $k [list $y $y]; return }
    lassign [dict get $spans $k] lo hi
    dict set spans $k [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
}

# metal4 jumper at y from a stack at x1 to the track of net in the current block
proc jump {net y x1} {
    global trackXs blk
    touch $blk $net $y
    set x2 [dict get $trackXs $blk $net]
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

# transmission gates: tg is a pair, tgd adds half-size dummies on its B side
proc tg {a b en enb} {
    return [list [list nfet_01v8_lvt 1 0.15 1 $a $b $en] [list pfet_01v8_lvt 2 0.35 1 $a $b $enb]]
}
proc tgd {a b en enb} {
    return [list [list nfet_01v8_lvt 2 0.15 1 $a $b $en] [list pfet_01v8_lvt 4 0.35 1 $a $b $enb] \
        [list nfet_01v8_lvt 1 0.15 1 $b $b $enb] [list pfet_01v8_lvt 2 0.35 1 $b $b $en]]
}

# ---- SWITCH BLOCKS ----------------------------------------------------------

# A block: its gates stacked upwards from y0, drawn from x0 towards dir, its tracks at
# x0 + dir (t0 + i) in the order given. Tracks are ordered so that no phase track runs beside
# a summing, right-plate or reference track, nor a P track beside an N track.
set spans {}
set trackXs {}
proc block {name x0 dir y0 t0 nets gates} {
    global trackXs blk
    set blk $name
    set i 0
    foreach net $nets {
        dict set trackXs $name $net [expr {$x0 + $dir * ($t0 + $i)}]
        incr i
    }
    set y $y0
    set previous 0
    foreach spec $gates {
        lassign $spec model w l nf a b g
        set y [expr {$y + $previous / 2.0 + ($w + 2.6) / 2.0}]
        set previous [fet $model $w $l $nf $x0 $y $dir $a $b $g]
    }
}

# upper blocks, side P from amp1 outwards (side N is their mirror image): reset of the
# summing node, transfer, reset of the right plate, common-mode refresh
set y0 104.0
foreach side {P N} o {N P} s {-1 1} {
    set d [expr {-$s}]
    block T4$side [expr {$s * 32.5}] $d $y0 5.5 [list X1$side SUM$side VSS RST RSTB VDD VCM] \
        [concat [tgd SUM$side X1$side RST RSTB] [tgd SUM$side VCM RST RSTB]]
    block T1$side [expr {$s * 45.6}] $d $y0 5.5 [list RP$side SUM$side VSS P2 P2B VDD] \
        [concat [tgd RP$side SUM$side P2 P2B] [tgd RP$side SUM$side P2 P2B]]
    block T2$side [expr {$s * 58.7}] $d $y0 5.5 [list RP$side VSS RST RSTB VDD VCM] \
        [tgd RP$side VCM RST RSTB]
    block T3$side [expr {$s * 74.8}] $d $y0 5.5 [list VCM CM$side SUM$side VSS P1 P1B P2 P2B VDD] \
        [concat [tgd CM$side VCM P2 P2B] [tgd CM$side SUM$side P1 P1B]]
}

# lower blocks, side P from the left: range gates of Cs_X, input gates (with the DAC plates'
# P2A short on side P, the left plates' on side N), DAC gates
set y0 -65.5
foreach side {P N} o {N P} s {-1 1} refa {REFN REFP} refb {REFP REFN} {
    set d [expr {-$s}]
    block B2$side [expr {$s * 80.1}] $d $y0 20.5 [list LP$side X$side VSS SX SXB VDD VCM] [list \
        [list nfet_01v8_lvt 4.56 0.15 16 LP$side X$side SX] [list pfet_01v8_lvt 4.56 0.35 16 LP$side X$side SXB] \
        [list nfet_01v8_lvt 4.56 0.15 16 X$side VCM SXB] [list pfet_01v8_lvt 4.56 0.35 16 X$side VCM SX]]
    set inputs [list [list nfet_01v8_lvt 4 0.15 2 LP$side IN$side P1] [list pfet_01v8_lvt 4 0.35 2 LP$side IN$side P1B]]
    if {$side eq "P"} {
        block B1P [expr {$s * 51.05}] $d $y0 6.3 [list INP LPP CRLP VSS CRLN VDD P1 P1B P2A P2AB] \
            [concat $inputs [tg CRLP CRLN P2A P2AB] [tg CRLP CRLN P2A P2AB]]
    } else {
        block B1N [expr {$s * 51.05}] $d $y0 6.3 [list INN LPN VSS LPP VDD P1 P1B P2A P2AB] \
            [concat $inputs [list [list nfet_01v8_lvt 4 0.15 2 LPP LPN P2A] [list pfet_01v8_lvt 4 0.35 2 LPP LPN P2AB]]]
    }
    block B3$side [expr {$s * 33.2}] $d $y0 5.5 [list $refa CRL$side $refb VSS DP DPB DN DNB VDD] \
        [concat [tg CRL$side $refa DP DPB] [tg CRL$side $refa DP DPB] [tg CRL$side $refb DN DNB] [tg CRL$side $refb DN DNB]]
}

# floating short below the core, between the right plates' risers to the trim row: side P's
# gate left of the axis, side N's (turned round) right of it
block SPP -19.3 1 $y0 5.5 {P1E P1EB VDD RPP VSS RPN} [tgd RPP RPN P1E P1EB]
block SPN 19.3 -1 $y0 5.5 {P1E P1EB VDD RPN VSS RPP} [tgd RPN RPP P1E P1EB]

# ---- BANDS ------------------------------------------------------------------

# A metal2 line at y through points: a block's track of the net (Bk, Tk), a metal3 feature
# at a given x, or (=x) a metal2 one
proc line {y net points} {
    global trackXs
    set xs {}
    foreach p $points {
        if {[string index $p 0] eq "="} {
            lappend xs [string range $p 1 end]
            continue
        }
        if {[string is double -strict $p]} {
            set x $p
        } else {
            set x [dict get $trackXs $p $net]
            touch $p $net $y
        }
        via2 $x $y
        lappend xs $x
    }
    hwire metal2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] 0.3
}
proc blocksWith {net prefixes {side ""}} {
    global trackXs
    set found {}
    foreach key [dict keys $trackXs] {
        if {$side ne "" && [string index $key end] ne $side} { continue }
        if {[lsearch $prefixes [string range $key 0 1]] >= 0 && [dict exists $trackXs $key $net]} { lappend found $key }
    }
    return $found
}

# Nets of both bands join at the left edge on metal2 risers, the deepest outermost
set xJoin [dict create VDD -87.2 P1 -87.8 P1B -88.4 VCM -89.0]

# Upper band. X1 and SUM lowest, where the Cf1 spines land; each right-plate line between
# VSS lines; the phase lines between VDD and VCM.
set xSpine [expr {[colx 8] - $px / 2.0}]
set xCcm [expr {[colx 1] + $px / 2.0}]
set upper {X1 SUM VSS RP VDD P2 P2B P1 P1B RST RSTB VCM CM}
set tops {T1 T2 T3 T4}
set k -1
foreach net $upper {
    incr k
    set y [expr {$yTop + $k}]
    dict set upperY $net $y
    if {$net in {X1 SUM CM RP}} {
        foreach side {P N} s {-1 1} {
            set points [blocksWith $net$side $tops $side]
            switch $net {
                X1  { lappend points =[expr {$s * 22.85}] [expr {$s * 19.5}] }
                SUM { lappend points [expr {-$s * $xSpine}] [expr {$s * 14.6}] }
                CM  { lappend points [expr {-$s * $xCcm}] }
                RP  { lappend points [expr {$s * 10.0}] }
            }
            line $y $net$side $points
        }
    } else {
        set points [blocksWith $net $tops]
        if {$net eq "VSS"} { lappend points -85.1 85.1 }
        if {[dict exists $xJoin $net]} { lappend points =[dict get $xJoin $net] }
        line $y $net $points
    }
}
set yRP [expr {[rowy 12] + 4.5}]
foreach s {-1 1} {
    # Cf1 spines: output on metal2 straight onto its line, summing node on metal4
    vwire metal2 [expr {$s * 22.85}] [rowy 12] [dict get $upperY X1] 0.4
    vwire metal4 [expr {$s * $xSpine}] [rowy 12] [dict get $upperY SUM] 1.0
    via3 [expr {$s * $xSpine}] [dict get $upperY SUM]
    rect metal3 [expr {$s * $xSpine - 0.25}] [expr {[dict get $upperY SUM] - 0.25}] [expr {$s * $xSpine + 0.25}] [expr {[dict get $upperY SUM] + 0.25}]
    # Ccm
    vwire metal4 [expr {$s * $xCcm}] [rowy 12] [dict get $upperY CM] 0.6
    stack23 [expr {$s * $xCcm}] [dict get $upperY CM]
    # core right plates
    vwire metal3 [expr {$s * 10.0}] $yRP [expr {[dict get $upperY RP] + 0.2}] 0.4
}

# Lower band. Plate lines highest, next to the array's buses and the trim row's risers; the
# crossing plate lines between VSS lines; the phase lines between VDD and VSS; references apart.
set lower {LP X CRL IN VSS LPP VSS CRLN VDD P1 P1B P2A P2AB SX SXB DP DPB DN DNB VSS REFP REFN VCM}
set bottoms {B1 B2 B3 SP}
set xTrimRiser [dict create LP 83.9 VCM 84.8 VDD 85.7 VSS 86.6]
set xDrop [dict create CRL 18.55 X 17.35 LP 10.0]
set k -1
foreach net $lower {
    incr k
    set y [expr {$yBot - $k}]
    dict set lowerY $k $y
    if {$net in {LP X CRL IN}} {
        foreach side {P N} s {-1 1} {
            set points [blocksWith $net$side $bottoms $side]
            if {[dict exists $xDrop $net]} { lappend points [expr {$s * [dict get $xDrop $net]}] }
            if {$net eq "LP"} { lappend points [expr {$s * [dict get $xTrimRiser $net]}] }
            line $y $net$side $points
        }
    } else {
        set points [blocksWith $net $bottoms]
        if {$net in {VSS}} { lappend points -86.6 86.6 }
        if {$net in {VDD VCM}} { lappend points [expr {-[dict get $xTrimRiser $net]}] }
        if {[dict exists $xJoin $net]} { lappend points =[dict get $xJoin $net] }
        line $y $net $points
        dict set lowerNetY $net $y
    }
}

# drops from the array's bottom-plate buses
foreach side {P N} s {-1 1} {
    foreach net {CRL X LP} {
        set k [lsearch $lower $net]
        vwire metal3 [expr {$s * [dict get $xDrop $net]}] [expr {[dict get $lowerY $k] - 0.2}] [busy $net] 0.4
    }
}
hwire metal3 [busy VSS] -86.8 86.8 0.4

# the joins between the bands, and the ring's VSS up to the upper band's VSS lines
dict for {net x} $xJoin {
    vwire metal2 $x [dict get $lowerNetY $net] [dict get $upperY $net] 0.3
}
foreach s {-1 1} {
    vwire metal3 [expr {$s * 85.1}] [rowy 12] [expr {[dict get $upperY VSS] + 0.3}] 1.2
}

# trim row: its lines out to the risers, the risers up to their band lines
set yTrimLP [expr {$yTrim + $yLP}]
set yTrimVCM [expr {$yTrim + $yVCM}]
set yTrimLN [expr {$yTrim + $yLN}]
set yTapN [expr {$yTrim + $yp + 1.2}]
set yTapP [expr {$yTrim + $yn - 1.2}]
hwire metal3 $yTrimLP -84.1 -64.5 0.4
hwire metal3 $yTrimLN 64.5 84.1 0.4
hwire metal3 $yTrimVCM -85.0 -64.5 0.4
hwire metal1 $yTapN -85.7 -64.0 0.3
via1 -85.7 $yTapN
via2 -85.7 $yTapN
foreach s {-1 1} {
    hwire metal1 $yTapP [expr {$s * 86.6}] [expr {$s * 64.0}] 0.3
    via1 [expr {$s * 86.6}] $yTapP
    via2 [expr {$s * 86.6}] $yTapP
    vwire metal3 [expr {$s * 86.6}] [expr {$yTapP - 0.2}] [expr {[busy VSS] + 0.2}] 0.4
}
vwire metal3 -83.9 [expr {$yTrimLP - 0.2}] [expr {[dict get $lowerY 0] + 0.2}] 0.4
vwire metal3 83.9 [expr {$yTrimLN - 0.2}] [expr {[dict get $lowerY 0] + 0.2}] 0.4
vwire metal3 -84.8 [expr {$yTrimVCM - 0.2}] [expr {[dict get $lowerNetY VCM] + 0.2}] 0.4
vwire metal3 -85.7 [expr {$yTapN - 0.2}] [expr {[dict get $lowerNetY VDD] + 0.2}] 0.4
# the trim row's dummies: their VSS line to the riser
set yTrimVss [expr {$yTrim + $yVssTop}]
via2 -81.0 $yTrimVss
hwire metal2 $yTrimVss -86.6 -81.0 0.3
via2 -86.6 $yTrimVss

# the trim row's top plates from the core's tracks beside the axis
set yJog [expr {$yTrim + 4.0}]
foreach s {-1 1} y1 [list $yTrim [expr {$yTrim + 1.0}]] {
    set x0 [expr {$s * ([colx 12] + $px / 2.0 - 0.8)}]
    set x1 [expr {$s * 1.05}]
    vwire metal4 $x0 $yJog [expr {[rowy 1] - 0.5}] 0.5
    hwire metal4 $yJog $x0 $x1 0.8
    vwire metal4 $x1 $y1 $yJog 0.8
}

# the floating short's links: right plates from their risers, each side's own lowest; the
# crossing pair with a VSS line between; the phases on the levels that the input and range
# lines leave free at the centre
foreach s {-1 1} side {P N} o {N P} {
    set xr [expr {$s * ([colx 12] + $px / 2.0 - 0.8)}]
    stack23 $xr -45.0
    line -45.0 RP$side [list SP$side]
    hwire metal2 -45.0 $xr [dict get $trackXs SP$side RP$side] 0.3
}
foreach y {-44.0 -42.0} net {RPN RPP} blk {SPP SPN} s {1 -1} {
    set xr [expr {$s * ([colx 12] + $px / 2.0 - 0.8)}]
    stack23 $xr $y
    line $y $net [list $blk]
    hwire metal2 $y $xr [dict get $trackXs $blk $net] 0.3
}
line -43.0 VSS {SPP SPN}
line [dict get $lowerY 3] P1E {SPP SPN}
line [dict get $lowerY 1] P1EB {SPP SPN}

# ---- AMPLIFIER --------------------------------------------------------------

# amp1 between the upper blocks; its inputs come down on metal4 to the summing lines, its
# outputs on metal4 to a metal3 riser down to the X1 lines. SENP, SENN join OUTP, OUTN
# (X1N, X1P) on metal4 inside the amplifier's outline.
place amp1 0 $yAmp
foreach s {-1 1} side {P N} {
    set x [expr {$s * 14.6}]
    set yl [dict get $upperY SUM]
    stack23 $x $yl
    vwire metal4 $x $yl [expr {$yAmp + 20.0}] 0.8
    via3 $x [expr {$yAmp + 20.0}]

    set y [expr {$yAmp + 21.0}]
    via3 [expr {$s * 15.4}] $y
    via3 [expr {$s * 5.0}] $y
    hwire metal4 $y [expr {$s * 15.4}] [expr {$s * 5.0}] 0.6
    hwire metal4 $y [expr {$s * 15.4}] [expr {$s * 19.5}] 0.6
    via3 [expr {$s * 19.5}] $y
    vwire metal3 [expr {$s * 19.5}] [expr {[dict get $upperY X1] - 0.2}] [expr {$y + 0.3}] 0.4

    # supplies from the tap rings to the reset block's tracks
    foreach net {VDD VSS} y [list [expr {$yAmp + 34.0}] [expr {$yAmp + 10.0}]] {
        set xt [dict get $trackXs T4$side $net]
        via1 [expr {$s * 17.4}] $y
        hwire metal2 $y [expr {$s * 17.4}] $xt 0.3
        via2 $xt $y
        touch T4$side $net $y
    }
}

# ---- TRACKS AND PORTS -------------------------------------------------------

# each track only as long as its connections
dict for {key span} $spans {
    lassign $key b net
    lassign $span lo hi
    vwire metal3 [dict get $trackXs $b $net] [expr {$lo - 0.3}] [expr {$hi + 0.3}] 0.4
}

set index 1
foreach net {VDD VSS INP INN REFP REFN VCM P1 P1B P1E P1EB P2A P2AB P2 P2B DP DPB DN DNB RST RSTB SX SXB} {
    set key [lindex [lsort [lmap k [dict keys $spans] {expr {[lindex $k 1] eq $net ? [lindex $k 0] : [continue]}}]] 0]
    set x [dict get $trackXs $key $net]
    set y [lindex [dict get $spans "$key $net"] 0]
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
