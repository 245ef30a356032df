# tia layout

set cell tia
cellname rename (UNNAMED) $cell
load $cell
units microns
snap internal

# transistor sizes: finger width, length, fingers (the pair and the mirror are drawn as two units each)
array set size {
    M1 {5 1 8}
    M2 {5 1 8}
    M3 {8 1 4}
    M4 {8 1 4}
    M5 {4 1 4}
    M6 {5 0.3 8}
    M7 {4 1 16}
    M8 {5 0.5 4}
    M9 {5 0.5 12}
}

# resistors: width, length, segments of the snake; capacitors: width, length
set rwidth 1
array set length {R1 {7 1} R2 {52 3} R3 {13 1} R4 {28 3} R5 {34 3}}
array set mim {C1 {19 19} C2 {29 29} C3 {29 19}}

# place a kit device with its own origin at x y
proc device {name gen x y args} {
    global cell
    box 0 0 0 0
    magic::gencell $gen $name {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    set local [box values]
    load $cell
    select cell $name
    move to [expr {$x + [lindex $local 0]}]um [expr {$y + [lindex $local 1]}]um
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# m1 to m2 via with its m1 landing
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# m2 to m3 via with both landings
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# m1 to m3 via stack
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# m3 to m4 via with both landings
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# give each net of a channel its track, 0.6 um apart from the lowest
proc channel {name ybase nets} {
    global y
    set k 0
    foreach net $nets {
        set y($name,$net) [expr {$ybase + 0.6 * $k}]
        incr k
    }
    return [expr {$ybase + 0.6 * ($k - 1)}]
}

# connect a terminal to its track with m1, and remember the track's reach
proc drop {channel net x y1} {
    global y reach
    set y2 $y($channel,$net)
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    via1 $x $y2
    lappend reach($channel,$net) $x
}

# m3 riser through the tracks named channel,net
proc riser {x keys {width 0.3}} {
    global y reach
    set ys {}
    foreach key $keys {
        via2 $x $y($key)
        lappend reach($key) $x
        lappend ys $y($key)
    }
    rect m3 [expr {$x - $width / 2}] [tcl::mathfunc::min {*}$ys] [expr {$x + $width / 2}] [tcl::mathfunc::max {*}$ys]
}

# Place one transistor unit from its left diffusion edge x, with its gate row at ygate
# above or below the diffusion, and return the right diffusion edge. The kit's generator
# centres its cell off the diffusion by d and puts the gate pads g beyond the diffusion.
proc unit {name type x ygate side w l nf} {
    global dev
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    if {$type eq "n"} {set d 0.155; set g 0.12} else {set d 0.18; set g 0.14}
    if {$side eq "below"} {
        set y0 [expr {$ygate + $w / 2.0 + $g}]
        set dev($name,edge) [expr {$ygate + $w + $g + $d}]
        set dev($name,near) [expr {$ygate + $g + $d}]
        set contacts {topc 0 botc 1}
    } else {
        set y0 [expr {$ygate - $w / 2.0 - $g}]
        set dev($name,edge) [expr {$ygate - $w - $g - $d}]
        set dev($name,near) [expr {$ygate - $g - $d}]
        set contacts {topc 1 botc 0}
    }
    set x0 [expr {$x + $width / 2.0}]
    device $name sky130::sky130_fd_pr__${type}fet_01v8 $x0 $y0 w $w l $l nf $nf guard 0 {*}$contacts
    set dev($name,cols) {}
    set dev($name,gates) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend dev($name,cols) [expr {$x0 + ($k - $nf / 2.0) * $pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend dev($name,gates) [expr {$x0 + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set dev($name,gate) $ygate
    set dev($name,l) $l
    set dev($name,x) $x0
    return [expr {$x + $width}]
}

# drop the columns of a unit to their tracks, sources on the even columns
proc sd {name channel drain source} {
    global dev
    set k 0
    foreach x $dev($name,cols) {
        if {$k % 2} {set net $drain} else {set net $source}
        drop $channel $net $x $dev($name,edge)
        incr k
    }
}

# join the gate pads of a unit with an m1 bar
proc bar {name} {
    global dev
    set half [expr {$dev($name,l) / 2.0 - 0.02}]
    set yg $dev($name,gate)
    rect m1 [expr {[lindex $dev($name,gates) 0] - $half}] [expr {$yg - 0.115}] \
        [expr {[lindex $dev($name,gates) end] + $half}] [expr {$yg + 0.115}]
}

# gate bar with one stub to the gate track
proc gate {name channel net} {
    global dev
    bar $name
    drop $channel $net $dev($name,x) $dev($name,gate)
}

# short a dummy's columns to its gate pads
proc tie {name} {
    global dev
    set yg $dev($name,gate)
    set yn $dev($name,near)
    if {$yg > $yn} {
        set y1 [expr {$yn - 0.1}]
        set y2 [expr {$yg + 0.115}]
    } else {
        set y1 [expr {$yg - 0.115}]
        set y2 [expr {$yn + 0.1}]
    }
    rect m1 [expr {[lindex $dev($name,cols) 0] - 0.115}] $y1 [expr {[lindex $dev($name,cols) end] + 0.115}] $y2
}

# Segment length of a snake. The generator shortens the bent segments, and extraction
# then gives nx * l - 0.52 * nx + 1.72, but only for l on a 10 nm grid.
proc segment {total nx} {
    if {$nx == 1} {return $total}
    return [expr {round(($total + 0.52 * $nx - 1.72) / $nx * 100) / 100.0}]
}

# return half the height of a resistor
proc extent {total nx} {
    set l [segment $total $nx]
    return [expr {$nx == 1 ? $l / 2.0 + 2.08 : $l / 2.0 + 2.68}]
}

# Place a res_high_po with an odd number of segments at its centre x y, and return its
# two ends, the lower left one first. The kit's generators stop at their own widths, so
# the 0.69 um one is given a wider limit.
proc resistor {name x y total nx} {
    global rwidth
    set l [segment $total $nx]
    set reach [extent $total $nx]
    if {$nx == 1} {
        set inner [expr {$l / 2.0 - 0.08}]
    } else {
        set inner [expr {$l / 2.0 + 0.52}]
    }
    device $name sky130::sky130_fd_pr__res_high_po_0p69 $x $y \
        w $rwidth wmax $rwidth l $l nx $nx snake [expr {$nx > 1}] guard 0
    set span [expr {($nx - 1) / 2.0 * ($rwidth + 0.48)}]
    set half [expr {$rwidth / 2.0}]
    set ends {}
    foreach {sx sy} [list [expr {-$span}] -1 $span 1] {
        set xe [expr {$x + $sx}]
        set y1 [expr {$y + $sy * $inner}]
        set y2 [expr {$y + $sy * $reach}]
        rect m1 [expr {$xe - $half}] [expr {min($y1, $y2)}] [expr {$xe + $half}] [expr {max($y1, $y2)}]
        if {$nx > 1} {
            rect mcon [expr {$xe - $half + 0.15}] [expr {min($y1, $y2) + 0.15}] [expr {$xe + $half - 0.15}] [expr {max($y1, $y2) - 0.15}]
        }
        lappend ends [list $xe [expr {($y1 + $y2) / 2.0}]]
    }
    return $ends
}

# place a MIM capacitor by its centre
proc capacitor {name x y w l} {
    device $name sky130::sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
}

# stack the rows and channels from the bottom
set yvss 0.0
set ybase [channel base 1.2 {vbn vgn}]
set gtail [expr {$ybase + 0.7}]
set wtail [tcl::mathfunc::max [lindex $size(M5) 0] [lindex $size(M7) 0] [lindex $size(M8) 0]]
set etail [expr {$gtail + $wtail + 0.275}]
set ylow [channel low [expr {$etail + 0.55}] {out tail vss clampd clampn vcm inm}]
set gpair [expr {$ylow + 0.6}]
set epair [expr {$gpair + [lindex $size(M1) 0] + 0.275}]
set ymid [channel mid [expr {$epair + 0.55}] {tail d1n d2n d1p d2p clampd clampp out vdd}]
set eptop [expr {$ymid + 0.55}]
set wp [tcl::mathfunc::max [lindex $size(M3) 0] [lindex $size(M6) 0] [lindex $size(M9) 0]]
set ytop [channel top [expr {$eptop + $wp + 0.32 + 0.6}] {d1g d2g vgp}]
set yvdd [expr {$ytop + 0.9}]

# reserve the left columns for the supply ties and the d2, d1 and tail risers
set xtie 0.4
set xriser(d2) 1.2
set xriser(d1) 2.0
set xriser(tail) 2.8
set xcore 3.6
set gap 0.6

# place the PMOS row: dummy, mirror M3 M4 M4 M3, dummy, then the output device M6
lassign $size(M3) w l nf
set x $xcore
set x [unit DP1 p $x [expr {$eptop + $w + 0.32}] above $w $l 1]
set prow {M3a M4a M4b M3b}
foreach name $prow {
    set x [unit $name p [expr {$x + $gap}] [expr {$eptop + $w + 0.32}] above $w $l [expr {$nf / 2}]]
}
set x [unit DP2 p [expr {$x + $gap}] [expr {$eptop + $w + 0.32}] above $w $l 1]
# M6 is drawn as single-finger units in parallel, each contacted above, because at L = 0.25
# the generator staggered the gate contacts of neighbouring fingers to both sides.
lassign $size(M6) w l nf
set m6units {}
for {set k 0} {$k < $nf} {incr k} {
    set name M6[string index abcdefgh $k]
    set x [unit $name p [expr {$x + $gap}] [expr {$eptop + $w + 0.32}] above $w $l 1]
    lappend m6units $name
}
set xpright $x

# place the pair row: dummy, M1 M2 M2 M1, dummy
lassign $size(M1) w l nf
set x $xcore
set x [unit DN1 n $x $gpair below $w $l 1]
set pair {M1a M2a M2b M1b}
foreach name $pair {
    set x [unit $name n [expr {$x + $gap}] $gpair below $w $l [expr {$nf / 2}]]
}
set x [unit DN2 n [expr {$x + $gap}] $gpair below $w $l 1]
set xnright $x

# place the tail row: M5 under the pair, M7 under M6
lassign $size(M5) w l nf
set x5 [expr {($xcore + $xnright) / 2.0 - ($nf * ($l + 0.29) + 0.29) / 2.0}]
set x [unit M5 n $x5 $gtail below $w $l $nf]
lassign $size(M7) w l nf
set x7 [expr {max($x + 1.0, $xpright - ($nf * ($l + 0.29) + 0.29))}]
set x [unit M7 n $x7 $gtail below $w $l $nf]
set xcoreright [expr {max($x, $xpright)}]

# leave room for the output riser, then place the clamps apart from the pair
set xout [expr {$xcoreright + 1.2}]
set xclamp [expr {$xout + 1.2}]
lassign $size(M9) w l nf
set x9 [unit M9 p $xclamp [expr {$eptop + $w + 0.32}] above $w $l $nf]
lassign $size(M8) w l nf
set x8 [unit M8 n $xclamp $gtail below $w $l $nf]

# place C1, R1, R4, R3, R2 and R5 in a strip under the vss rail, R5 right of the clamps
set ystrip -1.2
lassign $mim(C1) w l
set xc1 [expr {$xcore + $w / 2.0 + 0.93}]
capacitor C1 $xc1 [expr {$ystrip - $l / 2.0 - 0.2}] $w $l
set x [expr {$xc1 + $w / 2.0 + 0.93 + 1.2 - 2.5}]
set ybottom $ystrip
foreach name {R1 R4 R3 R2 R5} {
    lassign $length($name) total nx
    set span [expr {($nx - 1) / 2.0 * ($rwidth + 0.48)}]
    set x [expr {$x + 2.5 + $span}]
    if {$name eq "R5"} {set x [expr {max($x, $x9 + 0.8 + $span)}]}
    set half [extent $total $nx]
    set ends($name) [resistor $name $x [expr {$ystrip - $half}] $total $nx]
    set ybottom [expr {min($ybottom, $ystrip - 2 * $half)}]
    set x [expr {$x + $span}]
}
set xriser(clampn) [lindex $ends(R4) 1 0]
set xriser(clampp) [lindex $ends(R3) 1 0]
set xriser(clampd) [lindex $ends(R5) 0 0]
set xsum [lindex $ends(R5) 1 0]

# wire the mirror, the output device and the upper clamp
foreach name $prow {
    sd $name mid [expr {[string match M3* $name] ? "d1p" : "d2p"}] vdd
    bar $name
}
rect m1 [lindex $dev(M3a,gates) 0] [expr {$dev(M3a,gate) - 0.115}] [lindex $dev(M3b,gates) end] [expr {$dev(M3a,gate) + 0.115}]
drop top d1g [expr {($dev(M4a,x) + $dev(M4b,x)) / 2.0}] $dev(M4a,gate)
foreach name $m6units {
    sd $name mid out vdd
    gate $name top d2g
}
sd M9 mid clampd clampp
gate M9 top vgp

# wire the pair, the tail row and the lower clamp
foreach name $pair {
    if {[string match M1* $name]} {
        sd $name mid d1n tail
        gate $name low inm
    } else {
        sd $name mid d2n tail
        gate $name low vcm
    }
}
sd M5 low tail vss
gate M5 base vbn
sd M7 low out vss
gate M7 base vbn
sd M8 low clampd clampn
gate M8 base vgn

# tie the n dummies to the vss track and the p dummies to the vdd rail
foreach name {DN1 DN2} {
    tie $name
    drop low vss $dev($name,x) $dev($name,gate)
}
foreach name {DP1 DP2} {
    tie $name
    rect m1 [expr {$dev($name,x) - 0.115}] $dev($name,gate) [expr {$dev($name,x) + 0.115}] $yvdd
}

# join the channels
riser $xriser(d1) {mid,d1n mid,d1p top,d1g}
riser $xriser(d2) {mid,d2n mid,d2p top,d2g}
riser $xriser(tail) {low,tail mid,tail}
riser $xout {low,out mid,out} 0.8
riser $xriser(clampd) {low,clampd mid,clampd}

# run the out bus under the strip, and a second vss rail under that
set ybus [channel strip [expr {$ybottom - 0.5}] {out}]
set yvss2 [expr {$ybus - 1.2}]
foreach name {R1 R4 R3 R2} {
    lassign [lindex $ends($name) 0] xe ye
    drop strip out $xe $ye
}
lappend reach(strip,out) $xout

# bring the clamp sources and out up from the strip
set y(strip,clampn) [lindex $ends(R4) 1 1]
set y(strip,clampp) [lindex $ends(R3) 1 1]
foreach net {clampn clampp} track {low mid} {
    stack $xriser($net) $y(strip,$net)
    riser $xriser($net) [list $track,$net]
    rect m3 [expr {$xriser($net) - 0.15}] $y(strip,$net) [expr {$xriser($net) + 0.15}] $y($track,$net)
}
via2 $xout $ybus
rect m3 [expr {$xout - 0.4}] $ybus [expr {$xout + 0.4}] $y(low,out)

# connect C1 to d2 and to the zero end of R1
lassign $mim(C1) w l
set yc1 [expr {$ystrip - $l / 2.0 - 0.2}]
lassign [lindex $ends(R1) 1] xz yz
stack $xz $yz
rect m3 [expr {$xc1 + $w / 2.0}] [expr {$yz - 0.3}] $xz [expr {$yz + 0.3}]
via3 $xriser(d2) $yc1
rect m3 [expr {$xriser(d2) - 0.15}] $yc1 [expr {$xriser(d2) + 0.15}] $y(mid,d2n)
rect m4 $xriser(d2) [expr {$yc1 - 1.0}] [expr {$xc1 - $w / 2.0}] [expr {$yc1 + 1.0}]

# join the top ends of R2 and R5 with m1, and take sum up to Cf on m3
lassign [lindex $ends(R2) 1] x2r ysum
rect m1 $x2r [expr {$ysum - 0.3}] $xsum [expr {$ysum + 0.3}]
stack $xsum $ysum
set xcap [expr {$xsum + 1.7}]
lassign $mim(C2) w l
set x2c [expr {$xcap + $w / 2.0 + 0.93}]
set y2c [expr {$yvdd + 0.5 - $l / 2.0 - 0.2}]
capacitor C2 $x2c $y2c $w $l
rect m3 $xsum [expr {$y2c - 1.0}] [expr {$x2c - $w / 2.0}] [expr {$y2c + 1.0}]
rect m3 [expr {$xsum - 0.4}] $ysum [expr {$xsum + 0.4}] [expr {$y2c + 1.0}]

# place C3 (clampd to vss) under C2, and take clampd from the bottom of R5 to its tracks and to C3
lassign $mim(C3) w l
set x3c [expr {$xcap + $w / 2.0 + 0.93}]
set y3c [expr {$yvss2 + 1.0 + $l / 2.0 + 0.2}]
capacitor C3 $x3c $y3c $w $l
set y(strip,clampd) [lindex $ends(R5) 0 1]
stack $xriser(clampd) $y(strip,clampd)
rect m3 [expr {$xriser(clampd) - 0.15}] [expr {min($y3c - 0.25, $y(strip,clampd))}] \
    [expr {$xriser(clampd) + 0.15}] $y(low,clampd)
via3 $xriser(clampd) $y3c
rect m4 $xriser(clampd) [expr {$y3c - 1.0}] [expr {$x3c - $w / 2.0}] [expr {$y3c + 1.0}]
foreach k {-0.3 0 0.3} {
    set xs [expr {$x3c + $k * $w}]
    rect m3 [expr {$xs - 0.3}] $yvss2 [expr {$xs + 0.3}] [expr {$y3c - $l / 2.0}]
    stack $xs $yvss2
}
set xright [expr {$x3c + $w / 2.0 + 1.2}]
puts "column: C2 bottom [expr {$y2c - 14.5}] C3 top [expr {$y3c + $l / 2.0}] yvdd $yvdd yvss2 $yvss2 xright $xright"
via3 $xout $y(mid,out)
rect m4 $xout [expr {$y(mid,out) - 0.5}] [expr {$x2c - $w / 2.0}] [expr {$y(mid,out) + 0.5}]

# draw the substrate taps under the vss rails and the well tap under the vdd rail
set xwell [expr {$xriser(clampd) - 0.6}]
foreach {yc diff contact x2} [list $yvss psd psc $xright $yvss2 psd psc $xright $yvdd nsd nsc $xwell] {
    rect $diff 0.1 [expr {$yc - 0.25}] [expr {$x2 - 0.3}] [expr {$yc + 0.25}]
    rect $contact 0.3 [expr {$yc - 0.085}] [expr {$x2 - 0.5}] [expr {$yc + 0.085}]
    rect li 0.2 [expr {$yc - 0.15}] [expr {$x2 - 0.4}] [expr {$yc + 0.15}]
    rect mcon 0.3 [expr {$yc - 0.085}] [expr {$x2 - 0.5}] [expr {$yc + 0.085}]
    rect m1 0.0 [expr {$yc - 0.5}] [expr {$x2 - 0.2}] [expr {$yc + 0.5}]
}
rect nwell -0.2 [expr {$eptop - 0.4}] $xwell [expr {$yvdd + 0.6}]

# add substrate taps beside the pair, tied to the dummies' gate bars
foreach {x name} [list [expr {$xcore - 0.65}] DN1 [expr {$xnright + 0.65}] DN2] {
    set y1 [expr {$gpair + 0.3}]
    rect psd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $epair
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$epair - 0.2}]
    rect li [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$epair - 0.1}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$epair - 0.2}]
    rect m1 [expr {$x - 0.15}] [expr {$gpair - 0.115}] [expr {$x + 0.15}] [expr {$epair - 0.1}]
    rect m1 [expr {min($x, $dev($name,x))}] [expr {$gpair - 0.115}] [expr {max($x, $dev($name,x))}] [expr {$gpair + 0.115}]
}

# tie the vss and vdd tracks to their rails at the left
rect m1 [expr {$xtie - 0.25}] $yvss2 [expr {$xtie + 0.25}] $y(low,vss)
via1 $xtie $y(low,vss)
lappend reach(low,vss) $xtie
rect m1 [expr {$xtie - 0.25}] $y(mid,vdd) [expr {$xtie + 0.25}] $yvdd
via1 $xtie $y(mid,vdd)
lappend reach(mid,vdd) $xtie

# draw each track from its first to its last connection, the output ones wider
foreach key [array names reach] {
    set xs $reach($key)
    set yc $y($key)
    set half 0.15
    if {[string match *,out $key]} {set half [expr {$key eq "strip,out" ? 0.4 : 0.25}]}
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yc - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yc + $half}]
}

# label the ports
proc trackpin {name key} {
    global y reach
    set x [tcl::mathfunc::min {*}$reach($key)]
    pin $name m2 [expr {$x - 0.3}] [expr {$y($key) - 0.15}] [expr {$x + 0.3}] [expr {$y($key) + 0.15}]
}
pin vdd m1 1.0 [expr {$yvdd - 0.5}] 3.0 [expr {$yvdd + 0.5}]
pin vss m1 1.0 [expr {$yvss - 0.5}] 3.0 [expr {$yvss + 0.5}]
trackpin inm low,inm
trackpin vcm low,vcm
trackpin vbn base,vbn
trackpin vgn base,vgn
trackpin vgp top,vgp
pin out m3 [expr {$xout - 0.4}] [expr {$y(low,out) - 1.0}] [expr {$xout + 0.4}] $y(low,out)
pin sum m3 [expr {$xsum - 0.4}] [expr {$y(low,clampd) - 1.0}] [expr {$xsum + 0.4}] $y(low,clampd)

# write the cell
select top cell
writeall force
gds write $cell.gds
puts "wrote $cell.gds"
quit -noprompt
