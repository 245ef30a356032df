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
set yout 20.4
set yres 80.5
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
set t(outnb) 18.0
set t(outpb) 18.6
set t(mid_pc) 22.4
set t(mid_nc) 23.0
set t(outnc) 23.6
set t(outpc) 24.2

# risers between the channels
set r(tail2) 22.8
set r(mid_n) 23.6
set r(mid_p) 24.4
set r(outn) 25.2
set r(outp) 26.0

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
for {set k 1} {$k < 5} {incr k} {
    set x $xc($k)
    set y0 [expr {$yout - 1.155}]
    drop [expr {$x - 0.395}] $y0 $t(tail2b)
    if {[lindex $pair2 $k] eq "M3"} {
        drop [expr {$x + 0.395}] $y0 $t(outnb)
        drop $x [expr {$yout + 1.12}] $t(mid_pc)
    } else {
        drop [expr {$x + 0.395}] $y0 $t(outpb)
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
drop $xr(1) $rbottom $t(outnc)
drop $xr(2) $rbottom $t(mid_nc)
drop $xr(3) $rbottom $t(mid_pc)
drop $xr(4) $rbottom $t(outpc)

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
track $t(outnb) [expr {$xc(1) + 0.095}] [expr {$r(outn) + 0.2}]
track $t(outpb) [expr {$xc(2) + 0.095}] [expr {$r(outp) + 0.2}]
track $t(mid_pc) [expr {$xc(1) - 0.3}] [expr {$xr(3) + 0.3}]
track $t(mid_nc) [expr {$xc(2) - 0.3}] [expr {$xr(2) + 0.3}]
track $t(outnc) [expr {$r(outn) - 0.2}] [expr {$xr(1) + 0.3}]
track $t(outpc) [expr {$r(outp) - 0.2}] [expr {$xr(4) + 0.3}]

# risers
riser $r(tail2) $t(tail2a) $t(tail2b)
riser $r(mid_n) $t(mid_na) $t(mid_nc)
riser $r(mid_p) $t(mid_pa) $t(mid_pc)
riser $r(outn) $t(outnb) $t(outnc)
riser $r(outp) $t(outpb) $t(outpc)

# ports
pin vdd m1 $xr(2) [expr {$rtop - 0.3}] $xr(3) [expr {$rtop + 0.3}]
pin vss m1 -0.8 2.0 -0.5 3.0
pin inp m2 [expr {$xc(1) - 0.3}] [expr {$t(inp) - 0.15}] [expr {$xc(1) + 0.3}] [expr {$t(inp) + 0.15}]
pin inn m2 [expr {$xc(2) - 0.3}] [expr {$t(inn) - 0.15}] [expr {$xc(2) + 0.3}] [expr {$t(inn) + 0.15}]
pin outp m2 [expr {$r(outp) - 1.0}] [expr {$t(outpb) - 0.15}] [expr {$r(outp) - 0.4}] [expr {$t(outpb) + 0.15}]
pin outn m2 [expr {$r(outn) - 1.0}] [expr {$t(outnb) - 0.15}] [expr {$r(outn) - 0.4}] [expr {$t(outnb) + 0.15}]
pin vbn m2 [expr {$xc(1) - 0.3}] [expr {$t(vbn) - 0.15}] [expr {$xc(1) + 0.3}] [expr {$t(vbn) + 0.15}]

# write the cell
gds write $cell.gds
puts "wrote $cell.gds"
quit -noprompt
