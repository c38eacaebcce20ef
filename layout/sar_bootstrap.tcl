# run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar_bootstrap.tcl
drc off
snap internal
load sar_bootstrap -force

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr min($x1,$x2)]] [um [expr min($y1,$y2)]] [um [expr max($x1,$x2)]] [um [expr max($y1,$y2)]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr $x - 0.16] [expr $y - 0.16] [expr $x + 0.16] [expr $y + 0.16]
    rect metal2 [expr $x - 0.13] [expr $y - 0.16] [expr $x + 0.13] [expr $y + 0.16]
    rect via1 [expr $x - 0.13] [expr $y - 0.13] [expr $x + 0.13] [expr $y + 0.13]
}

proc via2 {x y} {
    rect metal2 [expr $x - 0.14] [expr $y - 0.225] [expr $x + 0.14] [expr $y + 0.225]
    rect metal3 [expr $x - 0.25] [expr $y - 0.25] [expr $x + 0.25] [expr $y + 0.25]
    rect via2 [expr $x - 0.14] [expr $y - 0.14] [expr $x + 0.14] [expr $y + 0.14]
}

proc via3 {x y} {
    rect metal3 [expr $x - 0.25] [expr $y - 0.25] [expr $x + 0.25] [expr $y + 0.25]
    rect metal4 [expr $x - 0.225] [expr $y - 0.225] [expr $x + 0.225] [expr $y + 0.225]
    rect via3 [expr $x - 0.16] [expr $y - 0.16] [expr $x + 0.16] [expr $y + 0.16]
}

proc riser {x y1 y2} {
    rect metal2 [expr $x - 0.13] [expr $y1 - 0.2] [expr $x + 0.13] [expr $y2 + 0.2]
}

proc track {y x1 x2} {
    rect metal1 [expr $x1 - 0.25] [expr $y - 0.15] [expr $x2 + 0.25] [expr $y + 0.15]
}

# rows: gencell puts a device's boundary corner at the box, and its tap ring centre on that boundary
set nring 1.2
set pring 11.2
set ndiff [expr $nring + 0.475]

# channel tracks
array set track_y {CBOT 4.9 CLKB 5.5 CLKS 6.1 TGATE 6.7 GATE 7.3}

# nmos with the gate contact on top and the tap ring on the vss rail
proc nmos {name type x w} {
    global nring
    box [um [expr $x - 0.79]] [um [expr $nring]] [um [expr $x - 0.79]] [um [expr $nring]]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
}

# pmos with the gate contact below, its tap ring tied on top (vdd) or on the left (ctop)
proc pmos {name x w tie} {
    global pring
    set half [expr $w / 2.0 + 0.655]
    box [um [expr $x - 0.79]] [um [expr $pring - 2 * $half]] [um [expr $x - 0.79]] [um [expr $pring - 2 * $half]]
    if {$tie eq "top"} {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 guard 1 topc 0 botc 1 viagt 100
    } else {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 guard 1 topc 0 botc 1 viagl 100
    }
}

# nmos gate up to its track
proc ngate {x w net} {
    global ndiff track_y
    set pad [expr $ndiff + $w + 0.16]
    rect metal1 [expr $x - 0.16] $pad [expr $x + 0.16] [expr $pad + 0.6]
    via1 $x [expr $pad + 0.4]
    riser $x [expr $pad + 0.4] $track_y($net)
    via1 $x $track_y($net)
}

# nmos drain or source up to its track, side -1 left, 1 right
proc nstrip {x w side net} {
    global ndiff track_y
    set inner [expr $x + $side * 0.105]
    set outer [expr $x + $side * 0.72]
    rect metal1 $inner $ndiff $outer [expr $ndiff + $w]
    set via_x [expr $x + $side * 0.5]
    set via_y [expr $ndiff + $w - 0.16]
    via1 $via_x $via_y
    if {$net ne ""} {
        riser $via_x $via_y $track_y($net)
        via1 $via_x $track_y($net)
    }
}

# nmos source down to the vss rail
proc nground {x} {
    global nring ndiff
    rect metal1 [expr $x - 0.335] $nring [expr $x - 0.105] $ndiff
}

# pmos gate down to its track
proc pgate {x w net} {
    global pring track_y
    set pad [expr $pring - $w - 0.68]
    rect metal1 [expr $x - 0.16] [expr $pad - 0.6] [expr $x + 0.16] $pad
    via1 $x [expr $pad - 0.4]
    riser $x $track_y($net) [expr $pad - 0.4]
    via1 $x $track_y($net)
}

# pmos right strip down to its track
proc pstrip {x w net} {
    global pring track_y
    set bottom [expr $pring - $w - 0.475]
    rect metal1 [expr $x + 0.105] $bottom [expr $x + 0.72] [expr $bottom + $w]
    via1 [expr $x + 0.5] [expr $bottom + 0.16]
    riser [expr $x + 0.5] $track_y($net) [expr $bottom + 0.16]
    via1 [expr $x + 0.5] $track_y($net)
}

# pmos source up to the vdd rail, side -1 left, 1 right
proc psupply {x side} {
    global pring
    set bottom [expr $pring - 0.475]
    rect metal1 [expr $x + $side * 0.105] $bottom [expr $x + $side * 0.335] [expr $pring + 0.3]
}

# pmos left strip and tap ring on ctop, up to the ctop bar on metal4
proc pctop {x w} {
    global pring
    set half [expr $w / 2.0 + 0.655]
    set centre [expr $pring - $half]
    rect metal1 [expr $x - 0.905] [expr $pring - $w - 0.475] [expr $x - 0.105] [expr $pring - 0.475]
    via1 [expr $x - 0.5] $centre
    via2 [expr $x - 0.5] $centre
    via3 [expr $x - 0.5] $centre
    return $centre
}

# devices
nmos xinvn nfet_01v8 1.5 1
nmos xtgn nfet_01v8 4.0 0.5
nmos xdis nfet_01v8 6.5 1
nmos xoff nfet_01v8 9.0 2
nmos xcas nfet_01v8 11.5 2
nmos xin nfet_01v8_lvt 14.0 1
nmos xsw nfet_01v8_lvt 16.5 4
pmos xinvp 1.5 1 top
pmos xtgp 5.0 0.5 top
pmos xtg 9.5 2 left
pmos xchg 12.9 1 left

# bootstrap capacitor, capm from x 14.2 and y 7.2
box [um [expr 14.2 - 0.2]] [um [expr 7.2 - 0.2]] [um [expr 14.2 - 0.2]] [um [expr 7.2 - 0.2]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcb w 9 l 9

# rails
rect metal1 0 [expr $nring - 0.8] 17.5 [expr $nring + 0.115]
rect metal1 0 [expr $pring - 0.115] 6.5 [expr $pring + 0.7]
rect metal1 6.5 [expr $pring + 0.15] 13.3 [expr $pring + 0.7]

# hold-phase inverter
nground 1.5
ngate 1.5 1 CLKS
nstrip 1.5 1 1 CLKB
psupply 1.5 -1
pgate 1.5 1 CLKS
pstrip 1.5 1 CLKB

# top-plate gate drive
ngate 4.0 0.5 CLKS
nstrip 4.0 0.5 -1 CBOT
nstrip 4.0 0.5 1 TGATE
psupply 5.0 -1
pgate 5.0 0.5 CLKS
pstrip 5.0 0.5 TGATE
set tg_ctop [pctop 9.5 2]
pgate 9.5 2 TGATE
pstrip 9.5 2 GATE

# bottom-plate discharge
nground 6.5
ngate 6.5 1 CLKB
nstrip 6.5 1 1 CBOT

# gate pull-down, cascode gate on vdd
nground 9.0
ngate 9.0 2 CLKB
rect metal1 9.105 $ndiff 11.395 [expr $ndiff + 0.5]
set pad [expr $ndiff + 2 + 0.16]
rect metal1 11.34 $pad 11.66 [expr $pad + 0.6]
via1 11.5 [expr $pad + 0.4]
riser 11.5 [expr $pad + 0.4] [expr $pring + 0.425]
via1 11.5 [expr $pring + 0.425]
nstrip 11.5 2 1 GATE

# top-plate charge
set chg_ctop [pctop 12.9 1]
psupply 12.9 1
pgate 12.9 1 GATE

# bottom-plate input device, its drain up to the capacitor's plate
ngate 14.0 1 GATE
nstrip 14.0 1 -1 CBOT
rect metal3 13.275 7.0 14.2 9.0
via2 13.5 7.45
riser 13.5 $track_y(CBOT) 7.45

# ctop bar from the transistors to the top plate
rect metal4 8.775 9.4 14.6 10.2
rect metal4 8.775 [expr $tg_ctop - 0.225] 9.225 9.4
rect metal4 12.175 10.2 12.625 [expr $chg_ctop + 0.225]

# sampling switch, source and drain on wide metal
ngate 16.5 4 GATE
rect metal1 14.105 $ndiff 16.395 [expr $ndiff + 1]
rect metal1 15.3 $ndiff 16.395 [expr $ndiff + 4]
rect metal2 15.3 $ndiff 16.3 [expr $ndiff + 4]
rect metal3 15.3 $ndiff 16.3 [expr $ndiff + 4]
rect metal2 16.7 $ndiff 24.9 [expr $ndiff + 4]
foreach y {0.4 1.2 2.0 2.8 3.6} {
    rect via1 15.67 [expr $ndiff + $y - 0.13] 15.93 [expr $ndiff + $y + 0.13]
    rect via2 15.66 [expr $ndiff + $y - 0.14] 15.94 [expr $ndiff + $y + 0.14]
}

# keep the drain's metal1 under 3 um tall, clear of the wide-metal spacing to the source and gate
rect metal1 16.605 $ndiff 24.9 [expr $ndiff + 2.9]
foreach y {0.4 1.4 2.4} {
    foreach x {17.2 18.2 19.2 20.2} {
        rect via1 [expr $x - 0.13] [expr $ndiff + $y - 0.13] [expr $x + 0.13] [expr $ndiff + $y + 0.13]
    }
}
rect metal3 0 [expr $ndiff + 0.1] 15.5 [expr $ndiff + 0.9]

# channel tracks
track $track_y(CBOT) 3.5 13.5
track $track_y(CLKB) 2.0 9.0
track $track_y(CLKS) 0.25 5.0
track $track_y(TGATE) 4.5 9.5
track $track_y(GATE) 10.0 16.5

# ports and probed nets
proc tag {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
tag VIN metal3 0.2 [expr $ndiff + 0.5]
tag VOUT metal2 24.7 [expr $ndiff + 2]
tag CLKS metal1 0.2 $track_y(CLKS)
tag VDD metal1 0.2 [expr $pring + 0.4]
tag VSS metal1 0.2 [expr $nring - 0.4]
tag GATE metal1 11.0 $track_y(GATE)
tag CTOP metal4 11.0 9.8

select top cell
file mkdir build/gds
gds write build/gds/sar_bootstrap.gds
drc on
drc check
drc catchup
puts "drc count [drc listall count]"
foreach {why boxes} [drc listall why] { puts "drc $why: [llength $boxes] at [lindex $boxes 0]" }
quit -noprompt
