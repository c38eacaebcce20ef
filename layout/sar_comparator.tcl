# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_comparator.tcl
# Mirror axis at x = 0. Left holds xp, latchn and OUTN, right their twins.
set pdk $::env(PDK_ROOT)/sky130A
drc off
snap internal

# kit standard cells, kept as drawn
gds readonly true
gds rescale false
gds read $pdk/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
load sar_comparator
select top cell
box 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
proc pad {layer x y hx hy} {
    rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

# vias with their landing pads
proc via1 {x y} {
    pad metal1 $x $y 0.16 0.16
    pad metal2 $x $y 0.16 0.16
    pad via1 $x $y 0.13 0.13
}
proc via2 {x y} {
    pad metal2 $x $y 0.14 0.185
    pad metal3 $x $y 0.165 0.165
    pad via2 $x $y 0.14 0.14
}
proc via3 {x y} {
    pad metal3 $x $y 0.25 0.25
    pad metal4 $x $y 0.2 0.2
    pad via3 $x $y 0.16 0.16
}
proc mcon {x y} {
    pad metal1 $x $y 0.145 0.145
    pad mcon $x $y 0.085 0.085
}
proc mvia {kind x y} {
    $kind $x $y
    $kind [expr {-$x}] $y
}

# device defs from the kit generators
proc device {params} {
    box 0 0 0 0
    magic::gencell {*}$params
    set made [lindex $params 1]
    set def [instance list celldef $made]
    select cell $made
    delete
    return $def
}
proc place {def name x y orient} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $def child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}
proc mirror {orient} {
    return [dict get {"" h h "" v 180 180 v} $orient]
}
proc mplace {def left right x y orient} {
    place $def $left [expr {-$x}] $y $orient
    place $def $right $x $y [mirror $orient]
}

set pair [device {sky130::sky130_fd_pr__pfet_01v8_lvt pair w 4 l 0.35 nf 1 guard 0 topc 1 botc 0}]
set tailfet [device {sky130::sky130_fd_pr__pfet_01v8 tailfet w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set cross [device {sky130::sky130_fd_pr__pfet_01v8 cross w 3 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set hold [device {sky130::sky130_fd_pr__nfet_01v8 hold w 0.7 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set resetx [device {sky130::sky130_fd_pr__nfet_01v8 resetx w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set resetl [device {sky130::sky130_fd_pr__nfet_01v8 resetl w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}]
set mim [device {sky130::sky130_fd_pr__cap_mim_m3_1 mim w 3 l 3}]

# input quad, A B over B A, with a dummy at each end of each row
place $pair XINP_0 -0.7 3 ""
place $pair XINN_0 0.7 3 h
place $pair XINN_1 -0.7 -3 v
place $pair XINP_1 0.7 -3 180
mplace $pair XDUMMY_0 XDUMMY_1 2.1 3 ""
mplace $pair XDUMMY_2 XDUMMY_3 2.1 -3 v
rect nwell -3.55 -5.7 3.55 5.7

# drains cross in the gap between the rows
foreach {x y0 y1} {-0.38 -0.46 0.82 1.02 -0.82 -0.14} { rect metal1 [expr {$x-0.115}] $y0 [expr {$x+0.115}] $y1 }
foreach {x y0 y1} {0.38 0.14 0.82 -1.02 -0.82 0.46} { rect metal1 [expr {$x-0.115}] $y0 [expr {$x+0.115}] $y1 }
via1 -0.38 -0.3
via1 1.02 -0.3
via1 0.38 0.3
via1 -1.02 0.3
rect metal2 -5.14 -0.45 1.18 -0.15
rect metal2 -1.18 0.15 5.14 0.45

# tail: row sources, dummies and well taps
rect metal2 -2.58 2.67 2.58 2.97
rect metal2 -2.58 -2.97 2.58 -2.67
foreach x {-2.42 -1.78 -1.02 1.02 1.78 2.42} { via1 $x 2.82 }
foreach x {-2.42 -1.78 -0.38 0.38 1.78 2.42} { via1 $x -2.82 }
mrect metal1 2.305 -0.82 2.535 0.82
mrect metal1 1.665 4.7 2.535 5.255
mrect metal1 1.665 -5.255 2.535 -4.7
mrect nsubstratendiff 2.86 -4.5 3.34 4.5
mrect nsubstratencontact 2.985 -4.38 3.215 4.38
mrect locali 2.935 -4.5 3.265 4.5
for {set y -4.2} {$y <= 4.3} {set y [expr {$y + 0.6}]} { mvia mcon 3.1 $y }
mrect metal1 2.955 -4.5 3.245 4.5
mrect metal1 2.42 -0.15 3.1 0.15
rect metal1 -0.495 -3.0 0.495 -2.64

# inputs enter at one height and reach the far gate of each pair below the quad
mvia via1 0.7 5.14
rect metal2 -11.8 4.99 -0.7 5.29
rect metal2 0.7 4.99 11.8 5.29
rect metal1 0.585 -5.9 0.815 -5.14
rect metal1 -0.815 -6.5 -0.585 -5.14
via1 0.7 -5.9
via1 -0.7 -6.5
rect metal2 -3.8 -6.05 0.7 -5.75
rect metal2 -0.7 -6.65 3.8 -6.35
via1 -3.8 -5.9
via1 3.8 -6.5
via1 -3.8 5.14
via1 3.8 5.14
rect metal1 -3.915 -5.9 -3.685 5.14
rect metal1 3.685 -6.5 3.915 5.14

# tail device, two fingers below the quad
mplace $tailfet XTAIL_0 XTAIL_1 0.55 -8.6 v
rect metal1 -0.345 -9.42 0.345 -7.42
rect metal1 -0.115 -7.42 0.115 -2.82
rect metal1 -0.695 -9.855 0.695 -9.625
rect nwell -2.2 -10.3 2.2 -7.1
mvia via1 0.77 -8.4
rect metal2 -11.5 -8.55 11.5 -8.25
mrect nsubstratendiff 1.46 -9.24 1.94 -7.76
mrect nsubstratencontact 1.585 -9.115 1.815 -7.885
mrect locali 1.535 -9.2 1.865 -7.8
mvia mcon 1.7 -8.8
mvia mcon 1.7 -8.2
mrect metal1 1.555 -9.2 1.845 -7.8
mvia via1 1.7 -8.4

# integration capacitors, top plates inward
place $mim XCXP -7.5 0 h
place $mim XCXN 7.5 0 ""
via2 -3.5 -0.3
via3 -3.5 -0.3
rect metal4 -5.6 -0.45 -3.5 -0.15
via2 3.5 0.3
via3 3.5 0.3
rect metal4 3.5 0.15 5.6 0.45
mrect metal3 9.9 -1.7 10.8 1.7

# x nodes up the sides to the latch and their reset
mrect metal1 4.865 -0.3 5.095 12.6
via1 -4.98 -0.3
via1 4.98 0.3
mvia via1 4.98 8.4
mrect metal2 1.42 8.25 4.98 8.55
mvia via1 1.42 8.4

# latch pmos in a well at VDD
mplace $cross XCROSSN XCROSSP 1.2 9.3 ""
rect nwell -3.2 7.2 3.2 11.4
mrect nsubstratendiff 2.36 7.86 2.84 10.64
mrect nsubstratencontact 2.485 7.985 2.715 10.515
mrect locali 2.435 7.9 2.765 10.6
foreach y {8.2 8.8 9.4 10.0} { mvia mcon 2.6 $y }
mrect metal1 2.455 7.45 2.745 10.6
mvia via1 2.6 7.75
rect metal2 -11.5 7.6 11.5 7.9

# latch nmos and the latch nodes; the gate columns cross over met3 at two heights
mplace $hold XHOLDN XHOLDP 1.2 12.6 v
mplace $resetl XRESETN XRESETP 2.6 12.7 ""
mplace $resetx XRESETXP XRESETXN 5.2 12.95 ""
mrect metal1 1.055 10.825 1.345 12.245
mvia via1 0.98 9.8
mvia via1 0.98 12.55
mvia via1 2.38 12.55
mrect metal2 0.35 9.65 0.98 9.95
mrect metal2 0.35 12.4 2.38 12.7
mrect metal2 0.35 9.65 0.65 12.7
via2 -0.5 11.1
rect metal3 -0.665 10.935 1.365 11.265
via2 1.2 11.1
via1 1.2 11.1
via2 0.5 11.8
rect metal3 -1.365 11.635 0.665 11.965
via2 -1.2 11.8
via1 -1.2 11.8
# stub on latchn, which balances the larger coupling of latchp's crossing to reset (0.31 against 0.28 fF extracted)
via2 -0.5 12.55
rect metal3 -1.0 12.385 -0.335 12.75

# nmos sources
mrect metal1 1.305 13.105 1.535 14.2
mrect metal1 2.705 11.55 2.935 12.045
mrect metal1 5.305 11.55 5.535 12.545
mvia via1 2.82 11.7
mvia via1 5.42 11.7
mrect metal2 2.66 11.55 10.5 11.85
mrect psubstratepdiff 3.66 11.86 4.14 13.14
mrect psubstratepcontact 3.785 11.985 4.015 13.015
mrect locali 3.735 11.9 4.065 13.1
foreach y {12.2 12.8} { mvia mcon 3.9 $y }
mrect metal1 3.755 11.55 4.045 13.1
mvia via1 3.9 11.7

# reset, on met4 down the axis
foreach x {-5.2 -2.6 2.6 5.2} {
    via1 $x 13.4
    via2 $x 13.4
    via3 $x 13.4
}
rect metal4 -5.365 13.25 5.365 13.55
rect metal4 -0.15 -9.9 0.15 14.96
via1 0 -9.74
via2 0 -9.74
via3 0 -9.74

# sr latch and valid gate, two rows sharing VPWR
set row 14.2
set top [expr {$row + 5.44}]
proc cell {type name x y orient} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $type child 0 0 parent ${x}um ${y}um
    } else {
        getcell $type $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}
cell sky130_fd_sc_hd__inv_4 xclock -1.15 $row ""
cell sky130_fd_sc_hd__nand2_1 xoutn -1.15 $row h
cell sky130_fd_sc_hd__inv_1 xsetn -2.53 $row h
cell sky130_fd_sc_hd__nand2_1 xoutp 1.15 $row ""
cell sky130_fd_sc_hd__inv_1 xsetp 2.53 $row ""
cell sky130_fd_sc_hd__o22ai_1 xvalid -1.15 $top v
rect nwell -5.2 [expr {$row + 1.305}] 5.2 [expr {$top - 1.305}]
rect metal1 -11.8 [expr {$row - 0.24}] 11.8 [expr {$row + 0.24}]
rect metal1 -11.8 [expr {$row + 2.48}] 11.8 [expr {$row + 2.96}]
rect metal1 -11.8 [expr {$top - 0.24}] 11.8 [expr {$top + 0.24}]

# row taps
mrect nsubstratendiff 4.46 [expr {$row + 1.86}] 4.94 [expr {$row + 3.58}]
mrect nsubstratencontact 4.585 [expr {$row + 1.985}] 4.815 [expr {$row + 3.455}]
mrect locali 4.535 [expr {$row + 1.9}] 4.865 [expr {$row + 3.54}]
mvia mcon 4.7 [expr {$row + 2.72}]
mrect psubstratepdiff 4.46 [expr {$row + 0.06}] 4.94 [expr {$row + 0.94}]
mrect psubstratepcontact 4.585 [expr {$row + 0.185}] 4.815 [expr {$row + 0.815}]
mrect locali 4.535 [expr {$row + 0.1}] 4.865 [expr {$row + 0.9}]
mvia mcon 4.7 [expr {$row + 0.4}]
mrect metal1 4.555 [expr {$row + 0.1}] 4.845 [expr {$row + 0.9}]
mrect psubstratepdiff 4.46 [expr {$top - 0.94}] 4.94 [expr {$top - 0.06}]
mrect psubstratepcontact 4.585 [expr {$top - 0.815}] 4.815 [expr {$top - 0.185}]
mrect locali 4.535 [expr {$top - 0.9}] 4.865 [expr {$top - 0.1}]
mvia mcon 4.7 [expr {$top - 0.4}]
mrect metal1 4.555 [expr {$top - 0.9}] 4.845 [expr {$top - 0.1}]

# latch nodes to the set inverters
mrect metal2 2.38 12.4 3.25 12.7
mrect metal2 2.95 12.4 3.25 [expr {$row + 1.195}]
mvia via1 3.1 [expr {$row + 1.195}]
mvia mcon 3.015 [expr {$row + 1.195}]

# set outputs to the nand2 and the valid gate
mvia mcon 3.415 [expr {$row + 1.9}]
mvia mcon 2.3 [expr {$row + 1.2}]
mrect metal1 2.185 [expr {$row + 1.785}] 3.415 [expr {$row + 2.015}]
mrect metal1 2.185 [expr {$row + 1.2}] 2.415 [expr {$row + 2.015}]
mvia via1 3.415 [expr {$row + 1.9}]
mrect metal2 3.265 [expr {$row + 1.9}] 3.565 [expr {$row + 4.265}]
rect metal2 0.835 [expr {$row + 4.115}] 3.565 [expr {$row + 4.415}]
rect metal2 -3.565 [expr {$row + 4.115}] -0.945 [expr {$row + 4.415}]
mcon 0.835 [expr {$row + 4.265}]
via1 0.835 [expr {$row + 4.265}]
mcon -0.945 [expr {$row + 4.265}]
via1 -0.945 [expr {$row + 4.265}]

# outputs cross at two heights
mvia mcon 1.85 [expr {$row + 2.05}]
mvia mcon 1.38 [expr {$row + 1.19}]
via1 1.85 [expr {$row + 2.05}]
via1 -1.38 [expr {$row + 2.05}]
rect metal2 -1.38 [expr {$row + 1.9}] 1.85 [expr {$row + 2.2}]
rect metal1 -1.54 [expr {$row + 1.19}] -1.22 [expr {$row + 2.05}]
rect metal1 -2.01 [expr {$row + 1.55}] -1.69 [expr {$row + 2.05}]
via1 -1.85 [expr {$row + 1.55}]
via1 1.38 [expr {$row + 1.55}]
rect metal2 -1.85 [expr {$row + 1.4}] 1.38 [expr {$row + 1.7}]
rect metal1 1.22 [expr {$row + 1.19}] 1.54 [expr {$row + 1.55}]
rect metal2 -0.265 [expr {$row + 2.05}] 0.035 [expr {$row + 3.9}]
via1 -0.115 [expr {$row + 3.9}]
mcon -0.115 [expr {$row + 3.9}]
via2 0.345 [expr {$row + 1.55}]
rect metal3 0.18 [expr {$row + 1.55}] 0.51 [expr {$top + 0.5}]
via2 0.345 [expr {$row + 4.1}]
via1 0.345 [expr {$row + 4.1}]
mcon 0.345 [expr {$row + 4.1}]
via2 -1.38 [expr {$row + 2.05}]
rect metal3 -1.545 [expr {$row + 2.05}] -1.215 [expr {$top + 0.5}]

# valid
mcon -0.065 [expr {$row + 3.28}]
rect metal1 -0.065 [expr {$row + 3.135}] 1.7 [expr {$row + 3.425}]
via1 1.7 [expr {$row + 3.36}]
via2 1.7 [expr {$row + 3.36}]
rect metal3 1.535 [expr {$row + 3.36}] 1.865 [expr {$top + 0.5}]

# clock in, reset out
mcon -0.75 [expr {$row + 1.2}]
rect metal1 -0.865 [expr {$row + 0.75}] -0.635 [expr {$row + 1.2}]
via1 -0.75 [expr {$row + 0.75}]
via2 -0.75 [expr {$row + 0.75}]
rect metal3 -0.915 [expr {$row + 0.75}] -0.585 [expr {$top + 0.5}]
mcon 0 [expr {$row + 1.58}]
rect metal1 -0.115 [expr {$row + 0.6}] 0.115 [expr {$row + 1.58}]
via1 0 [expr {$row + 0.6}]
via2 0 [expr {$row + 0.6}]
via3 0 [expr {$row + 0.6}]

# supply straps, VSS inside VDD
mrect metal3 10.2 -10.5 10.8 [expr {$top + 0.5}]
mrect metal3 11.2 -10.5 11.8 [expr {$top + 0.5}]
foreach y [list $row $top] { mvia via1 10.5 $y; mvia via2 10.5 $y }
mvia via1 11.5 [expr {$row + 2.72}]
mvia via2 11.5 [expr {$row + 2.72}]
mvia via2 10.5 11.7
mvia via2 11.5 7.75
mvia via2 11.5 -8.4

# ports
proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
pin INP metal2 -11.8 4.99 -11.5 5.29 1
pin INN metal2 11.5 4.99 11.8 5.29 2
pin CLKC metal3 -0.915 [expr {$top + 0.2}] -0.585 [expr {$top + 0.5}] 3
pin OUTP metal3 -1.545 [expr {$top + 0.2}] -1.215 [expr {$top + 0.5}] 4
pin OUTN metal3 0.18 [expr {$top + 0.2}] 0.51 [expr {$top + 0.5}] 5
pin VALID metal3 1.535 [expr {$top + 0.2}] 1.865 [expr {$top + 0.5}] 6
pin VDD metal3 -11.8 [expr {$top - 0.1}] -11.2 [expr {$top + 0.5}] 7
pin VSS metal3 -10.8 [expr {$top - 0.1}] -10.2 [expr {$top + 0.5}] 8

# check and write
select top cell
drc on
drc catchup
drc check
drc catchup
set count [drc list count total]
puts "magic drc: $count"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    foreach b [lrange $boxes 0 3] { puts "      [lmap v $b {expr {$v * 0.005}}]" }
}
file mkdir build/gds
gds write build/gds/sar_comparator.gds
quit -noprompt
