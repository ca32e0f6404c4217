file mkdir build/layout
cd build/layout
load amp1 -silent

# ---- PROCEDURES -------------------------------------------------------------

source ../../layout/procs.tcl

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# One gate finger from the kit's generator, made once for each size, gate contacted at both
# ends. Its gate contacts (m1, 0.23 high) span x +-(l/2 - 0.02) and are centred hw + 0.32
# (pfet) or hw + 0.275 (nfet) from the row centre; its source/drain strips (m1, 0.23 wide)
# sit at x +-(l/2 + 0.145).
proc finger {model w l} {
    global fingers
    set key "$model $w $l"
    if {![info exists fingers($key)]} {
        box 0um -60um 0um -60um
        magic::gencell sky130::sky130_fd_pr__$model scratch w $w l $l nf 1 m 1 guard 0
        set fingers($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $fingers($key)
}

# Gate bus outside the gate contacts of a row (centre y, side +1 above, -1 below), with a
# drop from the contact of each finger that it takes
proc gatebus {y hw side x1 x2 fingers l pad} {
    set bus [expr {$y + $side * ($hw + 0.75)}]
    hwire metal1 $bus $x1 $x2 0.23
    foreach x $fingers {
        rect metal1 [expr {$x - $l / 2.0 + 0.02}] [expr {$y + $side * ($hw + $pad - 0.115)}] [expr {$x + $l / 2.0 - 0.02}] $bus
    }
    return $bus
}

# A row of fingers at one pitch: neighbours share a source/drain strip.
# Strip j lies at x0 - pitch/2 + j pitch.
proc row {x0 y pitch cells} {
    set x $x0
    foreach cell $cells {
        setbox $x $y $x $y
        getcell $cell child 0 0
        set x [expr {$x + $pitch}]
    }
}

proc strip {x0 pitch j} {
    return [expr {$x0 - $pitch / 2.0 + $j * $pitch}]
}

proc ring {kind x1 y1 x2 y2} {
    set c 0.085
    tap $kind [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y1 + $c}]
    tap $kind [expr {$x1 - $c}] [expr {$y2 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]
    tap $kind [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x1 + $c}] [expr {$y2 + $c}]
    tap $kind [expr {$x2 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]
}

# ---- FLOORPLAN --------------------------------------------------------------

# Lengths in um. x = 0 is the axis of symmetry, with side 1 (INP, OUTN) on the left.

# Row centres, bottom to top
set yB2b 1.35        ;# MBPLB, L = 20
set yB2a 3.15        ;# MBPLA, L = 20
set yB 6.13          ;# N degeneration, NCAS diode
set yNin 11.445      ;# N input pair
set yNcas 18.61      ;# N cascodes
set yPcas 28.96      ;# P cascodes
set yPin 37.21       ;# P input pair
set yT 46.02         ;# P degeneration, PCAS diode
set yT0 52.29        ;# NCAS loads

# Tap rings and the long m3 tracks. SENN runs beside INP and SENP beside INN, so that in
# the integrator their coupling lies across the feedback capacitors, not against them.
set ringX 17.4
set vssTop 22.88
set vddBottom 24.025   ;# the n-ring's rows of contacts stay within 30 um (LU.3 at the centre)
set vddTop 54.015
set xIn 14.6         ;# INP left, INN right
set xSen 15.4        ;# SENN left, SENP right
set xCas 16.2        ;# NCAS left, PCAS right

# ---- DEVICES ----------------------------------------------------------------

set nlvt nfet_01v8_lvt
set plvt pfet_01v8_lvt
set padN 0.275
set padP 0.32

# P input pair: dummy, A BB AA BB AA B, dummy (A = MPI1 on INP, B = MPI2 on INN)
set pinX0 [expr {-5.5 * 1.29}]
row $pinX0 $yPin 1.29 [lrepeat 12 [finger $plvt 5.2 1]]

# P cascodes side by side, 10 fingers each, sources at both ends. The fingers are taller
# than the input pair's, so amp1 keeps its width and int1 its wiring.
set hwPcas 3.9
set pc1X0 [expr {-13.8 + 0.645}]
set pc2X0 [expr {0.9 + 0.645}]
row $pc1X0 $yPcas 1.29 [lrepeat 10 [finger $plvt [expr {2 * $hwPcas}] 1]]
row $pc2X0 $yPcas 1.29 [lrepeat 10 [finger $plvt [expr {2 * $hwPcas}] 1]]

# N cascodes, 6 fingers each
set hwNcas 3.25
set nc1X0 [expr {-8.64 + 0.645}]
set nc2X0 [expr {0.9 + 0.645}]
row $nc1X0 $yNcas 1.29 [lrepeat 6 [finger $nlvt [expr {2 * $hwNcas}] 1]]
row $nc2X0 $yNcas 1.29 [lrepeat 6 [finger $nlvt [expr {2 * $hwNcas}] 1]]

# N input pair: dummy, A BB AA B, dummy (A = MNI1, B = MNI2)
set ninX0 [expr {-3.5 * 0.79}]
row $ninX0 $yNin 0.79 [lrepeat 8 [finger $nlvt 4.33 0.5]]

# Degeneration pairs share their drain strip: SENN finger left, SENP finger right
set hwT 4.08
set hwB 1.02
row -2.145 $yT 4.29 [lrepeat 2 [finger $plvt [expr {2 * $hwT}] 4]]
row -2.145 $yB 4.29 [lrepeat 2 [finger $nlvt [expr {2 * $hwB}] 4]]

# NCAS bias: loads MBNLA/MBNLB share the NCAS strip; MBND and MBNT left of the N degeneration
set xND -7.7
set xNT -5.7
set yND [expr {$yB - 0.4}]
row -2.645 $yT0 5.29 [lrepeat 2 [finger $plvt 0.42 5]]
row $xND $yND 2.0 [list [finger $nlvt 1 1] [finger $nlvt 0.42 1]]

# PCAS bias: MBPD and MBPT right of the P degeneration, loads MBPLA/MBPLB in rows of their own
set xPD 6.0
set xPT 8.0
row $xPD $yT 2.0 [list [finger $plvt 4 1] [finger $plvt 0.7 1]]
row 0 $yB2a 0 [list [finger $nlvt 0.42 20]]
row 0 $yB2b 0 [list [finger $nlvt 0.42 20]]

# ---- WELL AND TAPS ----------------------------------------------------------

ring n -$ringX $vddBottom $ringX $vddTop
ring p -$ringX 0 $ringX $vssTop
rect nwell [expr {-$ringX - 0.385}] [expr {$vddBottom - 0.385}] [expr {$ringX + 0.385}] [expr {$vddTop + 0.385}]

# ---- P INPUT ROW ------------------------------------------------------------

set pinNets {YP1 YP1 XP YP2 XP YP1 XP YP2 XP YP1 XP YP2 YP2}
set busY [dict create YP1 [expr {$yPin + 1.3}] XP $yPin YP2 [expr {$yPin - 1.3}]]
foreach net {YP1 XP YP2} {
    set xs {}
    for {set j 0} {$j < 13} {incr j} {
        if {[lindex $pinNets $j] eq $net} {
            lappend xs [strip $pinX0 1.29 $j]
            via1 [lindex $xs end] [dict get $busY $net]
        }
    }
    hwire metal2 [dict get $busY $net] [lindex $xs 0] [lindex $xs end]
}

set fingerX {}
for {set k 0} {$k < 12} {incr k} {lappend fingerX [expr {$pinX0 + $k * 1.29}]}
set inp [gatebus $yPin 2.6 1 -$xIn [expr {[lindex $fingerX 9] + 0.48}] [lmap k {1 4 5 8 9} {lindex $fingerX $k}] 1 $padP]
set inn [gatebus $yPin 2.6 -1 [expr {[lindex $fingerX 2] - 0.48}] $xIn [lmap k {2 3 6 7 10} {lindex $fingerX $k}] 1 $padP]
stack -$xIn $inp
stack $xIn $inn

# dummies: gate contact to the outer strip, which is on the drain next to it
rect metal1 [expr {[strip $pinX0 1.29 0] - 0.115}] [expr {$yPin - 3.035}] [expr {[lindex $fingerX 0] - 0.2}] [expr {$yPin - 2.5}]
rect metal1 [expr {[lindex $fingerX 11] + 0.2}] [expr {$yPin + 2.5}] [expr {[strip $pinX0 1.29 12] + 0.115}] [expr {$yPin + 3.035}]

# ---- P CASCODES -------------------------------------------------------------

foreach x0 [list $pc1X0 $pc2X0] {
    for {set j 0} {$j <= 10} {incr j} {
        via1 [strip $x0 1.29 $j] [expr {$yPcas + ($j % 2 ? -1.2 : 1.2)}]
    }
    hwire metal2 [expr {$yPcas + 1.2}] [strip $x0 1.29 0] [strip $x0 1.29 10]
    hwire metal2 [expr {$yPcas - 1.2}] [strip $x0 1.29 1] [strip $x0 1.29 9]
}
hwire metal1 [expr {$yPcas + $hwPcas + $padP}] [expr {$pc1X0 - 0.48}] $xCas 0.23
stack $xCas [expr {$yPcas + $hwPcas + $padP}]

# YP1, YP2 from the input drains
foreach x {-3.0 3.0} y [list [expr {$yPin + 1.3}] [expr {$yPin - 1.3}]] {
    via2 $x $y
    via2 $x [expr {$yPcas + 1.2}]
    vwire metal3 $x [expr {$yPcas + 1.2}] $y
}

# ---- N CASCODES -------------------------------------------------------------

foreach x0 [list $nc1X0 $nc2X0] {
    for {set j 0} {$j <= 6} {incr j} {
        via1 [strip $x0 1.29 $j] [expr {$yNcas + ($j % 2 ? 1.0 : -1.0)}]
    }
    hwire metal2 [expr {$yNcas - 1.0}] [strip $x0 1.29 0] [strip $x0 1.29 6]
    hwire metal2 [expr {$yNcas + 1.0}] [strip $x0 1.29 1] [strip $x0 1.29 5]
}
set ncas [expr {$yNcas + $hwNcas + $padN}]
hwire metal1 $ncas -$xCas [expr {$nc2X0 + 5 * 1.29 + 0.48}] 0.23
stack -$xCas $ncas

# OUTN, OUTP: P cascode drains to N cascode drains
foreach x {-5.0 5.0} {
    via2 $x [expr {$yPcas - 1.2}]
    via2 $x [expr {$yNcas + 1.0}]
    vwire metal3 $x [expr {$yNcas + 1.0}] [expr {$yPcas - 1.2}]
}

# ---- N INPUT ROW ------------------------------------------------------------

set ninNets {YN1 YN1 XN YN2 XN YN1 XN YN2 YN2}
set busY [dict create YN1 [expr {$yNin + 1.2}] XN $yNin YN2 [expr {$yNin - 1.2}]]
foreach net {YN1 XN YN2} {
    set xs {}
    for {set j 0} {$j < 9} {incr j} {
        if {[lindex $ninNets $j] eq $net} {
            lappend xs [strip $ninX0 0.79 $j]
            via1 [lindex $xs end] [dict get $busY $net]
        }
    }
    hwire metal2 [dict get $busY $net] [lindex $xs 0] [lindex $xs end]
}

set fingerX {}
for {set k 0} {$k < 8} {incr k} {lappend fingerX [expr {$ninX0 + $k * 0.79}]}
set inp [gatebus $yNin 2.165 1 -$xIn [expr {[lindex $fingerX 5] + 0.23}] [lmap k {1 4 5} {lindex $fingerX $k}] 0.5 $padN]
set inn [gatebus $yNin 2.165 -1 [expr {[lindex $fingerX 2] - 0.23}] $xIn [lmap k {2 3 6} {lindex $fingerX $k}] 0.5 $padN]
stack -$xIn $inp
stack $xIn $inn
rect metal1 [expr {[strip $ninX0 0.79 0] - 0.115}] [expr {$yNin - 2.555}] [expr {[lindex $fingerX 0] - 0.1}] [expr {$yNin - 2.065}]
rect metal1 [expr {[lindex $fingerX 7] + 0.1}] [expr {$yNin + 2.065}] [expr {[strip $ninX0 0.79 8] + 0.115}] [expr {$yNin + 2.555}]

# YN1, YN2 up to the cascode sources
foreach x {-2.0 2.0} y [list [expr {$yNin + 1.2}] [expr {$yNin - 1.2}]] {
    via2 $x $y
    via2 $x [expr {$yNcas - 1.0}]
    vwire metal3 $x $y [expr {$yNcas - 1.0}]
}

# ---- P DEGENERATION AND PCAS DIODE (ROW T) ----------------------------------

# XP: shared drain strip down to the input sources and across to MBPT
stack 0 $yT
via2 0 $yPin
vwire metal3 0 $yPin $yT
via1 [expr {$xPT + 0.645}] $yT
hwire metal2 $yT 0 [expr {$xPT + 0.645}]

# VDD strips out to the sides of the ring
foreach x {-4.29 4.29} side {-1 1} {
    via1 $x [expr {$yT + 1.0}]
    via1 [expr {$side * $ringX}] [expr {$yT + 1.0}]
    hwire metal2 [expr {$yT + 1.0}] $x [expr {$side * $ringX}]
}

set left [gatebus $yT $hwT 1 -$xSen -0.165 -2.145 4 $padP]
set right [gatebus $yT $hwT -1 0.165 $xSen 2.145 4 $padP]
stack -$xSen $left
stack $xSen $right

# MBPD drain to its gate, MBPT gate up to the same PCAS bus, BYP between them
set pcas [expr {$yT + 2.0 + $padP}]
hwire metal1 $pcas [expr {$xPD - 0.48}] $xCas 0.23
rect metal1 [expr {$xPD - 0.76}] [expr {$yT + 1.9}] [expr {$xPD - 0.53}] [expr {$pcas + 0.115}]
rect metal1 [expr {$xPD - 0.76}] [expr {$pcas - 0.18}] [expr {$xPD - 0.48}] [expr {$pcas + 0.115}]
rect metal1 [expr {$xPT - 0.3}] [expr {$yT + 0.6}] [expr {$xPT + 0.3}] $pcas
stack $xCas $pcas
hwire metal1 $yT [expr {$xPD + 0.645}] [expr {$xPT - 0.645}] 0.26

# ---- NCAS LOADS (ROW T0) ----------------------------------------------------

# NCAS over to its track on m3, above the end of the SENN track
stack 0 $yT0
hwire metal3 $yT0 0 -$xCas
foreach x {-5.29 5.29} {
    via1 $x $yT0
    via1 $x $vddTop
    vwire metal2 $x $yT0 $vddTop
}
set left [gatebus $yT0 0.21 -1 -$xSen -0.165 -2.645 5 $padP]
set right [gatebus $yT0 0.21 1 0.165 $xSen 2.645 5 $padP]
stack -$xSen $left
stack $xSen $right

# SENN's stacks of rows T and T0 are too close for two pads: one patch across both
vwire metal2 -$xSen [expr {$yT + $hwT + 0.75}] $left 0.4

# ---- N DEGENERATION AND NCAS DIODE (ROW B) ----------------------------------

# XN: shared drain strip up to the input sources and across to MBNT
stack 0 $yND
via2 0 $yNin
vwire metal3 0 $yND $yNin
via1 [expr {$xNT + 0.645}] $yND
hwire metal2 $yND [expr {$xNT + 0.645}] 0

foreach x {-4.29 4.29} side {-1 1} {
    via1 $x [expr {$yB + 0.45}]
    via1 [expr {$side * $ringX}] [expr {$yB + 0.45}]
    hwire metal2 [expr {$yB + 0.45}] $x [expr {$side * $ringX}]
}

set left [gatebus $yB $hwB 1 -$xSen -0.165 -2.145 4 $padN]
set right [gatebus $yB $hwB -1 0.165 $xSen 2.145 4 $padN]
stack -$xSen $left
stack $xSen $right

# MBND drain to its gate, MBNT gate down to the same NCAS bus, BYN between them
set yNb [expr {$yND - 0.5 - $padN}]
hwire metal1 $yNb -$xCas [expr {$xNT + 0.48}] 0.23
rect metal1 [expr {$xNT - 0.48}] $yNb [expr {$xNT + 0.48}] [expr {$yND - 0.21 - $padN + 0.115}]
rect metal1 [expr {$xND - 0.76}] $yNb [expr {$xND - 0.53}] [expr {$yND - 0.4}]
stack -$xCas $yNb
hwire metal1 $yND [expr {$xND + 0.645}] [expr {$xNT - 0.645}] 0.26

# ---- PCAS LOADS (ROWS B2A, B2B) ---------------------------------------------

foreach y [list $yB2a $yB2b] x [list -$xSen $xSen] {
    hwire metal1 $y -10.145 -$ringX 0.3
    hwire metal1 $y 10.145 $xCas 0.3
    stack $xCas $y
    hwire metal1 [expr {$y + 0.21 + $padN}] [expr {$x < 0 ? -9.98 : 9.98}] $x 0.23
    stack $x [expr {$y + 0.21 + $padN}]
}

# ---- LONG TRACKS AND PORTS --------------------------------------------------

vwire metal3 -$xIn [expr {$yNin + 2.915}] [expr {$yPin + 3.35}]
vwire metal3 $xIn [expr {$yNin - 2.915}] [expr {$yPin - 3.35}]
vwire metal3 -$xSen [expr {$yB2a + 0.21 + $padN}] [expr {$yT0 - 0.96}]
vwire metal3 $xSen [expr {$yB2b + 0.21 + $padN}] [expr {$yT0 + 0.96}]
vwire metal3 -$xCas $yNb [expr {$yT0 + 0.2}]
vwire metal3 $xCas $yB2b $pcas

set index 1
foreach {name layer x y} [list VDD metal1 0 $vddTop VSS metal1 0 0 \
        INP metal3 -$xIn 16 INN metal3 $xIn 16 OUTP metal3 5.0 21 OUTN metal3 -5.0 21 \
        SENP metal3 $xSen 24 SENN metal3 -$xSen 24] {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
    incr index
}

# ---- OUTPUT -----------------------------------------------------------------

select top cell
writeall force
gds write amp1.gds
quit -noprompt
