# mux4: main-tap 4:1 CML multiplexer, drawn from the PDK's device generators

drc off
load mux4

# Device sizes: finger width (um) and finger count, all at L 0.15
array set width   {pair 5.0 switch 6.0 p1 6.0 n1 3.0 p2 6.0 n2 7.0}
array set fingers {pair 4   switch 6   p1 1   n1 1   p2 4   n2 2}
set load_length 3.0

# Geometry helpers (um, snapped to the 5 nm grid)
proc um {value} {format %.3fum [expr {round($value * 200.0) / 200.0}]}
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc hwire {layer x0 x1 y width} {rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]}
proc vwire {layer x y0 y1 width} {rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1}
proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}
proc shift {xs dx} {lmap x $xs {expr {$x + $dx}}}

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

# One generated cell per device size, placed by its origin. The generator
# names a cell by a short hash of its parameter values, and two of our sizes
# can hash alike and be drawn into one cell, so each is renamed after we make it.
proc device {name type args} {
    set parameters [sky130::${type}_defaults]
    dict set parameters guard 0
    foreach {key value} $args {dict set parameters $key $value}
    box values 0 0 0 0
    magic::gencell sky130::$type scratch {*}$parameters
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    cellname rename $cell mux4_$name
    return mux4_$name
}
proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# The generator centres a device on its bounding box, gate contacts included,
# so the diffusion sits off the origin, away from the gate row: 0.155 um for
# an nfet and 0.18 um for a pfet. The gate row's centre lies 0.275 um (nfet)
# or 0.32 um (pfet) past the diffusion edge.
proc diffusion_edge {kind} {expr {$kind eq "p" ? 0.18 : 0.155}}
proc gate_reach {kind} {expr {$kind eq "p" ? 0.32 : 0.275}}

# Source and drain columns about the device origin, from the left. Even
# columns take the outer ends, so they are the sources of the buffers.
proc columns {fingers} {
    if {$fingers == 1} {return {-0.22 0.22}}
    set xs {}
    for {set i 0} {$i <= $fingers} {incr i} {lappend xs [expr {($i - $fingers / 2.0) * 0.48}]}
    return $xs
}
proc even {fingers} {
    set xs {}
    foreach {x skip} [columns $fingers] {lappend xs $x}
    return $xs
}
proc odd {fingers} {
    set xs {}
    foreach {skip x} [columns $fingers] {if {$x ne ""} {lappend xs $x}}
    return $xs
}
proc gate_half {fingers} {expr {($fingers - 1) * 0.24 + 0.165}}

# Gate contacts in one row on one side. Below L = 0.26 um the generator
# alternates them top and bottom, so we turn that off (min_allc 0) and fill
# the 0.15 um gaps between its poly and li pads here. The metal grows outward
# and, by left or right, sideways to take a via.
proc gatebar {x y fingers side {left 0} {right 0}} {
    set half [gate_half $fingers]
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
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
proc size {name} {
    global width fingers
    list w $width($name) nf $fingers($name) l 0.15
}
set data [device pair $nlvt {*}[size pair] topc 1 botc 0 min_allc 0]
set opening [device opening $nlvt {*}[size switch] topc 0 botc 1 min_allc 0]
set closing [device closing $nlvt {*}[size switch] topc 1 botc 0 min_allc 0]
set n1 [device n1 $nfet {*}[size n1] topc 0 botc 1 min_allc 0]
set p1 [device p1 $pfet {*}[size p1] topc 1 botc 0 min_allc 0]
set n2 [device n2 $nfet {*}[size n2] topc 0 botc 1 min_allc 0]
set p2 [device p2 $pfet {*}[size p2] topc 1 botc 0 min_allc 0]
set load [device load sky130_fd_pr__res_high_po_2p85 w 2.85 l $load_length]

# Column pitch: 8 um unless the data pairs need more
set pair_offset [expr {$fingers(pair) * 0.24 + 0.64}]
set pair_span [expr {2.0 * ($pair_offset + $fingers(pair) * 0.24 + 0.145)}]
set pitch [expr {max(8.0, ceil(2.0 * ($pair_span + 2.4)) / 2.0)}]

# Clock wires on m3 relative to each column centre: the stub to the opening
# switch, the stub to the closing switch and the buffer's riser
set xup -0.7
set xdown 0.7
set xriser 2.6

# Spines sit 4.3 um from the outermost clock wires, B0's stub on the left and
# B3's riser on the right, so both see the same coupling to vss.
set left -3.5
set right [expr {3 * $pitch + 3.5}]
set vssx [list [expr {$xup - 4.3}] [expr {3 * $pitch + $xriser + 4.3}]]
set vddx [list [expr {[lindex $vssx 0] - 1.5}] [expr {[lindex $vssx 1] + 1.5}]]
set edge0 [expr {[lindex $vddx 0] - 0.5}]
set edge1 [expr {[lindex $vddx 1] + 0.5}]
set phases {ck0 ck90 ck180 ck270}

# Rows from the bottom edge up. The buffers' pfets are aligned at their top
# diffusion edge and their nfets at the bottom one, with the gate rows facing
# each other across the well edge.
set yntap 1.2
set ptop [expr {$yntap + 0.9 + max($width(p1), $width(p2))}]
set nbottom [expr {$ptop + 2.89}]
set yinner [expr {$ptop + 0.9}]
set yin [expr {$ptop + 1.8}]
set ntop [expr {$nbottom + max($width(n1), $width(n2))}]
set yptap [expr {$ntop + 0.91}]
set yitail [expr {$yptap + 1.2}]

set ybottom [expr {$yitail + 0.9 + $width(switch) / 2.0 + 0.155}]
set yclose_gate [expr {$ybottom + $width(switch) / 2.0 + 0.12}]
set ychannel [expr {$yclose_gate + 0.93}]
proc track {i} {expr {$::ychannel + 0.7 * $i}}
set ytop [expr {[track 8] + 0.65 + $width(switch) / 2.0 + 0.4}]
set yopen_gate [expr {$ytop - $width(switch) / 2.0 - 0.12}]
set yguard [expr {$ytop + $width(switch) / 2.0 + 1.055}]

set ydata [expr {$yguard + 0.9 + $width(pair) / 2.0 + 0.155}]
set ydata_gate [expr {$ydata + $width(pair) / 2.0 + 0.12}]
set yout_n [expr {$ydata + $width(pair) / 2.0 + 1.2}]
set yout_p [expr {$yout_n + 1.1}]
set load_contact [expr {$load_length / 2.0 + 1.0}]
set yload [expr {$yout_p + 0.9 + $load_length / 2.0 + 2.28}]
set yvdd [expr {$yload + $load_length / 2.0 + 3.2}]
set yedge [expr {$yvdd + 0.9}]

# Strap rows inside a device, about 1 um in from its finger ends
set switch_strap [expr {$width(switch) / 2.0 - 1.0}]
set pair_strap [expr {$width(pair) / 2.0 - 1.0}]

# Branch columns, translated copies. W2-W1 sets B1 and B3 against B0 and
# B2, and each pair holds one outer and one inner column.
proc branch {k} {
    global data opening closing pitch fingers pair_offset pair_strap switch_strap inputs
    global ydata ydata_gate ytop yopen_gate ybottom yclose_gate yout_n yout_p yitail yedge
    set cx [expr {$k * $pitch}]
    set xp [expr {$cx - $pair_offset}]
    set xn [expr {$cx + $pair_offset}]
    set top [expr {$ydata + $pair_strap}]
    set bottom [expr {$ydata - $pair_strap}]

    # Data pair, drains on the inner columns to keep the outputs light
    place $data dp$k $xp $ydata
    place $data dn$k $xn $ydata
    gatebar $xp $ydata_gate $fingers(pair) top
    gatebar $xn $ydata_gate $fingers(pair) top
    set drains [odd $fingers(pair)]
    strap $top {*}[shift $drains $xp]
    strap $top {*}[shift $drains $xn]
    set sources [even $fingers(pair)]
    strap $bottom {*}[shift $sources $xp] {*}[shift $sources $xn]

    # Drain risers, mirrored about the column centre
    set riser_n [expr {$xp + [lindex $drains 0]}]
    set riser_p [expr {$xn + [lindex $drains end]}]
    via2 $riser_n $top
    vwire m3 $riser_n $top $yout_n 0.3
    via2 $riser_n $yout_n
    via2 $riser_p $top
    vwire m3 $riser_p $top $yout_p 0.3
    via2 $riser_p $yout_p

    # Data inputs straight down from the top edge, clear of the risers
    set inputs($k) [list [expr {$riser_n + 0.72}] [expr {$riser_p - 0.72}]]
    foreach x $inputs($k) {
        stack $x [expr {$ydata_gate + 0.08}]
        vwire m3 $x [expr {$ydata_gate + 0.08}] $yedge 0.3
    }

    # Opening switch under the pair, gate row facing the channel
    set reach [expr {max(0.0, 0.92 - [gate_half $fingers(switch)])}]
    vwire m2 $cx $bottom [expr {$ytop + $switch_strap}] 0.36
    place $opening top$k $cx $ytop
    gatebar $cx $yopen_gate $fingers(switch) bottom $reach 0
    strap [expr {$ytop + $switch_strap}] {*}[shift [even $fingers(switch)] $cx]
    strap [expr {$ytop - $switch_strap}] {*}[shift [odd $fingers(switch)] $cx]

    # Middle node across the channel on m3, between the two clock stubs
    via2 $cx [expr {$ytop - $switch_strap}]
    vwire m3 $cx [expr {$ybottom + $switch_strap}] [expr {$ytop - $switch_strap}] 0.3
    via2 $cx [expr {$ybottom + $switch_strap}]

    # Closing switch, gate row facing the channel, short link to the tail rail
    place $closing bot$k $cx $ybottom
    gatebar $cx $yclose_gate $fingers(switch) top 0 $reach
    strap [expr {$ybottom + $switch_strap}] {*}[shift [even $fingers(switch)] $cx]
    strap [expr {$ybottom - $switch_strap}] {*}[shift [odd $fingers(switch)] $cx]
    vwire m2 $cx $yitail [expr {$ybottom - $switch_strap}] 0.36
}

# Local clock buffer under its own column, two inverters side by side
proc buffer {k} {
    global p1 n1 p2 n2 width fingers pitch ptop nbottom yin yinner yntap yptap xriser
    set cx [expr {$k * $pitch}]
    set xa [expr {$cx - 1.5}]
    set reach1 [expr {max($fingers(p1), $fingers(n1)) * 0.24 + 0.6}]
    set reach2 [expr {max($fingers(p2), $fingers(n2)) * 0.24 + 0.6}]
    set xb [expr {max($cx + 1.0, $xa + $reach1 + $reach2)}]
    set yp [expr {$ptop - 0.4}]
    set yn [expr {$nbottom + 0.3}]
    set pgate [expr {$ptop + [gate_reach p]}]
    set ngate [expr {$nbottom - [gate_reach n]}]

    foreach {x p n label} [list $xa p1 n1 a $xb p2 n2 b] {
        place [set $p] p$label$k $x [expr {$ptop - $width($p) / 2.0 + [diffusion_edge p]}]
        place [set $n] n$label$k $x [expr {$nbottom + $width($n) / 2.0 - [diffusion_edge n]}]

        # Drains joined on m2 at the leftmost drain column
        set pd [shift [odd $fingers($p)] $x]
        set nd [shift [odd $fingers($n)] $x]
        set out($label) [lindex [lsort -real [concat $pd $nd]] 0]
        strap $yp {*}$pd
        strap $yn {*}$nd
        hwire m2 [expr {$out($label) - 0.18}] [expr {[lindex $pd 0] + 0.18}] $yp 0.36
        hwire m2 [expr {$out($label) - 0.18}] [expr {[lindex $nd 0] + 0.18}] $yn 0.36
        vwire m2 $out($label) $yp $yn 0.36

        # Sources to the tap rows
        foreach dx [even $fingers($p)] {
            vwire m1 [expr {$x + $dx}] [expr {$yntap + 0.3}] [expr {$ptop - $width($p) + 0.1}] 0.23
        }
        foreach dx [even $fingers($n)] {
            vwire m1 [expr {$x + $dx}] [expr {$nbottom + $width($n) - 0.09}] [expr {$yptap - 0.3}] 0.23
        }
    }

    # First stage gates joined across the well edge, input from the bottom edge
    gatebar $xa $pgate $fingers(p1) top
    gatebar $xa $ngate $fingers(n1) bottom
    rect m1 [expr {$xa - 0.145}] [expr {$pgate - 0.115}] [expr {$xa + 0.145}] [expr {$ngate + 0.115}]
    vwire m3 [expr {$cx - 3.0}] 0 $yin 0.3
    stack [expr {$cx - 3.0}] $yin
    hwire m1 [expr {$cx - 3.18}] $xa $yin 0.3

    # Second stage gates, joined left of its drains and fed by the first stage
    set join [expr {$out(b) - 0.54}]
    set reach_p [expr {max(0.0, $xb - [gate_half $fingers(p2)] + 0.02 - $join + 0.18)}]
    set reach_n [expr {max(0.0, $xb - [gate_half $fingers(n2)] + 0.02 - $join + 0.18)}]
    gatebar $xb $pgate $fingers(p2) top $reach_p 0
    gatebar $xb $ngate $fingers(n2) bottom $reach_n 0
    rect m1 [expr {$join - 0.18}] [expr {$pgate - 0.115}] [expr {$join + 0.18}] [expr {$ngate + 0.115}]
    hwire m2 $out(a) $join $yinner 0.36
    via1 $join $yinner

    # Second stage output to the riser
    set riser [expr {$cx + $xriser}]
    hwire m2 $out(b) $riser $yinner 0.36
    via2 $riser $yinner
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
set yup [expr {$yopen_gate - 0.08}]
set ydown [expr {$yclose_gate + 0.08}]
foreach k {0 1 2 3} {
    set y [track [expr {2 * $k + 1}]]
    set up [expr {$k * $pitch + $xup}]
    set down [expr {(($k + 1) % 4) * $pitch + $xdown}]
    set riser [expr {$k * $pitch + $xriser}]
    hwire m2 $left $right $y 0.3

    vwire m3 $up $y $yup 0.3
    via2 $up $y
    stack $up $yup

    vwire m3 $down $ydown $y 0.3
    via2 $down $y
    stack $down $ydown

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
    foreach dx {-0.8 0 0.8} {via1 [expr {$x + $dx}] [expr {$yload + $load_contact}]}
    rect m2 [expr {$x - 1.0}] [expr {$yload + $load_contact - 0.2}] [expr {$x + 1.0}] $yvdd
    stack $x [expr {$yload - $load_contact}]
    vwire m3 $x $rail [expr {$yload - $load_contact}] 0.3
    via2 $x $rail
}

# Taps: substrate rows to vss only, the buffer well to vdd
set tap0 [expr {$left - 1.1}]
set tap1 [expr {$right + 1.1}]
tap p $tap0 $tap1 [expr {$yptap - 0.3}] [expr {$yptap + 0.3}]
tap p $tap0 $tap1 [expr {$yguard - 0.3}] [expr {$yguard + 0.3}]
tap n $tap0 $tap1 [expr {$yntap - 0.3}] [expr {$yntap + 0.3}]
rect nwell [expr {$tap0 - 0.2}] 0.5 [expr {$tap1 + 0.2}] [expr {$ptop + 0.5}]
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
    pin "d_p\[$k\]" m3 [lindex $inputs($k) 0] [expr {$yedge - 0.2}]
    pin "d_n\[$k\]" m3 [lindex $inputs($k) 1] [expr {$yedge - 0.2}]
    pin [lindex $phases $k] m3 [expr {$k * $pitch - 3.0}] 0.2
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
