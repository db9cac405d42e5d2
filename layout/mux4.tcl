# mux4: main-tap 4:1 CML multiplexer, drawn from the PDK's device generators

drc off
load mux4

# Geometry helpers (um, snapped to the 5 nm grid)
proc um {value} {format %.3fum [expr {round($value * 200.0) / 200.0}]}
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc hwire {layer x0 x1 y width} {rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]}
proc vwire {layer x y0 y1 width} {rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1}
proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc via1 {x y} {
    square m1 $x $y 0.18
    square m2 $x $y 0.18
    square v1 $x $y 0.13
}
proc via2 {x y} {
    square m2 $x $y 0.19
    square m3 $x $y 0.19
    square v2 $x $y 0.14
}
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# One generated cell per device size, placed by its origin
proc device {type args} {
    set parameters [sky130::${type}_defaults]
    dict set parameters guard 0
    foreach {key value} $args {dict set parameters $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$type scratch {*}$parameters
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Gate contacts in one row on one side. Below L = 0.26 um the generator
# alternates them top and bottom, so we turn that off (min_allc 0) and fill
# the 0.15 um gaps between its poly and li pads here. The metal grows outward
# and, by left or right, sideways to take a via.
proc gatebar {x y fingers side {left 0} {right 0}} {
    set half [expr {($fingers - 1) * 0.24 + 0.165}]
    set s [expr {$side eq "top" ? 1 : -1}]
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    rect li [expr {$x - $half}] [expr {$y - 0.085}] [expr {$x + $half}] [expr {$y + 0.085}]
    set inner [expr {$y - $s * 0.115}]
    set outer [expr {$y + $s * 0.28}]
    rect m1 [expr {$x - $half + 0.02 - $left}] [expr {min($inner, $outer)}] \
        [expr {$x + $half - 0.02 + $right}] [expr {max($inner, $outer)}]
}

# Horizontal m2 strap joining device columns
proc strap {y args} {
    set xs [lsort -real $args]
    hwire m2 [expr {[lindex $xs 0] - 0.18}] [expr {[lindex $xs end] + 0.18}] $y 0.36
    foreach x $xs {via1 $x $y}
}

# Tap row
proc tap {kind x0 x1 y0 y1} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set yc [expr {($y0 + $y1) / 2.0}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.3}] [expr {$yc - 0.085}] [expr {$x1 - 0.3}] [expr {$yc + 0.085}]
    rect li [expr {$x0 + 0.15}] [expr {$yc - 0.165}] [expr {$x1 - 0.15}] [expr {$yc + 0.165}]
    rect mcon [expr {$x0 + 0.3}] [expr {$yc - 0.085}] [expr {$x1 - 0.3}] [expr {$yc + 0.085}]
}

# Devices
set nlvt sky130_fd_pr__nfet_01v8_lvt
set data [device $nlvt w 6.0 nf 4 l 0.15 topc 1 botc 0 min_allc 0]
set opening [device $nlvt w 6.0 nf 3 l 0.15 topc 0 botc 1 min_allc 0]
set closing [device $nlvt w 6.0 nf 3 l 0.15 topc 1 botc 0 min_allc 0]
set n1 [device sky130_fd_pr__nfet_01v8 w 1.5 nf 1 l 0.15 topc 0 botc 1]
set p1 [device sky130_fd_pr__pfet_01v8 w 3.0 nf 1 l 0.15 topc 1 botc 0]
set n2 [device sky130_fd_pr__nfet_01v8 w 3.0 nf 2 l 0.15 topc 0 botc 1 min_allc 0]
set p2 [device sky130_fd_pr__pfet_01v8 w 6.0 nf 2 l 0.15 topc 1 botc 0 min_allc 0]
set load [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 3.0]

# Floorplan: four columns at 8 um pitch, rows from the bottom edge up.
# The right-hand spines sit 1.9 um further out than the left ones, so the
# outermost clock wires (B0's stub, B3's riser) are 3.65 um from their spine.
set pitch 8.0
set left -3.5
set right [expr {3 * $pitch + 3.5}]
set vssx [list -5.0 [expr {3 * $pitch + 6.9}]]
set vddx [list -6.5 [expr {3 * $pitch + 8.4}]]
set edge0 -7.0
set edge1 [expr {3 * $pitch + 8.9}]
set phases {ck0 ck90 ck180 ck270}

set yntap 1.2
set yp1 6.78
set yp2 5.28
set yn1 11.585
set yn2 12.335
set yin 9.9
set yinner 9.0
set yptap 14.9
set yitail 16.1
set ybottom 20.155
set ychannel [expr {$ybottom + 4.05}]
set ytop [expr {$ychannel + 5.6 + 0.15 + 0.5 + 3.40}]
set yguard [expr {$ytop + 3.155 + 0.9}]
set ydata [expr {$yguard + 0.9 + 3.155}]
set yout_n [expr {$ydata + 4.2}]
set yout_p [expr {$ydata + 5.3}]
set yload [expr {$ydata + 9.98}]
set yvdd [expr {$yload + 4.7}]
set yedge [expr {$yload + 5.6}]
proc track {i} {expr {$::ychannel + 0.7 * $i}}

# Branch columns, translated copies. W2-W1 sets B1 and B3 against B0 and
# B2, and each pair holds one outer and one inner column.
proc branch {k} {
    global data opening closing pitch ydata ytop ybottom yout_n yout_p yitail yedge
    set cx [expr {$k * $pitch}]
    set xp [expr {$cx - 1.6}]
    set xn [expr {$cx + 1.6}]

    # Data pair, drains on the two inner columns to keep the outputs light
    place $data dp$k $xp $ydata
    place $data dn$k $xn $ydata
    gatebar $xp [expr {$ydata + 3.12}] 4 top
    gatebar $xn [expr {$ydata + 3.12}] 4 top
    strap [expr {$ydata + 2.0}] [expr {$xp - 0.48}] [expr {$xp + 0.48}]
    strap [expr {$ydata + 2.0}] [expr {$xn - 0.48}] [expr {$xn + 0.48}]
    strap [expr {$ydata - 2.0}] {*}[lmap dx {-0.96 0 0.96} {expr {$xp + $dx}}] {*}[lmap dx {-0.96 0 0.96} {expr {$xn + $dx}}]

    # Drain risers, mirrored about the column centre
    via2 [expr {$xp - 0.48}] [expr {$ydata + 2.0}]
    vwire m3 [expr {$xp - 0.48}] [expr {$ydata + 2.0}] $yout_n 0.3
    via2 [expr {$xp - 0.48}] $yout_n
    via2 [expr {$xn + 0.48}] [expr {$ydata + 2.0}]
    vwire m3 [expr {$xn + 0.48}] [expr {$ydata + 2.0}] $yout_p 0.3
    via2 [expr {$xn + 0.48}] $yout_p

    # Data inputs straight down from the top edge
    foreach x [list [expr {$xp + 0.24}] [expr {$xn - 0.24}]] {
        stack $x [expr {$ydata + 3.2}]
        vwire m3 $x [expr {$ydata + 3.2}] $yedge 0.3
    }

    # Opening switch under the pair, gate row facing the channel
    vwire m2 $cx [expr {$ydata - 2.0}] [expr {$ytop + 2.0}] 0.36
    place $opening top$k $cx $ytop
    gatebar $cx [expr {$ytop - 3.12}] 3 bottom 0.28 0
    strap [expr {$ytop + 2.0}] [expr {$cx - 0.72}] [expr {$cx + 0.24}]
    strap [expr {$ytop - 2.0}] [expr {$cx - 0.24}] [expr {$cx + 0.72}]

    # Middle node across the channel on m3, between the two clock stubs
    via2 $cx [expr {$ytop - 2.0}]
    vwire m3 $cx [expr {$ybottom + 2.0}] [expr {$ytop - 2.0}] 0.3
    via2 $cx [expr {$ybottom + 2.0}]

    # Closing switch, gate row facing the channel, short link to the tail rail
    place $closing bot$k $cx $ybottom
    gatebar $cx [expr {$ybottom + 3.12}] 3 top 0 0.28
    strap [expr {$ybottom + 2.0}] [expr {$cx - 0.72}] [expr {$cx + 0.24}]
    strap [expr {$ybottom - 2.0}] [expr {$cx - 0.24}] [expr {$cx + 0.72}]
    vwire m2 $cx $yitail [expr {$ybottom - 2.0}] 0.36
}

# Local clock buffer under its own column: inverter P3/N1.5, then P12/N6
proc buffer {k} {
    global n1 p1 n2 p2 pitch yp1 yp2 yn1 yn2 yin yinner yntap yptap
    set cx [expr {$k * $pitch}]
    set xa [expr {$cx - 1.5}]
    set xb [expr {$cx + 1.0}]
    place $n1 na$k $xa $yn1
    place $p1 pa$k $xa $yp1
    place $n2 nb$k $xb $yn2
    place $p2 pb$k $xb $yp2

    # Gates joined across the well edge
    rect m1 [expr {$xa - 0.145}] 8.305 [expr {$xa + 0.145}] 10.83
    gatebar $xb 10.715 2 bottom 0.7 0
    gatebar $xb 8.42 2 top 0.7 0
    rect m1 [expr {$xb - 0.72}] 8.305 [expr {$xb - 0.36}] 10.83

    # Input from the bottom edge
    vwire m3 [expr {$cx - 3.0}] 0 $yin 0.3
    stack [expr {$cx - 3.0}] $yin
    hwire m1 [expr {$cx - 3.18}] $xa $yin 0.3

    # First stage output
    via1 [expr {$xa - 0.22}] 11.25
    via1 [expr {$xa - 0.22}] 7.7
    vwire m2 [expr {$xa - 0.22}] 7.7 11.25 0.36
    hwire m2 [expr {$xa - 0.22}] [expr {$xb - 0.54}] $yinner 0.36
    via1 [expr {$xb - 0.54}] $yinner

    # Second stage output on the middle column, to the riser
    via1 $xb 11.3
    via1 $xb 7.7
    vwire m2 $xb 7.7 11.3 0.36
    hwire m2 $xb [expr {$cx + 2.6}] $yinner 0.36
    via2 [expr {$cx + 2.6}] $yinner

    # Sources to the tap rows
    vwire m1 [expr {$xa + 0.22}] 12.4 [expr {$yptap - 0.3}] 0.23
    foreach dx {-0.48 0.48} {vwire m1 [expr {$xb + $dx}] 13.9 [expr {$yptap - 0.3}] 0.23}
    vwire m1 [expr {$xa + 0.22}] [expr {$yntap + 0.3}] 5.2 0.23
    foreach dx {-0.48 0.48} {vwire m1 [expr {$xb + $dx}] [expr {$yntap + 0.3}] 2.2 0.23}
}

foreach k {0 1 2 3} {
    branch $k
    buffer $k
}

# Clock channel, tracks ck0 to ck270 from the bottom with a vss shield on
# each side. A clock meets the opening switch of its own branch (stub up)
# and the closing switch of the next one (stub down, ck270 wrapping to B0).
# The two stubs add up to the gap between the gate rows, so every clock has
# the same wire length and crosses the same lines.
for {set i 0} {$i <= 8} {incr i 2} {
    hwire m2 [expr {[lindex $vssx 0] - 0.5}] [expr {[lindex $vssx 1] + 0.5}] [track $i] 0.3
    foreach x $vssx {via2 $x [track $i]}
}
foreach k {0 1 2 3} {
    set y [track [expr {2 * $k + 1}]]
    set up [expr {$k * $pitch - 0.7}]
    set down [expr {(($k + 1) % 4) * $pitch + 0.7}]
    set riser [expr {$k * $pitch + 2.6}]
    hwire m2 $left $right $y 0.3

    vwire m3 $up $y [expr {$ytop - 3.2}] 0.3
    via2 $up $y
    stack $up [expr {$ytop - 3.2}]

    vwire m3 $down [expr {$ybottom + 3.2}] $y 0.3
    via2 $down $y
    stack $down [expr {$ybottom + 3.2}]

    # Risers all run to the top shield, so they have one length
    vwire m3 $riser $yinner [expr {[track 8] + 0.15}] 0.3
    via2 $riser $y
}

# Rails
hwire m2 $left $right $yitail 0.6
hwire m2 $left $right $yout_n 0.6
hwire m2 $left $right $yout_p 0.6
hwire m2 $edge0 $edge1 $yvdd 1.0

# Loads between the data inputs, mirrored about the cell centre
foreach {name x rail} [list rn [expr {0.5 * $pitch}] $yout_n rp [expr {2.5 * $pitch}] $yout_p] {
    place $load $name $x $yload
    foreach dx {-0.8 0 0.8} {via1 [expr {$x + $dx}] [expr {$yload + 2.5}]}
    rect m2 [expr {$x - 1.0}] [expr {$yload + 2.3}] [expr {$x + 1.0}] $yvdd
    stack $x [expr {$yload - 2.5}]
    vwire m3 $x $rail [expr {$yload - 2.5}] 0.3
    via2 $x $rail
}

# Taps: substrate rows to vss only, the buffer well to vdd
set tap0 [expr {$left - 1.1}]
set tap1 [expr {$right + 1.1}]
tap p $tap0 $tap1 [expr {$yptap - 0.3}] [expr {$yptap + 0.3}]
tap p $tap0 $tap1 [expr {$yguard - 0.3}] [expr {$yguard + 0.3}]
tap n $tap0 $tap1 [expr {$yntap - 0.3}] [expr {$yntap + 0.3}]
rect nwell [expr {$tap0 - 0.2}] 0.5 [expr {$tap1 + 0.2}] 8.6
foreach y [list $yptap $yguard] {hwire m1 [expr {[lindex $vssx 0] - 0.5}] [expr {[lindex $vssx 1] + 0.5}] $y 0.6}
hwire m1 $edge0 $edge1 $yntap 0.6

# Supply spines on both sides
foreach x $vssx {
    vwire m3 $x [expr {$yptap - 0.3}] [expr {$yguard + 0.3}] 1.0
    stack $x $yptap
    stack $x $yguard
}
foreach x $vddx {
    vwire m3 $x [expr {$yntap - 0.3}] [expr {$yvdd + 0.5}] 1.0
    stack $x $yntap
    via2 $x $yvdd
}

# Ports: clocks on the bottom edge, data on the top, outputs and tail on the right
proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}
foreach k {0 1 2 3} {
    set cx [expr {$k * $pitch}]
    pin "d_p\[$k\]" m3 [expr {$cx - 1.36}] [expr {$yedge - 0.2}]
    pin "d_n\[$k\]" m3 [expr {$cx + 1.36}] [expr {$yedge - 0.2}]
    pin [lindex $phases $k] m3 [expr {$cx - 3.0}] 0.2
}
pin out_p m2 [expr {$right - 0.3}] $yout_p
pin out_n m2 [expr {$right - 0.3}] $yout_n
pin itail m2 [expr {$right - 0.3}] $yitail
pin vdd m2 [expr {1.5 * $pitch}] $yvdd
pin vss m3 [lindex $vssx 0] [expr {($yptap + $yguard) / 2.0}]

select top cell
file mkdir build/layout
gds write build/layout/mux4.gds
quit -noprompt
