# EUCLOS comparator (design/comparator.spice) drawn in Magic Tcl on sky130A, with the kit's device
# generators (magic::gencell_makecell sky130::...; `w` is per finger) and straight, explicit
# wiring. Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# It writes build/layout/comparator.gds (top cell "comparator").
#
# Floorplan (x right, y up; um):
#   top     pull-up pair XPUa/b (one L=20 strip), vdd rail with n-taps
#           pfets: load mirror D A B B A D (A = XL1 diode, B = XL2; dummies shorted on d1),
#           then I3p, I2p, I1p, XP2a/XP2r                         (one n-well)
#           routing channel (metal2: d1 d2 s2 out outb hh) over the stage-2 and inverter nfets,
#           hysteresis pair XH1/XH2 and DAC switches XS0..2 (local vss rail with p-taps)
#           gain-limit resistor: RC_SEG horizontal res_high_po segments in series, d1 .. d2
#   middle  input pair in a deep n-well (isolated p-well, body and p-taps on t):
#           two rows A B B A / B A A B of two-finger units, a shorted dummy finger at each end,
#           p-taps (on t) above, below and between the rows,
#           A-side nets (inp, d1) leave left and B-side (inn, d2) right, equal straps;
#           beside it the DAC: 7 stacks of 8 series units in rows 2 1 2 0 2 1 2 (bit numbers),
#           common centroid, a shorted dummy row above and below; under the lower dummy, outside
#           the centroid, the fixed half unit's row H (8 series units at half W), its own u column
#           and its always-on switch XSH (gate on vdd) beside XS0..2
#   bottom  tail: TAIL_N units as one row of fingers, a p-tap strip along its top; vss rail with
#           p-taps; a vss spine (metal1
#           on p-taps) up the right side
# Metal: metal1 in the devices and short ties, metal2 horizontal, metal3 vertical.

# ------------------------------------------------------------------------------------------
# Sizes and counts, from design/comparator.spice (W per device; each finger carries W/nf).
set IN_W   40   ;# XMA*/XMB* (nfet_01v8_lvt): W, L, devices per side; each device is drawn
set IN_L   1    ;#   as a two-finger unit (source, drain, source), IN_N/2 rows A B B A / B A A B
set IN_N   4
set TAIL_W 16   ;# XT* (nfet_01v8): W, L, count; one finger each
set TAIL_L 4
set TAIL_N 10
set LOAD_W 24   ;# XL1, XL2 (pfet_01v8_lvt): each drawn as two one-finger units A B B A
set LOAD_L 3
set RC_W   0.35 ;# XRC1..XRC4 (res_high_po): width, length and count in the schematic
set RC_L   74
set RC_N   4
set RC_SEG 8    ;# drawn as RC_SEG equal segments (even: both ends on the left)
set P2_W   4    ;# XP2a, XP2r (pfet_01v8_lvt)
set P2_L   1
set N2_W   2    ;# XN2d, XK (nfet_01v8)
set N2_L   1
set PU_W   0.42 ;# XPUa, XPUb (pfet_01v8, in series)
set PU_L   20
set I1N_W  1    ;# XI1n, XI1p, XI2n, XI2p, XI3n, XI3p (nfet_01v8 / pfet_01v8), all at INV_L
set I1P_W  2
set I2N_W  0.42
set I2P_W  0.84  ;# XI3 is a copy of XI2
set INV_L  0.15
set H_W    1    ;# XH1, XH2 (nfet_01v8)
set H_L    0.5
set S_W    1    ;# XS0..XS2 (nfet_01v8)
set S_L    0.15
set U_W    2    ;# DAC unit XU* (nfet_01v8), units in series per stack
set U_L    2
set U_SER  8
set UH_W   1    ;# fixed half unit XUH* (nfet_01v8): half a unit's W, same L and series count
set DAC_STACKS {1 2 4}            ;# stacks of bit 0, 1, 2
set DAC_ORDER  {2 1 2 0 2 1 2}    ;# rows top to bottom (bit of each stack): common centroid
set DAC_BELOW  {h}                ;# rows under the lower dummy, outside the centroid: the half unit

set OUT build/layout/comparator.gds

# ------------------------------------------------------------------------------------------
# Drawing helpers (um; Magic's internal unit here is 5 nm).
proc um {x} { return [expr {round($x * 200)}] }
proc R {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
               [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc HW {layer y x1 x2 {w 0.32}} { R $layer $x1 [expr {$y - $w/2.}] $x2 [expr {$y + $w/2.}] }
proc VW {layer x y1 y2 {w 0.4}}  { R $layer [expr {$x - $w/2.}] $y1 [expr {$x + $w/2.}] $y2 }
proc sq {layer x y h} { R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# via1 (metal1-metal2) and via2 (metal2-metal3), each with its metal pads
proc V1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc V2 {x y} { sq m2 $x $y 0.19; sq m3 $x $y 0.2;  sq via2 $x $y 0.14 }
proc V12 {x y} { V1 $x $y; V2 $x $y }
proc LABEL {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
# substrate / well taps: a strip of p+ (or n+) tap with contacts, local interconnect and metal1
proc TAP {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    R $d $x1 $y1 $x2 $y2
    R locali $x1 $y1 $x2 $y2
    R m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1+$y2)/2.}]
        R $c [expr {$x1+0.12}] [expr {$ym-0.085}] [expr {$x2-0.12}] [expr {$ym+0.085}]
        R viali [expr {$x1+0.12}] [expr {$ym-0.085}] [expr {$x2-0.12}] [expr {$ym+0.085}]
    } else {
        set xm [expr {($x1+$x2)/2.}]
        R $c [expr {$xm-0.085}] [expr {$y1+0.12}] [expr {$xm+0.085}] [expr {$y2-0.12}]
        R viali [expr {$xm-0.085}] [expr {$y1+0.12}] [expr {$xm+0.085}] [expr {$y2-0.12}]
    }
}

# A transistor from the kit's generator, centred at (x, y), fingers side by side along x.
# Stripe k (0..nf) is a source/drain contact column; finger j (0..nf-1) a gate. Gate contacts
# sit above (topc) and/or below (botc) the diffusion. No guard ring: taps are drawn apart.
proc dev {name type w l nf x y {topc 1} {botc 1}} {
    global D TOP
    set cn [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 \
                topc $topc botc $botc full_metal 1]
    # the generator centres the cell, not the channel, when it has gate contacts on one side:
    # find the channel from the gate layer and place that at (x, y)
    load $cn
    select top cell
    select clear
    select area [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos
                           pfet_01v8_lvt pmoslvt} $type]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $TOP
    getcell $cn child [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}] parent [um $x] [um $y]
    identify $name
    set D($name) [list $w $l $nf $x $y]
}
proc pitch {n} { global D; lassign $D($n) w l; return [expr {$l + 0.29}] }
proc sx {n k} { global D; lassign $D($n) w l nf x; return [expr {$x + ($k - $nf/2.) * ($l + 0.29)}] }
proc gx {n j} { global D; lassign $D($n) w l nf x; return [expr {$x + ($j - ($nf-1)/2.) * ($l + 0.29)}] }
proc dtop {n} { global D; lassign $D($n) w l nf x y; return [expr {$y + $w/2.}] }
proc dbot {n} { global D; lassign $D($n) w l nf x y; return [expr {$y - $w/2.}] }
proc hw_pad {n} { global D; lassign $D($n) w l; return [expr {max(0.16, $l/2. - 0.02)}] }
# gate contact zones: y of a via on a gate pad above / below the diffusion
proc gyT {n} { return [expr {[dtop $n] + 0.41}] }
proc gyB {n} { return [expr {[dbot $n] - 0.41}] }
# metal1 over the gate pads of fingers j1..j2 (a strap), above (T) or below (B)
proc strap {n side j1 j2 {xl {}} {xr {}}} {
    set h [hw_pad $n]
    set a [expr {[gx $n $j1] - $h}]; set b [expr {[gx $n $j2] + $h}]
    if {$xl ne {}} { set a [expr {min($a, $xl)}] }
    if {$xr ne {}} { set b [expr {max($b, $xr)}] }
    if {$side eq "T"} { R m1 $a [expr {[dtop $n]+0.16}] $b [expr {[dtop $n]+0.48}]
    } else {            R m1 $a [expr {[dbot $n]-0.48}] $b [expr {[dbot $n]-0.16}] }
}
# metal1 pad on one gate contact, reaching y (a via or a strap there)
proc gpad {n side j {yto {}}} {
    set x [gx $n $j]
    if {$side eq "T"} { set y1 [expr {[dtop $n]+0.16}]; set y2 [expr {[dtop $n]+0.66}]
    } else {            set y1 [expr {[dbot $n]-0.66}]; set y2 [expr {[dbot $n]-0.16}] }
    if {$yto ne {}} { set y1 [expr {min($y1,$yto-0.16)}]; set y2 [expr {max($y2,$yto+0.16)}] }
    R m1 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2
}
# stripe k of n joined to its gate strap (a diode, or a shorted dummy)
proc tie {n side k} {
    global D
    set nf [lindex $D($n) 2]
    set x [sx $n $k]; set g [gx $n [expr {min($k, $nf-1)}]]
    set a [expr {min($x-0.115, $g)}]; set b [expr {max($x+0.115, $g)}]
    if {$side eq "T"} { R m1 [expr {$x-0.115}] [dtop $n] [expr {$x+0.115}] [expr {[dtop $n]+0.48}]
                        R m1 $a [expr {[dtop $n]+0.16}] $b [expr {[dtop $n]+0.48}]
    } else {            R m1 [expr {$x-0.115}] [expr {[dbot $n]-0.48}] [expr {$x+0.115}] [dbot $n]
                        R m1 $a [expr {[dbot $n]-0.48}] $b [expr {[dbot $n]-0.16}] }
}
# stripe k of n extended in metal1 to y (a rail)
proc ext {n k y} {
    set x [sx $n $k]
    if {$y < [dbot $n]} { R m1 [expr {$x-0.115}] $y [expr {$x+0.115}] [dbot $n]
    } else {              R m1 [expr {$x-0.115}] [dtop $n] [expr {$x+0.115}] $y }
}

# ------------------------------------------------------------------------------------------
set TOP comparator
load $TOP
tech unlock *
snap internal

# Derived sizes
set inf   [expr {2 + 4 * 2}]                ;# fingers per pair row: dummy, 2 A, 4 B.., dummy
set in_w  [expr {$IN_W / 2.}]               ;# per finger
set in_p  [expr {$IN_L + 0.29}]
set rowhw [expr {$inf * $in_p / 2. + 0.145}] ;# half width of a pair row's diffusion
set ld_w  [expr {$LOAD_W / 4.}]              ;# two units per device, two fingers per unit
set rc_l  [expr {double($RC_L) * $RC_N / $RC_SEG}]
set nstk  [llength $DAC_ORDER]

# ---- x plan
set X_NCGM 0.8                               ;# ncgm column (metal3)
set ld_hw  [expr {10 * ($LOAD_L + 0.29) / 2. + 0.145}]   ;# half width of the load's diffusion
# the pair's axis: right of the ncgm column and the A-side columns, and far enough right that the
# load mirror (on the same axis) stays inside the cell
set xc     [expr {max($X_NCGM + 1.6 + 0.6 + 0.8 + $rowhw + 1.6, $ld_hw + 0.9)}]
set X_INP  [expr {$xc - $rowhw - 2.0}]       ;# A-side columns: inp outer, d1 inner
set X_D1   [expr {$xc - $rowhw - 1.2}]
set X_D2   [expr {$xc + $rowhw + 1.2}]
set X_INN  [expr {$xc + $rowhw + 2.0}]
set RING_O [expr {$rowhw + 2.2}]             ;# deep n-well ring, outer half width
set X_NB   [expr {$xc + $RING_O + 1.6}]      ;# DAC bus columns (metal3): nb, u2, u1, u0, uh
set X_U(2) [expr {$X_NB + 0.8}]
set X_U(1) [expr {$X_U(2) + 1.2}]
set X_U(0) [expr {$X_U(1) + 1.2}]
set X_U(h) [expr {$X_U(0) + 1.2}]            ;# the half unit's column (uh)
set X_DTAP [expr {$X_U(h) + 0.75}]           ;# p-tap column left of the DAC rows (li only)
set dac_x0 [expr {$X_DTAP + 0.25 + 0.4 + 0.145}]  ;# stripe 0 of the DAC rows
set dac_xc [expr {$dac_x0 + $U_SER / 2. * ($U_L + 0.29)}]
set dac_x8 [expr {$dac_x0 + $U_SER * ($U_L + 0.29)}]
set X_SP1  [expr {$dac_x8 + 0.9}]            ;# vss spine (metal1 on p-taps)
set X_SP2  [expr {$X_SP1 + 0.8}]
set tail_hw [expr {$TAIL_N * ($TAIL_L + 0.29) / 2. + 0.145}]
set X_TAIL [expr {$X_SP1 - 0.3 - $tail_hw}]
set WIDTH  [expr {$X_SP2 + 0.2}]

# ---- y plan (bottom up)
set Y_VSS1 0.2; set Y_VSS2 1.4                 ;# vss rail
set Y_TAIL [expr {1.9 + $TAIL_W / 2.}]
set y_ringb [expr {1.9 + $TAIL_W + 2.3}]       ;# deep n-well ring, outer bottom (above a p-tap strip)
set nrow   [expr {$IN_N / 2}]
set Y_ROW(0) [expr {$y_ringb + 3.5 + $in_w / 2.}]     ;# pair rows, bottom one first
# rows 3.2 um apart: room for a p-tap strip (on t) between them, so that no part of a finger is
# more than 15 um from a tap in the deep n-well (LU.2.1)
for {set r 1} {$r < $nrow} {incr r} { set Y_ROW($r) [expr {$Y_ROW([expr {$r-1}]) + $in_w + 3.2}] }
set y_ringt [expr {$Y_ROW([expr {$nrow-1}]) + $in_w / 2. + 3.5}]
set Y_RC0  [expr {$y_ringt + 1.1}]             ;# first resistor segment
set RC_P   1.0
set Y_RCT  [expr {$Y_RC0 + ($RC_SEG - 1) * $RC_P}]
set Y_LVSS [expr {$Y_RCT + 1.2}]               ;# cluster's local vss rail (centre)
set Y_N0   [expr {$Y_LVSS + 0.9}]              ;# cluster nfets: bottom of diffusion
set y_ntop [expr {$Y_N0 + max($N2_W, $I1N_W, $H_W, $S_W)}]
set Y_P    [expr {$y_ntop + 5.2}]              ;# channel reference: d1 at Y_P-1.0 ...
set TR(d1)   [expr {$Y_P - 1.0}]
set TR(d2)   [expr {$Y_P - 1.6}]
set TR(s2)   [expr {$Y_P - 2.2}]
set TR(out)  [expr {$Y_P - 2.8}]
set TR(outb) [expr {$Y_P - 3.4}]
set TR(hh)   [expr {$Y_P - 4.0}]
set Y_PTOP [expr {$Y_P + max($P2_W, $ld_w)}]   ;# tops of the pfets (sources up to vdd)
set Y_LOAD [expr {$Y_PTOP - $ld_w / 2.}]
set Y_VDD1 [expr {$Y_PTOP + 0.5}]; set Y_VDD2 [expr {$Y_VDD1 + 1.2}]
set Y_PU   [expr {$Y_VDD2 + 0.5 + $PU_W / 2.}]
set Y_NW1  [expr {min($Y_LOAD - $ld_w / 2., $Y_P) - 0.2}]
set Y_NW2  [expr {$Y_PU + $PU_W / 2. + 0.9}]
set HEIGHT [expr {$Y_NW2 + 0.2}]

# ==========================================================================================
# Rails and taps
TAP p 0.3 [expr {$Y_VSS1+0.25}] [expr {$WIDTH-0.3}] [expr {$Y_VSS2-0.25}]
R m1 0 $Y_VSS1 $WIDTH $Y_VSS2
TAP p [expr {$X_SP1+0.15}] [expr {$Y_TAIL+$TAIL_W/2.+0.6}] [expr {$X_SP2-0.15}] [expr {$Y_LVSS+0.3}]
R m1 $X_SP1 $Y_VSS1 $X_SP2 [expr {$Y_LVSS+0.3}]
LABEL vss m1 [expr {$WIDTH/2.}] [expr {$Y_VSS2-0.15}]

# ==========================================================================================
# Tail: TAIL_N fingers; even stripes vss (down to the rail), odd stripes t; gates ncgm.
dev XT nfet_01v8 $TAIL_W $TAIL_L $TAIL_N $X_TAIL $Y_TAIL 1 0
for {set k 0} {$k <= $TAIL_N} {incr k} {
    if {$k % 2 == 0} { ext XT $k $Y_VSS2 } else { V1 [sx XT $k] $Y_TAIL }
}
R m1 [sx XT $TAIL_N] [dbot XT] $X_SP1 [dtop XT]   ;# last vss stripe onto the spine
# p-tap strip along the tail's top, joined to the spine: no part of the tail's diffusion is more
# than 15 um from a substrate tap (LU.2)
TAP p [expr {$X_TAIL-$tail_hw}] [expr {[dtop XT]+0.95}] [expr {$X_SP1-0.3}] [expr {[dtop XT]+1.45}]
R m1 [expr {$X_SP1-0.4}] [expr {[dtop XT]+0.95}] $X_SP1 [expr {[dtop XT]+1.45}]
set x [expr {$X_TAIL - $tail_hw - 0.42}]           ;# p-tap up the tail's left side
TAP p [expr {$x-0.5}] [expr {$Y_VSS2-0.3}] $x [dtop XT]
HW m2 $Y_TAIL [expr {[sx XT 1]-0.16}] [expr {[sx XT [expr {$TAIL_N-1}]]+0.16}]
strap XT T 0 [expr {$TAIL_N-1}] [expr {$X_NCGM-0.16}]
V12 $X_NCGM [expr {[dtop XT]+0.32}]

# ==========================================================================================
# Input pair in a deep n-well. Row r: pattern A B B A (r even) or B A A B (r odd); a unit is
# two fingers (t, drain, t); stripes 0 and inf are the dummies' outer sides (t).
set dnw_x1 [expr {$xc - $RING_O + 0.5}]; set dnw_x2 [expr {$xc + $RING_O - 0.5}]
set dnw_y1 [expr {$y_ringb + 0.5}];      set dnw_y2 [expr {$y_ringt - 0.5}]
R dnwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
set rin_x1 [expr {$dnw_x1 + 1.1}]; set rin_x2 [expr {$dnw_x2 - 1.1}]
set rin_y1 [expr {$dnw_y1 + 1.1}]; set rin_y2 [expr {$dnw_y2 - 1.1}]
R nwell [expr {$xc-$RING_O}] $y_ringb [expr {$xc+$RING_O}] $rin_y1
R nwell [expr {$xc-$RING_O}] $rin_y2 [expr {$xc+$RING_O}] $y_ringt
R nwell [expr {$xc-$RING_O}] $y_ringb $rin_x1 $y_ringt
R nwell $rin_x2 $y_ringb [expr {$xc+$RING_O}] $y_ringt
R pwell $rin_x1 $rin_y1 $rin_x2 $rin_y2
# ring n-tap (top side) to vdd; p-taps inside, on t, above and below the rows
set y_ntap [expr {($rin_y2 + $y_ringt) / 2.}]
TAP n [expr {$xc-$rowhw}] [expr {$y_ntap-0.25}] [expr {$xc+$rowhw}] [expr {$y_ntap+0.25}]
set y_pt1 [expr {$rin_y1 + 0.65}]; set y_pt2 [expr {$rin_y2 - 0.65}]
TAP p [expr {$xc-$rowhw}] [expr {$y_pt1-0.25}] [expr {$xc+$rowhw}] [expr {$y_pt1+0.25}]
TAP p [expr {$xc-$rowhw}] [expr {$y_pt2-0.25}] [expr {$xc+$rowhw}] [expr {$y_pt2+0.25}]
V12 $xc $y_pt1
V12 $xc $y_pt2
for {set r 1} {$r < $nrow} {incr r} {
    set y [expr {($Y_ROW([expr {$r-1}]) + $Y_ROW($r)) / 2.}]
    TAP p [expr {$xc-$rowhw}] [expr {$y-0.25}] [expr {$xc+$rowhw}] [expr {$y+0.25}]
    V12 $xc $y
}
set unitA {1 2 7 8}; set unitB {3 4 5 6}     ;# fingers of A and B in an A B B A row
for {set r 0} {$r < $nrow} {incr r} {
    set n XP$r
    dev $n nfet_01v8_lvt $in_w $IN_L $inf $xc $Y_ROW($r)
    if {$r % 2 == 0} { set fa $unitA; set fb $unitB } else { set fa $unitB; set fb $unitA }
    set ya [gyT $n]; set yb [gyB $n]
    set yd1 [expr {$Y_ROW($r) + 2.5}]; set yd2 [expr {$Y_ROW($r) - 2.5}]
    # gates: A on inp (pads above), B on inn (pads below); tracks mirror-symmetric
    foreach j $fa { gpad $n T $j; V1 [gx $n $j] $ya }
    foreach j $fb { gpad $n B $j; V1 [gx $n $j] $yb }
    set e [expr {[gx $n 8] + 0.16}]
    HW m2 $ya [expr {$X_INP-0.2}] $e
    HW m2 $yb [expr {2*$xc-$e}] [expr {$X_INN+0.2}]
    V2 $X_INP $ya
    V2 $X_INN $yb
    # dummies: gate to the outer stripe (t)
    strap $n T 0 0; tie $n T 0
    strap $n T [expr {$inf-1}] [expr {$inf-1}]; tie $n T $inf
    # stripes: odd and the outer two on t; even drains by unit
    HW m2 $Y_ROW($r) [expr {[sx $n 0]-0.16}] [expr {[sx $n $inf]+0.16}]
    foreach k [list 0 1 3 5 7 9 $inf] { V1 [sx $n $k] $Y_ROW($r) }
    V2 $xc $Y_ROW($r)
    foreach k {2 4 6 8} {
        set j [expr {$k - 1}]     ;# the unit's first finger is left of its drain
        if {[lsearch $fa $j] >= 0 || [lsearch $fa $k] >= 0} { V1 [sx $n $k] $yd1 } else { V1 [sx $n $k] $yd2 }
    }
    set d [expr {[sx $n 8] + 0.16}]
    HW m2 $yd1 [expr {$X_D1-0.2}] $d
    HW m2 $yd2 [expr {2*$xc-$d}] [expr {$X_D2+0.2}]
    V2 $X_D1 $yd1
    V2 $X_D2 $yd2
}
# columns: t down to the tail, inp/inn/d1/d2 along the block
VW m3 $xc [expr {$Y_TAIL-0.2}] [expr {$y_pt2+0.2}]
V2 $xc $Y_TAIL
VW m3 $X_INP $y_ringb [expr {$Y_ROW([expr {$nrow-1}]) + $in_w/2. + 0.61}]
VW m3 $X_INN $y_ringb [expr {$Y_ROW([expr {$nrow-1}]) - $in_w/2. - 0.21}]
LABEL inp m3 $X_INP [expr {$y_ringb+0.3}]
LABEL inn m3 $X_INN [expr {$y_ringb+0.3}]

# ==========================================================================================
# DAC: one row per stack, rows in DAC_ORDER between a dummy row above and below, centred on the
# pair; then the rows of DAC_BELOW (the half unit, row h, at UH_W) under the lower dummy. Stripe 0
# is the stack's top (u<bit>, uh), stripe U_SER is vss; the inner stripes are the series nodes.
set ymid [expr {($Y_ROW(0) + $Y_ROW([expr {$nrow-1}])) / 2.}]
set rows [concat D $DAC_ORDER D $DAC_BELOW]
set nr [llength $rows]
set ncc [expr {[llength $DAC_ORDER] + 2}]    ;# the centroid's rows, dummies included
set lowest(0) 1e9; set lowest(1) 1e9; set lowest(2) 1e9; set lowest(h) 1e9
set highest(nb) -1e9; set lowest(nb) 1e9
for {set i 0} {$i < $nr} {incr i} {
    set y [expr {$ymid + (($ncc-1)/2. - $i) * 3.2}]
    set n XU$i
    set b [lindex $rows $i]
    dev $n nfet_01v8 [expr {$b eq "h" ? $UH_W : $U_W}] $U_L $U_SER $dac_xc $y 1 0
    if {$b eq "D"} {
        HW m2 $y $X_DTAP [expr {$X_SP1+0.4}]
        V1 $X_DTAP $y
        R viali [expr {$X_DTAP-0.085}] [expr {$y-0.085}] [expr {$X_DTAP+0.085}] [expr {$y+0.085}]
        for {set k 0} {$k <= $U_SER} {incr k} { V1 [sx $n $k] $y }
        V1 [expr {$X_SP1+0.4}] $y
        strap $n T 0 [expr {$U_SER-1}] {} $X_SP1
    } else {
        R m1 [expr {$X_U($b)-0.2}] [expr {$y-0.16}] [sx $n 0] [expr {$y+0.16}]
        V12 $X_U($b) $y
        set lowest($b) [expr {min($lowest($b), $y)}]
        R m1 [sx $n $U_SER] [expr {$y-0.16}] $X_SP1 [expr {$y+0.16}]
        strap $n T 0 [expr {$U_SER-1}] [expr {$X_NB-0.2}]
        V12 $X_NB [expr {[dtop $n]+0.32}]
        set highest(nb) [expr {max($highest(nb), [dtop $n]+0.32)}]
        set lowest(nb) [expr {min($lowest(nb), [dtop $n]+0.32)}]
    }
}
VW m3 $X_NB [expr {$lowest(nb)-0.2}] [expr {$highest(nb)+1.0}]
# the tap column: p-tap and local interconnect only (the rows' metal1 stubs cross it), tied to
# vss through the dummy rows' metal2
set yd1 [expr {$ymid + (($ncc-1)/2. - ($nr-1)) * 3.2}]; set yd2 [expr {$ymid + ($ncc-1)/2. * 3.2}]
R psd [expr {$X_DTAP-0.25}] [expr {$yd1-0.3}] [expr {$X_DTAP+0.25}] [expr {$yd2+0.3}]
R psc [expr {$X_DTAP-0.085}] [expr {$yd1-0.18}] [expr {$X_DTAP+0.085}] [expr {$yd2+0.18}]
R locali [expr {$X_DTAP-0.25}] [expr {$yd1-0.3}] [expr {$X_DTAP+0.25}] [expr {$yd2+0.3}]
LABEL nb m3 $X_NB [expr {$highest(nb)+0.8}]

# ==========================================================================================
# Gain-limit resistor: RC_SEG segments (rotated to run along x), joined end to end; segment 0's
# left end is d1, the last one's left end d2.
set cn [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $RC_W l $rc_l nx 1 \
            guard 0 full_metal 1]
load $TOP
set rc_half [expr {$rc_l/2. - 0.08 + 2.16}]     ;# body half length + end contact
set rc_xc [expr {$X_D1 - 0.9 + $rc_half}]
set xl [expr {$rc_xc - $rc_half + 1.05}]; set xr [expr {$rc_xc + $rc_half - 1.05}]
for {set s 0} {$s < $RC_SEG} {incr s} {
    set y [expr {$Y_RC0 + $s * $RC_P}]
    getcell $cn 90 child 0 0 parent [um $rc_xc] [um $y]
    identify XRC$s
    if {$s + 1 < $RC_SEG} {
        if {$s % 2 == 0} { set x [expr {$xr + 0.5}] } else { set x [expr {$xl - 0.5}] }
        R m1 [expr {$x-0.2}] [expr {$y-0.125}] [expr {$x+0.2}] [expr {$y+$RC_P+0.125}]
    }
}
V12 $X_D1 $Y_RC0
V1 [expr {$xl-0.4}] $Y_RCT
HW m2 $Y_RCT [expr {$xl-0.56}] [expr {$X_D2+0.2}]
V2 $X_D2 $Y_RCT

# ==========================================================================================
# pfets in one n-well: load mirror (D A B B A D), I2p, I1p, XP2a/XP2r; pull-up above the rail.
R nwell 0 $Y_NW1 [expr {$X_SP1-0.3}] $Y_NW2
TAP n 0.3 [expr {$Y_VDD1+0.35}] [expr {$X_SP1-0.6}] [expr {$Y_VDD2-0.35}]
R m1 0 $Y_VDD1 [expr {$X_SP1-0.6}] $Y_VDD2
LABEL vdd m1 [expr {$WIDTH/2.}] [expr {$Y_VDD2-0.15}]

# load: units (vdd, drain, vdd) A B B A with a dummy finger at each end (all on vdd); the
# stripes are vdd vdd d1 vdd d2 vdd d2 vdd d1 vdd vdd; gates of fingers 1..8 on d1
dev XL pfet_01v8_lvt $ld_w $LOAD_L 10 $xc $Y_LOAD 0 1
foreach k {0 1 3 5 7 9 10} { ext XL $k $Y_VDD1 }
strap XL B 1 8 [expr {$X_D1-0.2}]
foreach k {2 8} { tie XL B $k }
strap XL B 0 0; tie XL B 0
strap XL B 9 9; tie XL B 10
V12 $X_D1 [expr {[dbot XL]-0.32}]
set y [expr {$Y_LOAD - $ld_w/2. + 1.0}]
foreach k {4 6} { V1 [sx XL $k] $y }
HW m2 $y [expr {[sx XL 4]-0.16}] [expr {$X_D2+0.2}]
V2 $X_D2 $y

# stage 2 pfets: stripes s2 vdd n2; finger 0 = XP2a (gate d2), finger 1 = XP2r (gate d1)
set x_p2 [expr {$X_SP1 - 0.6 - 0.2 - 0.145 - ($P2_L + 0.29)}]
dev XP2 pfet_01v8_lvt $P2_W $P2_L 2 $x_p2 [expr {$Y_PTOP - $P2_W/2.}] 0 1
ext XP2 1 $Y_VDD1
gpad XP2 B 0 $TR(d2); V1 [gx XP2 0] $TR(d2)
gpad XP2 B 1 $TR(d1); V1 [gx XP2 1] $TR(d1)
set X_S2 [sx XP2 0]; set X_N2 [sx XP2 2]
V12 $X_S2 [expr {[dtop XP2] - 1.0}]
V12 $X_N2 [expr {[dtop XP2] - 1.0}]

# inverters: pfet above nfet, gates joined by a metal1 line, drains by a metal3 riser
set x_i1 [expr {$X_S2 - 5.0}]
set x_i2 [expr {$x_i1 - 3.0}]
set x_i3 [expr {$x_i2 - 3.0}]
foreach {inv wp wn x g o} [list I1 $I1P_W $I1N_W $x_i1 s2 out I2 $I2P_W $I2N_W $x_i2 out outb \
                                 I3 $I2P_W $I2N_W $x_i3 outb hh] {
    dev ${inv}p pfet_01v8 $wp $INV_L 1 $x [expr {$Y_PTOP - $wp/2.}] 0 1
    dev ${inv}n nfet_01v8 $wn $INV_L 1 $x [expr {$Y_N0 + $wn/2.}] 1 0
    ext ${inv}p 1 $Y_VDD1
    ext ${inv}n 1 [expr {$Y_LVSS+0.3}]
    R m1 [expr {$x-0.16}] [expr {[dtop ${inv}n]+0.16}] [expr {$x+0.16}] [expr {[dbot ${inv}p]-0.16}]
    V1 $x $TR($g)
    set xo [sx ${inv}n 0]
    set yn [expr {$Y_N0 + $wn/2.}]; set yp [expr {$Y_PTOP - $wp/2.}]
    V12 $xo $yn
    V12 $xo $yp
    VW m3 $xo [expr {$yn-0.2}] [expr {$yp+0.2}]
    V2 $xo $TR($o)
    set XO($o) $xo
}
LABEL out m3 $XO(out) [expr {$TR(out)+1.0}]

# pull-up: two L=PU_L fingers in series; stripe 0 vdd, 1 the inner node, 2 s2; gates ncgm
set x_pu [expr {$X_S2 - (2*$PU_L + 2*0.29)/2.}]
dev XPU pfet_01v8 $PU_W $PU_L 2 [expr {$X_S2 - ($PU_L + 0.29)}] $Y_PU 1 0
ext XPU 0 $Y_VDD2
V12 $X_S2 $Y_PU
strap XPU T 0 1 [expr {$X_NCGM-0.16}]
V12 $X_NCGM [expr {[dtop XPU]+0.32}]
VW m3 $X_NCGM [expr {[dtop XT]+0.12}] [expr {[dtop XPU]+0.52}]
LABEL ncgm m3 $X_NCGM [expr {$Y_VSS2 + 20}]

# ==========================================================================================
# Cluster of small nfets above the resistor: XN2d/XK under XP2, the inverters' nfets, the
# hysteresis pair XH1/XH2 and the DAC bit switches XS0..2 (each above its u column).
TAP p [expr {$X_NB-0.4}] [expr {$Y_LVSS-0.25}] [expr {$X_SP2-0.15}] [expr {$Y_LVSS+0.25}]
R m1 [expr {$X_NB-0.4}] [expr {$Y_LVSS-0.3}] $X_SP1 [expr {$Y_LVSS+0.3}]

# stage 2 nfets: stripes s2 vss n2 (aligned under XP2); both gates n2 (XN2d is the diode)
dev XN2 nfet_01v8 $N2_W $N2_L 2 $x_p2 [expr {$Y_N0 + $N2_W/2.}] 1 0
ext XN2 1 [expr {$Y_LVSS+0.3}]
strap XN2 T 0 1
tie XN2 T 2
R m1 [expr {[gx XN2 1]}] [expr {[dtop XN2]+0.16}] [expr {[sx XN2 2]+0.115}] [expr {[dtop XN2]+0.48}]
V12 $X_S2 [expr {$Y_N0 + $N2_W/2.}]
V12 $X_N2 [expr {$Y_N0 + $N2_W/2.}]
VW m3 $X_S2 [expr {$Y_N0 + $N2_W/2. - 0.2}] [expr {$Y_PU + 0.2}]
VW m3 $X_N2 [expr {$Y_N0 + $N2_W/2. - 0.2}] [expr {[dtop XP2] - 0.8}]
V2 $X_S2 $TR(s2)

# ---- hysteresis pair: XH1 (gate hh) drains into XH1_DRAIN, XH2 (gate outb) into XH2_DRAIN.
# Stripes: 0 = XH1's drain, 1 = the pair's tail th, 2 = XH2's drain; each drain rises in
# metal3 to its channel track.
set XH1_DRAIN d1
set XH2_DRAIN d2
set x_h [expr {$x_i3 - 3.5}]
dev XH nfet_01v8 $H_W $H_L 2 $x_h [expr {$Y_N0 + $H_W/2.}] 1 0
set yh [expr {$Y_N0 + $H_W/2.}]
foreach {k drain} [list 0 $XH1_DRAIN 2 $XH2_DRAIN] {
    V12 [sx XH $k] [expr {$yh + 0.27}]
    VW m3 [sx XH $k] [expr {$yh + 0.07}] [expr {$TR($drain) + 0.2}]
    V2 [sx XH $k] $TR($drain)
}
gpad XH T 0 $TR(hh);   V1 [gx XH 0] $TR(hh)
gpad XH T 1 $TR(outb); V1 [gx XH 1] $TR(outb)
V1 [sx XH 1] [expr {$yh - 0.27}]

# DAC bit switches: stripe 0 on u<bit> (the column below), stripe 1 on th; gate hyst<bit>
set yth [expr {$Y_N0 + $S_W/2. - 0.27}]
foreach b {0 1 2} {
    set x [expr {$X_U($b) + ($S_L + 0.29)/2.}]
    dev XS$b nfet_01v8 $S_W $S_L 1 $x [expr {$Y_N0 + $S_W/2.}] 1 0
    V12 $X_U($b) [expr {$Y_N0 + $S_W/2. + 0.27}]
    VW m3 $X_U($b) [expr {$lowest($b) - 0.2}] [expr {$Y_N0 + $S_W/2. + 0.47}]
    V1 [sx XS$b 1] $yth
    gpad XS$b T 0 [expr {[dtop XS$b] + 1.0}]
    LABEL hyst$b m1 [gx XS$b 0] [expr {[dtop XS$b] + 1.0}]
}
# the half unit's switch XSH, always on: a copy of XS0..2 above the uh column, stripe 1 on th;
# its gate rises in metal3 to the vdd rail (over the load, where metal3 is free)
set x [expr {$X_U(h) + ($S_L + 0.29)/2.}]
dev XSH nfet_01v8 $S_W $S_L 1 $x [expr {$Y_N0 + $S_W/2.}] 1 0
V12 $X_U(h) [expr {$Y_N0 + $S_W/2. + 0.27}]
VW m3 $X_U(h) [expr {$lowest(h) - 0.2}] [expr {$Y_N0 + $S_W/2. + 0.47}]
V1 [sx XSH 1] $yth
gpad XSH T 0 [expr {[dtop XSH] + 1.0}]
V12 [gx XSH 0] [expr {[dtop XSH] + 1.0}]
VW m3 [gx XSH 0] [expr {[dtop XSH] + 0.8}] [expr {($Y_VDD1+$Y_VDD2)/2.+0.2}]
V12 [gx XSH 0] [expr {($Y_VDD1+$Y_VDD2)/2.}]
HW m2 $yth [expr {[sx XS2 1]-0.16}] [expr {max([sx XH 1], [sx XSH 1])+0.16}]

# ==========================================================================================
# Channel tracks (metal2)
HW m2 $TR(d1) [expr {$X_D1-0.2}] [expr {[gx XP2 1]+0.16}]
HW m2 $TR(d2) [expr {$X_D2-0.2}] [expr {[gx XP2 0]+0.16}]
V2 $X_D1 $TR(d1)
V2 $X_D2 $TR(d2)
HW m2 $TR(s2) [expr {$x_i1-0.16}] [expr {$X_S2+0.2}]
HW m2 $TR(out) [expr {$x_i2-0.16}] [expr {$XO(out)+0.2}]
HW m2 $TR(hh) [expr {[gx XH 0]-0.16}] [expr {$XO(hh)+0.2}]
HW m2 $TR(outb) [expr {[gx XH 1]-0.16}] [expr {$XO(outb)+0.2}]
# d1 and d2 columns from the pair up to the channel
VW m3 $X_D1 [expr {$Y_ROW(0) + 2.3}] [expr {$Y_LOAD - $ld_w/2. - 0.12}]
VW m3 $X_D2 [expr {$Y_ROW(0) - 2.7}] [expr {$Y_LOAD - $ld_w/2. + 1.2}]
# vdd to the deep n-well ring
VW m3 $xc [expr {$y_ntap-0.2}] [expr {($Y_VDD1+$Y_VDD2)/2.+0.2}]
V12 $xc $y_ntap
V12 $xc [expr {($Y_VDD1+$Y_VDD2)/2.}]

# ==========================================================================================
select top cell
puts "comparator: [format %.2f $WIDTH] x [format %.2f $HEIGHT] um"
file mkdir [file dirname $OUT]
gds write $OUT
if {![info exists ::no_quit]} { quit -noprompt }
