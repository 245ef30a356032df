# latch layout

set cell latch
cellname rename (UNNAMED) $cell
load $cell
units microns
snap internal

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

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# tracks: gates of the n row below it, drains and sources between the rows, gates of the p row above
# Each core pair runs between supply guards. The order inside the pairs is the one that balanced
# the extracted couplings of latn and latp, because 50 aF of imbalance to clk moved the offset by 2.5 mV.
set ybottom 1.0
set ymiddle 15.9
set ytop 34.5
set order(bottom) {clk rd2 rd1 rnor fp fn qb q sp sn bp bn shield0 latp latn shield1 inn shield2 inp shield3}
set order(middle) {vss tail sq sqb bn bp fn fp guard1 dn dp guard3 latp latn guard2 sn sp q qb cmp rnor rd1 rd2 rdy snor vdd}
set order(top) {guard4 latp latn guard5 bn bp sn sp q qb fn fp rnor rd1 rd2 clk}
foreach channel {bottom middle top} {
    set k 0
    foreach net $order($channel) {
        set y($channel,$net) [expr {[set y$channel] + 0.6 * $k}]
        incr k
    }
}

# connect a terminal to its track, and remember the track's reach
proc drop {channel net x y1} {
    global y reach
    set y2 $y($channel,$net)
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    via1 $x $y2
    lappend reach($channel,$net) $x
}

# rows: strip tops of the n row and strip bottoms of the p row
set yn 15.4
set yp 31.4

# device shapes: strip offset, strip top or bottom and gate pad centre from the origin
set shape(n1) {sky130_fd_pr__nfet_01v8 1 0.15 0.22 0.655 -0.62}
set shape(n2) {sky130_fd_pr__nfet_01v8 2 0.15 0.22 1.155 -1.12}
set shape(n3) {sky130_fd_pr__nfet_01v8 1 1 0.645 0.655 -0.62}
set shape(p1) {sky130_fd_pr__pfet_01v8 1 0.15 0.22 -0.68 0.64}
set shape(p2) {sky130_fd_pr__pfet_01v8 2 0.15 0.22 -1.18 1.14}
set shape(p3) {sky130_fd_pr__pfet_01v8 1 1 0.645 -0.68 0.64}

# n row: name, shape, x, drain, gate, source, drain strip side
# The input quad sits between dummies with the tail switch outside it, so that no
# clocked or output wire runs beside the input gates.
set nrow {
    M14 n1 -18.0 sq qb vss l
    M13 n1 -16.2 q sn sq l
    M38 n1 -14.4 sn bn vss l
    M36 n1 -12.6 bn latn vss l
    M22 n1 -10.8 fn latn vss l
    M3 n2 -9.0 latn latp dn l
    M0a n1 -7.2 tail clk vss l
    D1 n2 -5.4 - - - l
    M1a n2 -3.6 dn inp tail r
    M2a n2 -1.8 dp inn tail l
    D2 n2 0.0 - - - l
    M2b n2 1.8 dp inn tail r
    M1b n2 3.6 dn inp tail l
    D3 n2 5.4 - - - r
    M0b n1 7.2 tail clk vss r
    M4 n2 9.0 latp latn dp r
    M24 n1 10.8 fp latp vss r
    M40 n1 12.6 bp latp vss r
    M42 n1 14.4 sp bp vss r
    M17 n1 16.2 qb sp sqb r
    M18 n1 18.0 sqb q vss r
    M20 n1 19.8 cmp qb vss r
    M27 n1 21.6 rnor fn vss r
    M28 n1 23.4 rnor fp vss r
    M34 n1 25.2 rdy rd2 vss r
    M30 n3 28.8 rd1 rnor vss r
    M32 n3 32.4 rd2 rd1 vss r
}

# p row
set prow {
    M12 p1 -13.5 q qb vdd l
    M11 p1 -11.7 q sn vdd l
    M37 p1 -9.9 sn bn vdd l
    M35 p1 -8.1 bn latn vdd l
    M21 p1 -6.3 fn latn latp l
    M5 p2 -4.5 latn latp vdd l
    M7 p1 -2.7 latn clk vdd l
    M9 p1 -0.9 dn clk vdd l
    M10 p1 0.9 dp clk vdd r
    M8 p1 2.7 latp clk vdd r
    M6 p2 4.5 latp latn vdd r
    M23 p1 6.3 fp latp latn r
    M39 p1 8.1 bp latp vdd r
    M41 p1 9.9 sp bp vdd r
    M15 p1 11.7 qb sp vdd r
    M16 p1 13.5 qb q vdd r
    M19 p2 15.3 cmp qb vdd r
    M25 p2 17.1 rnor fn snor r
    M26 p2 18.9 snor fp vdd r
    M33 p2 20.7 rdy rd2 vdd r
    M29 p3 30.6 rd1 rnor vdd r
    M31 p3 34.2 rd2 rd1 vdd r
}

# place and wire the n row
foreach {name kind x drain gate source side} $nrow {
    lassign $shape($kind) gen w l dx top pad
    set y0 [expr {$yn - $top}]
    device $name sky130::$gen $x $y0 w $w l $l nf 1 guard 0 topc 0 botc 1
    if {$side eq "l"} {set sign -1} else {set sign 1}
    set xd [expr {$x + $sign * $dx}]
    set xs [expr {$x - $sign * $dx}]
    if {$drain eq "-"} {
        rect m1 [expr {$x - $dx - 0.115}] [expr {$y0 + $pad - 0.115}] [expr {$x + $dx + 0.115}] $yn
        drop middle vss $xd $yn

        # carry the dummy down as a wall between the input stubs and their neighbours
        rect m1 [expr {$x - 0.115}] [expr {$y(bottom,shield1) - 0.16}] [expr {$x + 0.115}] [expr {$y0 + $pad}]
        continue
    }
    drop middle $drain $xd $yn
    drop middle $source $xs $yn
    if {$gate eq "inp" || $gate eq "inn"} {
        # run every input stub across both input tracks, so that inp and inn are loaded alike
        set ylow $y(bottom,inn)
        rect m1 [expr {$x - 0.115}] $ylow [expr {$x + 0.115}] [expr {$y0 + $pad}]
        foreach level {inp inn} {
            set yc $y(bottom,$level)
            rect m1 [expr {$x - 0.16}] [expr {$yc - 0.16}] [expr {$x + 0.16}] [expr {$yc + 0.16}]
        }
    }
    drop bottom $gate $x [expr {$y0 + $pad}]
}

# place and wire the p row
foreach {name kind x drain gate source side} $prow {
    lassign $shape($kind) gen w l dx bottom pad
    set y0 [expr {$yp - $bottom}]
    device $name sky130::$gen $x $y0 w $w l $l nf 1 guard 0 topc 1 botc 0
    if {$side eq "l"} {set sign -1} else {set sign 1}
    drop middle $drain [expr {$x + $sign * $dx}] $yp
    drop middle $source [expr {$x - $sign * $dx}] $yp
    drop top $gate $x [expr {$y0 + $pad}]
}

# risers between the channels, the core ones mirrored about x = 0
# clk rises outside the core, where it reaches latn and latp alike.
set risers {
    clk -17.55 {bottom top}
    clk 17.55 {bottom top}
    latn -8.1 {bottom middle top}
    latp 8.1 {bottom middle top}
    fn -5.4 {bottom middle top}
    fp 5.4 {bottom middle top}
    bn -12.15 {bottom middle top}
    bp 12.15 {bottom middle top}
    sn -13.95 {bottom middle top}
    sp 13.95 {bottom middle top}
    q -15.75 {bottom middle top}
    qb 15.75 {bottom middle top}
    rnor 26.9 {bottom middle top}
    rd1 31.5 {bottom middle top}
    rd2 35.8 {bottom middle top}
}
foreach {net x channels} $risers {
    set ys {}
    foreach channel $channels {
        via2 $x $y($channel,$net)
        lappend reach($channel,$net) $x
        lappend ys $y($channel,$net)
    }
    rect m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# substrate tap below the gate tracks, well tap above
set xleft -22.0
set xright 39.0
set ysub 0.0
set ywell 44.4
rect psd $xleft [expr {$ysub - 0.25}] $xright [expr {$ysub + 0.25}]
rect psc [expr {$xleft + 0.2}] [expr {$ysub - 0.085}] [expr {$xright - 0.2}] [expr {$ysub + 0.085}]
rect nwell [expr {$xleft - 0.2}] [expr {$yp - 0.31}] [expr {$xright + 0.2}] [expr {$ywell + 0.6}]
rect nsd $xleft [expr {$ywell - 0.25}] $xright [expr {$ywell + 0.25}]
rect nsc [expr {$xleft + 0.2}] [expr {$ywell - 0.085}] [expr {$xright - 0.2}] [expr {$ywell + 0.085}]
foreach yc [list $ysub $ywell] {
    rect li [expr {$xleft + 0.1}] [expr {$yc - 0.15}] [expr {$xright - 0.1}] [expr {$yc + 0.15}]
    rect mcon [expr {$xleft + 0.2}] [expr {$yc - 0.085}] [expr {$xright - 0.2}] [expr {$yc + 0.085}]
    rect m1 [expr {$xleft + 0.1}] [expr {$yc - 0.15}] [expr {$xright - 0.1}] [expr {$yc + 0.15}]
}

# add a substrate tap in local interconnect just under the n row, so that every n diffusion
# is within reach of a tap, and tie it down the cell edges to the lower tap
set yrow [expr {$yn - 2.9}]
rect psd $xleft [expr {$yrow - 0.2}] $xright [expr {$yrow + 0.2}]
rect psc [expr {$xleft + 0.2}] [expr {$yrow - 0.085}] [expr {$xright - 0.2}] [expr {$yrow + 0.085}]
rect li [expr {$xleft + 0.1}] [expr {$yrow - 0.165}] [expr {$xright - 0.1}] [expr {$yrow + 0.165}]
foreach x [list [expr {$xleft + 0.3}] [expr {$xright - 0.3}]] {
    rect mcon [expr {$x - 0.085}] [expr {$yrow - 0.085}] [expr {$x + 0.085}] [expr {$yrow + 0.085}]
    rect m1 [expr {$x - 0.15}] [expr {$ysub - 0.15}] [expr {$x + 0.15}] [expr {$yrow + 0.15}]
}

# tie the taps to the supply tracks at both ends
foreach {net x ytap} [list vss -20.4 $ysub vss 37.4 $ysub vdd -21.2 $ywell vdd 38.2 $ywell] {
    via1 $x $ytap
    via2 $x $ytap
    via2 $x $y(middle,$net)
    lappend reach(middle,$net) $x
    rect m3 [expr {$x - 0.15}] [expr {min($ytap, $y(middle,$net))}] [expr {$x + 0.15}] [expr {max($ytap, $y(middle,$net))}]
}

# shield the input tracks and guard the core pairs with supply tracks tied to the left tap risers
foreach {channel shield} {bottom shield0 bottom shield1 bottom shield2 bottom shield3 middle guard1 middle guard2 middle guard3} {
    via2 -20.4 $y($channel,$shield)
    set reach($channel,$shield) {-20.4 20.4}
}
foreach shield {guard4 guard5} {
    via2 -21.2 $y(top,$shield)
    set reach(top,$shield) {-21.2 20.4}
}
rect m3 -20.55 $y(middle,vss) -20.25 $y(middle,guard2)

# give each half of the core the mirror image of the other half's tracks
foreach channel {bottom middle top} {
    foreach {a b} {latn latp dn dp inp inn} {
        if {![info exists reach($channel,$a)]} continue
        set left $reach($channel,$a)
        set right $reach($channel,$b)
        foreach x $right {lappend reach($channel,$a) [expr {-$x}]}
        foreach x $left {lappend reach($channel,$b) [expr {-$x}]}
    }
}

# tracks, each from its first to its last connection
foreach key [array names reach] {
    set xs $reach($key)
    set yc $y($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yc - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yc + 0.15}]
}

# ports
proc trackpin {name channel} {
    global y reach
    set x [tcl::mathfunc::min {*}$reach($channel,$name)]
    pin $name m2 [expr {$x - 0.3}] [expr {$y($channel,$name) - 0.15}] [expr {$x + 0.3}] [expr {$y($channel,$name) + 0.15}]
}
pin vdd m1 [expr {$xleft + 0.2}] [expr {$ywell - 0.15}] [expr {$xleft + 1.0}] [expr {$ywell + 0.15}]
pin vss m1 [expr {$xleft + 0.2}] [expr {$ysub - 0.15}] [expr {$xleft + 1.0}] [expr {$ysub + 0.15}]
trackpin clk bottom
trackpin inp bottom
trackpin inn bottom
trackpin cmp middle
trackpin rdy middle

# write the cell
gds write $cell.gds
puts "wrote $cell.gds"
quit -noprompt
