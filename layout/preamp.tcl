# preamp layout

set cell preamp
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

# m3 to m4 via with both landings
proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# m1 to m3 via stack
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# vertical m1 from a terminal to a track, dropped onto the track
proc drop {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    via1 $x $y2
}

proc track {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via2 $x $y1
    via2 $x $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# columns and rows
set pitch 3.5
for {set k 0} {$k < 6} {incr k} {
    set xc($k) [expr {1.75 + $pitch * $k}]
}
set ytail 4.0
set yin 12.5
set yout 21.8
set yres 82.1
set xres 30.5

# tracks of the channels between the rows
set t(vbn) 0.8
set t(vss) 6.9
set t(tail2a) 7.5
set t(tail1) 8.1
set t(mid_na) 8.7
set t(mid_pa) 9.3
set t(inp) 16.0
set t(inn) 16.6
set t(tail2b) 17.4
set t(shield1) 18.0
set t(outn) 18.6
set t(shield2) 19.2
set t(outp) 19.8
set t(shield3) 20.4
set t(mid_pc) 23.8
set t(mid_nc) 24.4

# risers between the channels
set r(tail2) 22.8
set r(mid_n) 23.6
set r(mid_p) 24.4
set r(vcm) 10.5

# tail row, gates at the bottom, with end dummies
set tail {dummy M5 M6 M7 M8 dummy}
for {set k 0} {$k < 6} {incr k} {
    set name [lindex $tail $k]
    if {$name eq "dummy"} {set name D$k}
    device $name sky130::sky130_fd_pr__nfet_01v8 $xc($k) $ytail \
        w 4 l 1 nf 1 guard 0 topc 0 botc 1
}

# first pair M1 M2 M2 M1, two 5 um fingers per unit, drain in the middle
set pair1 {dummy M1 M2 M2 M1 dummy}
for {set k 0} {$k < 6} {incr k} {
    set name [lindex $pair1 $k]
    if {$name eq "dummy"} {set name D[expr {$k + 6}]} else {set name ${name}_$k}
    device $name sky130::sky130_fd_pr__nfet_01v8 $xc($k) $yin \
        w 5 l 1 nf 2 guard 0 topc 1 botc 0
}

# second pair M3 M4 M4 M3, each half of a 4 um device
set pair2 {dummy M3 M4 M4 M3 dummy}
for {set k 0} {$k < 6} {incr k} {
    set name [lindex $pair2 $k]
    if {$name eq "dummy"} {set name D[expr {$k + 12}]} else {set name ${name}_$k}
    device $name sky130::sky130_fd_pr__nfet_01v8 $xc($k) $yout \
        w 2 l 0.5 nf 1 guard 0 topc 1 botc 0
}

# loads R3 R1 R2 R4 between two dummies, 107 um each
device R sky130::sky130_fd_pr__res_high_po_0p69 $xres $yres \
    w 0.69 l 107 nx 6 guard 0
for {set k 0} {$k < 6} {incr k} {
    set xr($k) [expr {$xres - 2.925 + 1.17 * $k}]
}
set rbottom [expr {$yres - 55.55}]
set rtop [expr {$yres + 55.55}]

# substrate taps left and right of the rows
foreach x {-0.65 21.45} {
    rect psd [expr {$x - 0.25}] 0.3 [expr {$x + 0.25}] 24.5
    rect psc [expr {$x - 0.085}] 0.5 [expr {$x + 0.085}] 24.3
    rect li [expr {$x - 0.15}] 0.4 [expr {$x + 0.15}] 24.4
    rect mcon [expr {$x - 0.085}] 0.5 [expr {$x + 0.085}] 24.3
    rect m1 [expr {$x - 0.15}] 0.4 [expr {$x + 0.15}] 24.4
    via1 $x $t(vss)
}

# tail row wiring
for {set k 1} {$k < 5} {incr k} {
    set x $xc($k)
    drop $x [expr {$ytail - 2.12}] $t(vbn)
    drop [expr {$x - 0.645}] [expr {$ytail + 2.155}] $t(vss)
    if {$k < 3} {set net tail1} else {set net tail2a}
    drop [expr {$x + 0.645}] [expr {$ytail + 2.155}] $t($net)
}
foreach k {0 5} {
    set x $xc($k)
    rect m1 [expr {$x - 0.76}] [expr {$ytail - 2.235}] [expr {$x + 0.76}] [expr {$ytail + 2.155}]
    drop [expr {$x - 0.645}] [expr {$ytail + 2.155}] $t(vss)
}

# first pair wiring
for {set k 1} {$k < 5} {incr k} {
    set x $xc($k)
    set y0 [expr {$yin - 2.655}]
    rect m1 [expr {$x - 1.125}] [expr {$yin + 2.505}] [expr {$x + 1.125}] [expr {$yin + 2.735}]
    drop [expr {$x - 1.29}] $y0 $t(tail1)
    drop [expr {$x + 1.29}] $y0 $t(tail1)
    if {[lindex $pair1 $k] eq "M1"} {
        drop $x $y0 $t(mid_na)
        drop $x [expr {$yin + 2.62}] $t(inp)
    } else {
        drop $x $y0 $t(mid_pa)
        drop $x [expr {$yin + 2.62}] $t(inn)
    }
}
foreach k {0 5} {
    set x $xc($k)
    rect m1 [expr {$x - 1.405}] [expr {$yin + 2.2}] [expr {$x + 1.405}] [expr {$yin + 2.735}]
    drop $x [expr {$yin - 2.655}] $t(vss)
}

# second pair wiring
# Every drain runs down to the outn track, so that the drains of M3 and M4 have the same metal
# and cross the same tracks, and each takes its via on its own track.
for {set k 1} {$k < 5} {incr k} {
    set x $xc($k)
    set xd [expr {$x + 0.395}]
    set y0 [expr {$yout - 1.155}]
    drop [expr {$x - 0.395}] $y0 $t(tail2b)
    rect m1 [expr {$xd - 0.16}] [expr {$t(outn) - 0.16}] [expr {$xd + 0.16}] $y0
    if {[lindex $pair2 $k] eq "M3"} {
        via1 $xd $t(outn)
        drop $x [expr {$yout + 1.12}] $t(mid_pc)
    } else {
        via1 $xd $t(outp)
        drop $x [expr {$yout + 1.12}] $t(mid_nc)
    }
}
foreach k {0 5} {
    set x $xc($k)
    rect m1 [expr {$x - 0.51}] [expr {$yout + 0.7}] [expr {$x + 0.51}] [expr {$yout + 1.235}]
    rect m1 [expr {$x + 0.28}] [expr {$yin + 2.6}] [expr {$x + 0.51}] [expr {$yout - 1.155}]
}

# load wiring, vdd along the top heads
rect m1 [expr {$xr(0) - 0.295}] [expr {$rtop - 0.3}] [expr {$xr(5) + 0.295}] [expr {$rtop + 0.3}]
drop $xr(2) $rbottom $t(mid_nc)
drop $xr(3) $rbottom $t(mid_pc)

# tie each dummy load to vdd at both ends
foreach k {0 5} {
    via1 $xr($k) [expr {$rbottom + 1.0}]
    via1 $xr($k) [expr {$rtop - 1.0}]
    rect m2 [expr {$xr($k) - 0.2}] [expr {$rbottom + 0.75}] [expr {$xr($k) + 0.2}] [expr {$rtop - 0.75}]
}

# tracks
track $t(vbn) [expr {$xc(1) - 0.3}] [expr {$xc(4) + 0.3}]
track $t(vss) -0.95 21.75
track $t(tail2a) [expr {$xc(3) + 0.345}] [expr {$r(tail2) + 0.2}]
track $t(tail1) [expr {$xc(1) - 1.59}] [expr {$xc(4) + 1.59}]
track $t(mid_na) [expr {$xc(1) - 0.3}] [expr {$r(mid_n) + 0.2}]
track $t(mid_pa) [expr {$xc(2) - 0.3}] [expr {$r(mid_p) + 0.2}]
track $t(inp) [expr {$xc(1) - 0.3}] [expr {$xc(4) + 0.3}]
track $t(inn) [expr {$xc(2) - 0.3}] [expr {$xc(3) + 0.3}]
track $t(tail2b) [expr {$xc(1) - 0.695}] [expr {$r(tail2) + 0.2}]

# output tracks, each between two vss shields, over the same span
# Both outputs run on to the far riser, and both mid tracks cross both risers, so that outp and
# outn see the same neighbours. The latch kicks both outputs at every strobe, and unequal
# capacitance would turn the kick into offset.
set xout1 [expr {$xc(1) - 0.8}]
set xout2 [expr {$xr(4) + 0.35}]
foreach net {shield1 outn shield2 outp shield3} {
    track $t($net) $xout1 $xout2
}
foreach net {shield1 shield2 shield3} {
    via1 21.45 $t($net)
}
track $t(mid_pc) [expr {$xc(1) - 0.3}] $xout2
track $t(mid_nc) [expr {$xc(2) - 0.3}] $xout2

# risers
riser $r(tail2) $t(tail2a) $t(tail2b)
riser $r(mid_n) $t(mid_na) $t(mid_nc)
riser $r(mid_p) $t(mid_pa) $t(mid_pc)

# output risers under the heads of R3 and R4, both from the outn track
set yhead [expr {$rbottom - 0.7}]
foreach {net k} {outn 1 outp 4} {
    set x $xr($k)
    rect m3 [expr {$x - 0.2}] [expr {$t(outn) - 0.2}] [expr {$x + 0.2}] [expr {$yhead + 0.2}]
    via2 $x $t($net)
    stack $x $yhead
    rect m1 [expr {$x - 0.115}] $yhead [expr {$x + 0.115}] $rbottom
}

# vcm capacitors C1 and C2 left of the loads, bottom plates on inp, top plates on vss
# The kit's capacitor has its top plate 0.73 um left of its origin.
set wcap 24
set lcap 30
set xcap [expr {0.75 + 0.73 + $wcap / 2.0}]
set ycap(C1) [expr {28.0 + $lcap / 2.0}]
set ycap(C2) [expr {$ycap(C1) + $lcap + 2.0}]
set xvss -2.0
foreach name {C1 C2} {
    device $name sky130::sky130_fd_pr__cap_mim_m3_1 $xcap $ycap($name) w $wcap l $lcap
    via3 $xvss $ycap($name)
    rect m4 [expr {$xvss - 0.25}] [expr {$ycap($name) - 1.0}] 1.35 [expr {$ycap($name) + 1.0}]
}
rect m3 [expr {$r(vcm) - 0.3}] $t(inp) [expr {$r(vcm) + 0.3}] [expr {$ycap(C2) - $lcap / 2.0}]
via2 $r(vcm) $t(inp)

# vss to the top plates, clear of the bottom plates, down to the left substrate tap
rect m3 [expr {$xvss - 0.25}] 23.85 [expr {$xvss + 0.25}] $ycap(C2)
rect m3 [expr {$xvss - 0.25}] 23.85 -0.65 24.35
stack -0.65 24.1

# ports
pin vdd m1 $xr(2) [expr {$rtop - 0.3}] $xr(3) [expr {$rtop + 0.3}]
pin vss m1 -0.8 2.0 -0.5 3.0
pin inp m2 [expr {$xc(1) - 0.3}] [expr {$t(inp) - 0.15}] [expr {$xc(1) + 0.3}] [expr {$t(inp) + 0.15}]
pin inn m2 [expr {$xc(2) - 0.3}] [expr {$t(inn) - 0.15}] [expr {$xc(2) + 0.3}] [expr {$t(inn) + 0.15}]
pin outp m2 $xout1 [expr {$t(outp) - 0.15}] [expr {$xout1 + 0.6}] [expr {$t(outp) + 0.15}]
pin outn m2 $xout1 [expr {$t(outn) - 0.15}] [expr {$xout1 + 0.6}] [expr {$t(outn) + 0.15}]
pin vbn m2 [expr {$xc(1) - 0.3}] [expr {$t(vbn) - 0.15}] [expr {$xc(1) + 0.3}] [expr {$t(vbn) + 0.15}]

# write the cell
gds write $cell.gds
puts "wrote $cell.gds"
quit -noprompt
