# LNA core layout

# Device sizes as on the sheets, in um: total w, l and fingers of a MOSFET, w and l of a resistor or
# capacitor. LVS compares them with build/spice/lna_core.spice within 1 %, so a resize on a sheet
# needs the same edit here.
array set size {
    M1          {120 0.13 24}
    M1C         {120 0.13 24}
    CIN         {45 45}
    CEX         {30 30}
    RBIAS       {0.5 60}
    RP          {2 2}
    MREPLICAB1  {2.5 0.13 1}
    CB1         {26 26}
    M2          {13.84 0.26 4}
    MG2R        {6.92 0.26 2}
    MSINK       {13.84 0.26 4}
    M3          {100 0.3 20}
    MOFF2       {40 0.13 8}
    RL2         {1 15}
    RD          {1 30}
    RG2         {0.5 4}
    CC1         {24 24}
    CDIV        {5 5}
    CC2         {7 7}
    CG2         {20 20}
    MTRIM       {8 1 2}
    MPTRIMDIODE {32 1 8}
    MTRIMOFF    {1 0.13 1}
    MSWITCHBASE {42 0.13 21}
    MSWITCH0    {4 0.13 2}
    MSWITCH1    {8 0.13 4}
    MSWITCH2    {16 0.13 8}
    MREF        {14 1 7}
    MFEED       {10 1 5}
    MFEEDTRIM   {14.1 1 7}
    MENABLE     {4 0.13 2}
    MREPLICABUF {2.5 0.13 1}
    MPDIODE     {32 1 8}
    MSOURCEB1   {87.4 1 22}
    MSOURCEBUF  {42.5 1 11}
    CPBIAS      {20 20}
    CPTRIM      {20 20}
    CBUF        {26 26}
    CB3         {26 26}
    RB3         {0.5 40}
    MCLAMPG2    {1 0.13 1}
    MCLAMPB3    {1 0.13 1}
    INVERTERP   {1 0.13 1}
    INVERTERN   {0.5 0.13 1}
}

# Start the cell
drc off
load lna_core
puts "lna_core: drawing"

# Paint one box in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a stack of contacts centred on a point
proc via {types x y {w 0.3} {h 0.3}} {
    foreach type $types {
        rect $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
}

# Paint a tap with diffusion around its contact area
# Magic puts the cuts of a tap on a fixed grid with no border, so the diffusion is drawn 0.1 um
# wider than the contact area to keep Cnt.c wherever the ends fall.
proc tap {type x1 y1 x2 y2} {
    set diffusion [expr {$type eq "psc" ? "psd" : "nsd"}]
    rect $diffusion [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $type $x1 $y1 $x2 $y2
}

# Label a port on a metal box
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Place a generated device with its lower left corner at x y and return its box
proc place {type name x y params} {
    set params [dict merge [sg13g2::${type}_defaults] $params]
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    lassign [box values] x1 y1
    move e [expr {$x - $x1}]um
    move n [expr {$y - $y1}]um
    set bounds [box values]
    select clear
    return $bounds
}

# Place a MOSFET, gate bar at the bottom, and keep its strip centres and strip ends
proc mos {name type x y} {
    global size dev
    lassign $size($name) w l fingers
    set finger [expr {round(double($w) / $fingers * 200.0) / 200.0}]
    lassign [place $type $name $x $y [dict create w $finger l $l nf $fingers conn_gates 1 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 guard 0]] x1 y1 x2 y2
    set pitch [expr {$l + 0.38}]
    set centre [expr {($x1 + $x2) / 2.0}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$centre + ($i - $fingers / 2.0) * $pitch}]
    }
    set dev($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 strips $strips \
        bottom [expr {$y1 + 0.44}] top [expr {$y1 + 0.30 + $finger}]]
}

# Place a resistor or capacitor, and keep its box and the centres of a resistor's end pads
proc passive {type name x y {params {}}} {
    global size dev
    lassign $size($name) w l
    if {$type ne "cap_cmim"} {
        set params [dict merge [dict create guard 0 bar 0] $params]
    }
    lassign [place $type $name $x $y [dict merge [dict create w $w l $l] $params]] x1 y1 x2 y2
    set dev($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        x [expr {($x1 + $x2) / 2.0}] low [expr {$y1 + 0.33}] high [expr {$y2 - 0.33}]]
}

# Read one value of a placed device
proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# Give the width of a MOSFET before it is placed, with the nwell of a PMOS
proc span {name type} {
    global size
    lassign $size($name) w l fingers
    return [expr {$fingers * ($l + 0.38) + 0.3 + ($type eq "sg13_lv_pmos" ? 0.62 : 0.0)}]
}

# Give a strip centre by index from the left (end for the last)
proc strip {name index} {
    return [lindex [get $name strips] $index]
}

# Give the index of the last strip on one side (0 drain, 1 source)
proc last {name side} {
    set count [llength [get $name strips]]
    return [expr {($count - 1 - $side) % 2 == 0 ? $count - 1 : $count - 2}]
}

# Join one side of a MOSFET (0 drain, 1 source) with a Metal2 strap, low or high on the strips
proc strap {name side where} {
    set height [expr {min(1.0, ([get $name top] - [get $name bottom] - 0.32) / 2.0)}]
    if {$where eq "low"} {
        set y1 [expr {[get $name bottom] + 0.06}]
    } else {
        set y1 [expr {[get $name top] - 0.05 - $height}]
    }
    set y2 [expr {$y1 + $height}]
    set strips [get $name strips]
    set xs {}
    for {set i $side} {$i < [llength $strips]} {incr i 2} {
        set x [lindex $strips $i]
        lappend xs $x
        rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
    set left [expr {[lindex $xs 0] - 0.15}]
    set right [expr {[lindex $xs end] + 0.15}]
    if {[llength $xs] == 1} {
        if {$side == 0} {set left [expr {$left - 0.35}]} else {set right [expr {$right + 0.35}]}
    }
    rect metal2 $left $y1 $right $y2
    return [list $y1 $y2]
}

# Bring the gate bar down to a Metal2 pad below the device at x, and return the pad's centre
proc gatepin {name x} {
    set y [get $name y1]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.6}] [expr {$x + 0.15}] [expr {$y + 0.23}]
    via via1 $x [expr {$y - 0.4}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.75}] [expr {$x + 0.15}] [expr {$y - 0.25}]
    return [expr {$y - 0.4}]
}

# Tie every drain strip to the gate bar
proc diode {name} {
    set strips [get $name strips]
    for {set i 0} {$i < [llength $strips]} {incr i 2} {
        set x [lindex $strips $i]
        rect metal1 [expr {$x - 0.13}] [expr {[get $name y1] + 0.07}] [expr {$x + 0.13}] [expr {[get $name bottom] + 0.1}]
    }
}

# Draw the supply rings, VSS outside and VDD inside, Metal4 across and Metal3 up the sides
foreach {a b} {0.5 2.5 3.5 5.5} {
    set c [expr {200.0 - $b}]
    set d [expr {200.0 - $a}]
    rect metal4 $a $a $d $b
    rect metal4 $a $c $d $d
    rect metal3 $a $a $b $d
    rect metal3 $c $a $d $d
    foreach {x y} [list $a $a $c $a $a $c $c $c] {
        rect via3 [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 1.7}] [expr {$y + 1.7}]
    }
}
pin VSS metal4 80 0.5 90 2.5
pin VDD metal4 80 3.5 90 5.5

# Draw the VSS rail under the amplifier and compensator rows and the VDD rail above them
set yvss 111.3
rect metal2 1.0 [expr {$yvss - 0.5}] 100.0 [expr {$yvss + 0.5}]
via via2 1.5 $yvss 0.6 0.6
set yvdd 130.0
rect metal4 3.5 [expr {$yvdd - 0.5}] 196.5 [expr {$yvdd + 0.5}]
via via3 4.5 $yvdd 0.8 0.8
via via3 195.5 $yvdd 0.8 0.8
array set bus {VB1 84.0 VG2 86.0 VB3 88.0 EN 90.0}

# Place the input capacitors
# Magic's generator stops cap_cmim at 30 um a side unless its limits are lifted, while the kit's
# rules allow CIN's 45 um.
puts "lna_core: amplifier"
passive cap_cmim CIN 8 148 {wmax 0 lmax 0}
passive cap_cmim CEX 8 112 {wmax 0 lmax 0}
pin G metal6 [expr {[get CIN x1] + 2.0}] [expr {[get CIN y1] + 20.0}] [expr {[get CIN x1] + 6.0}] [expr {[get CIN y1] + 24.0}]

# Place M1 under the cascode, with one Metal2 plate as CASC
mos M1 sg13_lv_nmos 44 113.5
mos M1C sg13_lv_nmos 44 [expr {[get M1 y2] + 1.0}]
lassign [strap M1 1 low] ys1 ys2
lassign [strap M1 0 high] yc1
lassign [strap M1C 1 low] - yc2
lassign [strap M1C 0 high] yo1 yo2
rect metal2 [expr {[get M1 x1] + 0.05}] $yc1 [expr {[get M1 x2] - 0.05}] $yc2

# Run the GATE line from both ends of M1's gate bar up to the capacitors
set ygate [gatepin M1 [strip M1 0]]
gatepin M1 [strip M1 end]
rect metal2 42.55 [expr {$ygate - 0.15}] [expr {[strip M1 end] + 0.15}] [expr {$ygate + 0.15}]
via via2 42.75 $ygate
rect metal3 42.55 [expr {$ygate - 0.2}] 42.95 147.3

# Join the CIN bottom plate and the CEX top plate
rect metal5 41.0 143.9 44.5 148.2
rect metal6 37.0 138.0 44.5 141.0
rect metal6 41.0 138.0 44.5 146.6
via via5 42.75 145.0 1.1 1.1
via {via2 via3 via4} 42.75 147.0 0.6 0.6

# Join the CEX bottom plate to the M1 source strap
rect metal5 39.0 113.0 41.4 116.0
via {via2 via3 via4} 40.6 114.5 0.6 0.6
pin S metal2 40.3 $ys1 [strip M1 1] $ys2

# Tie the cascode gate bar to the VDD ring
set ybar [expr {[get M1C y1] + 0.15}]
rect metal1 42.9 [expr {$ybar - 0.08}] [strip M1C 0] [expr {$ybar + 0.08}]
rect metal1 42.9 [expr {$ybar - 0.3}] 43.5 [expr {$ybar + 0.25}]
via via1 43.2 $ybar
rect metal2 4.0 [expr {$ybar - 0.15}] 43.35 [expr {$ybar + 0.15}]
via via2 4.5 $ybar

# Tap the amplifier row to the VSS rail
set xtap [expr {max([get M1 x2], [get M1C x2]) + 0.7}]
tap psc $xtap [expr {[get M1 y1] + 0.4}] [expr {$xtap + 0.36}] [expr {[get M1C y2] - 0.4}]
rect metal1 $xtap $yvss [expr {$xtap + 0.36}] [expr {[get M1 y1] + 0.5}]
via via1 [expr {$xtap + 0.18}] [expr {$yvss + 0.2}] 0.2 0.4

# Place the VB1 replica beside M1, down to the VB1 rail
mos MREPLICAB1 sg13_lv_nmos [expr {$xtap + 1.2}] [get M1 y1]
diode MREPLICAB1
set xdrain [strip MREPLICAB1 0]
set xsource [strip MREPLICAB1 1]
via via1 $xsource [expr {([get MREPLICAB1 bottom] + [get MREPLICAB1 top]) / 2.0}] 0.2 0.5
rect metal2 [expr {$xsource - 0.15}] $yvss [expr {$xsource + 0.15}] [expr {[get MREPLICAB1 top] - 0.5}]
set y [expr {[get MREPLICAB1 top] - 0.3}]
via {via1 via2} $xdrain $y 0.2 0.4
rect metal2 [expr {$xdrain - 0.15}] [expr {$y - 0.35}] [expr {$xdrain + 0.15}] [expr {$y + 0.35}]
rect metal3 [expr {$xdrain - 0.2}] [expr {$bus(VB1) - 0.2}] [expr {$xdrain + 0.2}] [expr {$y + 0.2}]
via via3 $xdrain $bus(VB1) 0.4 0.4

# Take OUT from the cascode drain strap, with RP above it to VDD
rect metal2 [strip M1C 0] $yo1 72.0 $yo2
set yout [expr {($yo1 + $yo2) / 2.0}]
passive rppd RP 60.5 [expr {$yo2 + 1.0}]
rect metal2 [expr {[get RP x] - 0.3}] $yo1 [expr {[get RP x] + 0.3}] [expr {[get RP low] + 0.3}]
rect metal2 [expr {[get RP x] - 0.3}] [expr {[get RP high] - 0.3}] [expr {[get RP x] + 0.3}] [expr {[get RP high] + 0.8}]
via {via2 via3} [get RP x] [expr {[get RP high] + 0.5}] 0.4 0.4
rect metal3 [expr {[get RP x] - 0.2}] $yvdd [expr {[get RP x] + 0.2}] [expr {[get RP high] + 0.7}]
via via3 [get RP x] $yvdd 0.4 0.4

# Place RBIAS from the VB1 rail up to the GATE line
passive rppd RBIAS 66.0 [expr {$bus(VB1) - 0.6}]
rect metal2 42.45 [expr {[get RBIAS high] - 0.3}] [expr {[get RBIAS x] + 0.3}] [expr {[get RBIAS high] + 0.3}]
rect metal3 42.55 147.0 42.95 [expr {[get RBIAS high] + 0.3}]
via via2 42.75 [get RBIAS high]
rect metal2 [expr {[get RBIAS x] - 0.3}] [expr {[get RBIAS low] - 0.3}] [expr {[get RBIAS x] + 0.3}] [expr {[get RBIAS low] + 0.3}]
via {via2 via3} [get RBIAS x] [get RBIAS low] 0.4 0.4

# Place CB1, VB1 on its top plate and VSS on its bottom plate
passive cap_cmim CB1 8 72
rect metal6 30.0 [expr {$bus(VB1) - 1.2}] 41.0 [expr {$bus(VB1) + 1.2}]
rect metal5 37.2 [expr {$bus(VB1) - 1.2}] 41.0 [expr {$bus(VB1) + 1.2}]
via via5 39.6 $bus(VB1) 1.0 1.0
via via4 37.9 $bus(VB1) 0.6 0.6
rect metal5 6.6 73.0 8.5 76.0
via {via2 via3 via4} 7.2 74.5 0.6 0.6
rect metal2 1.0 74.2 7.5 74.8
via via2 1.5 74.5

# Place the compensator row (MOFF2, M2, MG2R, MSINK) with M3 above it
puts "lna_core: compensator"
set yrow 113.5
mos MOFF2 sg13_lv_nmos 76.5 $yrow
mos M2 sg13_lv_nmos [expr {[get MOFF2 x2] + 1.0}] $yrow
set xgate2 [expr {[get M2 x2] + 0.75}]
mos MG2R sg13_lv_nmos [expr {$xgate2 + 0.75}] $yrow
mos MSINK sg13_lv_nmos [expr {[get MG2R x2] + 1.0}] $yrow
set ytop [expr {max([get MOFF2 y2], [get M2 y2], [get MG2R y2], [get MSINK y2])}]
mos M3 sg13_lv_nmos [expr {[get MSINK x2] + 1.5 - [span M3 sg13_lv_nmos]}] [expr {$ytop + 1.2}]

# Tap the compensator row to the VSS rail
set xtap [expr {[get MSINK x2] + 0.7}]
tap psc $xtap [expr {$yrow + 0.4}] [expr {$xtap + 0.36}] [expr {$ytop - 0.4}]
rect metal1 $xtap $yvss [expr {$xtap + 0.36}] [expr {$yrow + 0.5}]
via via1 [expr {$xtap + 0.18}] [expr {$yvss + 0.2}] 0.2 0.4

# Drop the MOFF2, MG2R and MSINK sources to the VSS rail
foreach name {MOFF2 MG2R MSINK} {
    lassign [strap $name 1 low] y1 y2
    set x [strip $name [last $name 1]]
    rect metal2 [expr {$x - 0.15}] $yvss [expr {$x + 0.15}] $y2
}

# Join the MOFF2 drain strap to the M2 source strap (source2)
lassign [strap MOFF2 0 high] - y2
lassign [strap M2 1 low] y3 y4
set x [expr {[get MOFF2 x2] + 0.3}]
rect metal2 [expr {[strip MOFF2 end] - 0.15}] [expr {$y2 - 0.8}] [expr {$x + 0.4}] $y2
rect metal2 $x $y3 [expr {$x + 0.4}] $y2
rect metal2 $x $y3 [strip M2 1] $y4

# Run the gate2 line from both ends of M2's gate bar up to the capacitors
set ygate [gatepin M2 [strip M2 0]]
gatepin M2 [strip M2 end]
rect metal2 [expr {[strip M2 0] - 0.15}] [expr {$ygate - 0.15}] [expr {$xgate2 + 0.2}] [expr {$ygate + 0.15}]
via via2 $xgate2 $ygate
set yjunction 151.5
rect metal3 [expr {$xgate2 - 0.2}] [expr {$ygate - 0.2}] [expr {$xgate2 + 0.2}] [expr {$yjunction + 3.3}]

# Join the M2 drain strap to the M3 gate and RL2 (drain2)
lassign [strap M2 0 high] - y2
set yd2 [gatepin M3 [strip M3 0]]
rect metal2 [expr {[strip M2 0] - 0.15}] $y2 [expr {[strip M2 0] + 0.15}] $yd2
passive rsil RL2 74.32 [expr {$yd2 - 0.33}]
rect metal2 [get RL2 x] [expr {$yd2 - 0.15}] [expr {max([strip M2 0], [strip M3 0]) + 0.15}] [expr {$yd2 + 0.15}]
via {via2 via3} [get RL2 x] [get RL2 high] 0.4 0.4
rect metal3 [expr {[get RL2 x] - 0.2}] $yvdd [expr {[get RL2 x] + 0.2}] [expr {[get RL2 high] + 0.2}]
via via3 [get RL2 x] $yvdd 0.4 0.4

# Join the MSINK drain strap to the M3 source strap and RD (source3)
lassign [strap MSINK 0 high] - y2
lassign [strap M3 1 low] y3 y4
rect metal2 [expr {[strip MSINK end] - 0.15}] $y2 [expr {[strip MSINK end] + 0.15}] $y4
passive rsil RD [expr {[get M3 x2] + 2.0}] [expr {($y3 + $y4) / 2.0 - 0.33}]
rect metal2 [strip M3 1] $y3 [get RD x] $y4

# Tie the M3 drain to the VDD rail
lassign [strap M3 0 high] y1 y2
set x [strip M3 end]
via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 0.6
rect metal3 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$yvdd + 0.2}]
via via3 $x $yvdd 0.4 0.4

# Run VG2 from the MG2R diode down to its rail and up through RG2 to gate2
diode MG2R
set x [strip MG2R 0]
set y [expr {[get MG2R top] - 0.3}]
via {via1 via2} $x $y 0.2 0.4
rect metal2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.35}]
passive rppd RG2 [expr {$x + 0.3}] 138.0
rect metal3 [expr {$x - 0.2}] [expr {$bus(VG2) - 0.2}] [expr {$x + 0.2}] [expr {[get RG2 low] + 0.2}]
via via3 $x $bus(VG2) 0.4 0.4
via via2 $x [get RG2 low]
rect metal2 [expr {$x - 0.15}] [expr {[get RG2 low] - 0.15}] [expr {[get RG2 x] + 0.3}] [expr {[get RG2 low] + 0.15}]
rect metal2 [expr {$xgate2 - 0.15}] [expr {[get RG2 high] - 0.15}] [expr {[get RG2 x] + 0.3}] [expr {[get RG2 high] + 0.15}]
via via2 $xgate2 [get RG2 high]

# Drop the MSINK gate to VB3 and the MOFF2 gate to EN
foreach {name net} {MSINK VB3 MOFF2 EN} {
    set x [strip $name 0]
    set y [gatepin $name $x]
    via via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$bus($net) - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $bus($net) 0.4 0.4
}

# Place CC1 and CC2 above the row and CDIV under CC1
passive cap_cmim CC1 74 156
passive cap_cmim CC2 [expr {[get CC1 x2] + 4.8}] 156
passive cap_cmim CDIV 76 [expr {$yjunction - 5.5}]

# Join the CC1 bottom plate and the CDIV top plate (gate2)
rect metal5 [expr {$xgate2 - 1.5}] [expr {$yjunction - 0.3}] [expr {$xgate2 + 1.5}] 156.2
rect metal6 80.0 [expr {$yjunction - 4.5}] [expr {$xgate2 + 1.5}] [expr {$yjunction - 2.0}]
rect metal6 [expr {$xgate2 - 1.5}] [expr {$yjunction - 4.5}] [expr {$xgate2 + 1.5}] [expr {$yjunction + 1.7}]
via via5 $xgate2 [expr {$yjunction + 0.7}] 1.0 1.0
via {via2 via3 via4} $xgate2 [expr {$yjunction + 3.0}] 0.6 0.6

# Drop the CDIV bottom plate to the VSS rail
rect metal5 72.5 [expr {$yjunction - 5.0}] 76.2 [expr {$yjunction - 2.0}]
via {via2 via3 via4} 73.2 [expr {$yjunction - 3.5}] 0.6 0.6
rect metal3 72.95 $yvss 73.45 [expr {$yjunction - 3.5}]
via via2 73.2 $yvss 0.4 0.6

# Run OUT up to the CC1 top plate and across to the CC2 bottom plate
via via2 71.0 $yout 0.4 0.6
rect metal3 70.8 $yout 71.2 157.4
via {via3 via4} 71.0 157.1 0.6 0.6
pin OUT metal5 69.5 156.5 72.5 159.5
via via5 71.0 158.7 1.0 1.0
rect metal6 70.1 157.8 75.5 160.3
set x [get CC1 x2]
rect metal6 [expr {$x - 1.2}] 160.0 [expr {$x + 2.9}] 162.5
rect metal5 [expr {$x + 1.2}] 159.5 [expr {[get CC2 x1] + 0.2}] 163.5
via via5 [expr {$x + 2.0}] 161.25 1.0 1.0

# Join the RD top to the CC2 top plate (inject)
set x [get RD x]
set y [get RD high]
via {via2 via3 via4} $x $y 0.6 0.6
rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 3.3}] [expr {max($y + 0.6, 154.3)}]
via via5 [expr {$x + 2.3}] 153.0 1.0 1.0
rect metal6 [expr {$x + 1.3}] 151.9 [expr {[get CC2 x1] + 2.4}] 154.2
rect metal6 [expr {[get CC2 x1] + 0.8}] 151.9 [expr {[get CC2 x1] + 2.5}] 157.5

# Place CG2, VG2 on its top plate and VSS on its bottom plate
passive cap_cmim CG2 78 58
set x [expr {[get CG2 x1] + 5.0}]
rect metal6 [expr {$x - 1.0}] [expr {[get CG2 y2] - 3.0}] [expr {$x + 1.0}] [expr {$bus(VG2) + 1.0}]
rect metal5 [expr {$x - 1.0}] [expr {$bus(VG2) - 1.0}] [expr {$x + 1.0}] [expr {$bus(VG2) + 1.0}]
via via5 $x [expr {$bus(VG2) + 0.2}] 1.0 1.0
via via4 [expr {$x + 0.6}] $bus(VG2) 0.6 0.4
set x [expr {[get CG2 x2] - 5.0}]
rect metal5 [expr {$x - 1.5}] [expr {[get CG2 y1] - 2.5}] [expr {$x + 1.5}] [expr {[get CG2 y1] + 0.5}]
via {via3 via4} $x [expr {[get CG2 y1] - 1.7}] 0.6 0.6
rect metal3 [expr {$x - 0.3}] 1.0 [expr {$x + 0.3}] [expr {[get CG2 y1] - 1.4}]
via via3 $x 1.5 0.6 0.6

# Place the trim units common-centroid, 7 by 5 in a ring of dummies, rows listed from the bottom
# (B base, 0 to 2 the bit groups), each row with Metal2 tracks for VDD, BASE and GROUP0 to GROUP2
puts "lna_core: trim array"
set pattern {
    {B B 1 B 2 B B}
    {B 2 B 1 B 2 B}
    {2 B 0 B 0 B 2}
    {B 2 B 1 B 2 B}
    {B B 2 B 1 B B}
}
array set next {B 1 0 22 1 24 2 28}
array set track {D 0 B 1 0 2 1 3 2 4}
lassign $size(MTRIM) w l fingers
set finger [expr {double($w) / $fingers}]
set pitchx [expr {$fingers * ($l + 0.38) + 1.24}]
set pitchy [expr {$finger + 2.2}]
set tpitch [expr {($finger - 0.12) / 5.0}]
set ax 128.0
set ay 12.0
set xright [expr {$ax + 9 * $pitchx - 0.63}]
set xcollect [expr {$xright + 4.5}]
set dummies 0
for {set row 0} {$row < 7} {incr row} {
    set y [expr {$ay + $row * $pitchy}]
    for {set column 0} {$column < 9} {incr column} {
        if {$row >= 1 && $row <= 5 && $column >= 1 && $column <= 7} {
            set group [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
            set name [format MTRIM%02d $next($group)]
            incr next($group)
        } else {
            set group D
            set name [format DTRIM%02d [incr dummies]]
        }
        set size($name) $size(MTRIM)
        mos $name sg13_lv_pmos [expr {$ax + $column * $pitchx}] $y
        set unit($column,$row) $name
        foreach index {0 1 2} {
            set k [expr {$index == 1 ? 0 : $track($group)}]
            set yt [expr {[get $name bottom] + 0.11 + $k * $tpitch}]
            rect via1 [expr {[strip $name $index] - 0.1}] $yt [expr {[strip $name $index] + 0.1}] [expr {$yt + $tpitch - 0.3}]
        }
        if {$group eq "D"} {
            set x [strip $name 1]
            rect metal1 [expr {$x - 0.13}] [expr {$y + 0.07}] [expr {$x + 0.13}] [expr {[get $name bottom] + 0.1}]
        }
    }

    # Run the row's tracks from the left tap to their collectors
    set tracks [expr {$row >= 1 && $row <= 5 ? 5 : 1}]
    for {set k 0} {$k < $tracks} {incr k} {
        set yt [expr {[get $unit(0,$row) bottom] + 0.11 + $k * $tpitch}]
        set xc [expr {$xcollect + $k * 0.8}]
        rect metal2 [expr {$ax - 1.0}] $yt [expr {$xc + 0.2}] [expr {$yt + $tpitch - 0.3}]
        via via2 $xc [expr {$yt + ($tpitch - 0.3) / 2.0}] 0.3 [expr {$tpitch - 0.3}]
    }
    set yt [expr {[get $unit(0,$row) bottom] + 0.11}]
    foreach xtap [list [expr {$ax - 0.38}] [expr {$xright + 0.6}]] {
        rect via1 [expr {$xtap - 0.1}] $yt [expr {$xtap + 0.1}] [expr {$yt + $tpitch - 0.3}]
    }

    # Join the row's gate bars and drop a PTRIM pin between the middle columns
    if {$tracks == 5} {
        set ybar [expr {$y + 0.15}]
        rect metal1 [strip $unit(1,$row) 0] [expr {$ybar - 0.08}] [strip $unit(7,$row) end] [expr {$ybar + 0.08}]
        set xptrim [expr {([strip $unit(3,$row) end] + [strip $unit(4,$row) 0]) / 2.0}]
        set yptrim [gatepin $unit(3,$row) $xptrim]
        via via2 $xptrim $yptrim
        if {$row == 1} {set yptrim1 $yptrim}
    }
}
set ytop [expr {$ay + 7 * $pitchy - 2.0}]

# Tap the array on both sides through its VDD tracks
foreach xtap [list [expr {$ax - 0.38}] [expr {$xright + 0.6}]] {
    tap nsc [expr {$xtap - 0.18}] [expr {$ay + 0.5}] [expr {$xtap + 0.18}] $ytop
}

# Draw the collectors, VDD down to the ring
for {set k 0} {$k < 5} {incr k} {
    set xc [expr {$xcollect + $k * 0.8}]
    set ybottom [expr {$k == 0 ? 4.5 : [get $unit(0,1) bottom]}]
    rect metal3 [expr {$xc - 0.2}] $ybottom [expr {$xc + 0.2}] [expr {$ytop + 8.0 + $k * 0.8}]
}
via via3 $xcollect 4.5 0.4 0.6

# Place the switch row above the array, with the PTRIM diode over the PTRIM line
puts "lna_core: switches"
set ys [expr {$ay + 7 * $pitchy + 2.7}]
set p sg13_lv_pmos
set x [expr {$xptrim + 1.0 - [span MPTRIMDIODE $p]}]
mos MPTRIMDIODE $p $x $ys
mos MTRIMOFF $p [expr {$x - 1.0 - [span MTRIMOFF $p]}] $ys
mos MSWITCHBASE $p [expr {[get MTRIMOFF x1] - 1.0 - [span MSWITCHBASE $p]}] $ys
mos MSWITCH0 $p [expr {[get MPTRIMDIODE x2] + 1.0}] $ys
mos MSWITCH1 $p [expr {[get MSWITCH0 x2] + 1.0}] $ys
mos MSWITCH2 $p [expr {[get MSWITCH1 x2] + 1.0}] $ys
set ystop [expr {max([get MPTRIMDIODE y2], [get MSWITCHBASE y2])}]

# Run the PTRIM line up to the diode, and join the diode's drain to MTRIMOFF's
rect metal3 [expr {$xptrim - 0.2}] [expr {$yptrim1 - 0.2}] [expr {$xptrim + 0.2}] [expr {$ys - 0.2}]
via via2 $xptrim [gatepin MPTRIMDIODE $xptrim]
diode MPTRIMDIODE
lassign [strap MTRIMOFF 0 high] - y0
lassign [strap MPTRIMDIODE 0 high] y1 y2
set x [strip MTRIMOFF 0]
rect metal2 [expr {$x - 0.5}] $y0 [expr {$x - 0.1}] $y2
rect metal2 [expr {$x - 0.5}] $y1 [strip MPTRIMDIODE 0] $y2
set xptrimup [strip MPTRIMDIODE end]

# Tap the switch row into a VDD rail out to the VDD collector
set yntap [expr {$ystop + 0.6}]
tap nsc [get MSWITCHBASE x1] $yntap [get MSWITCH2 x2] [expr {$yntap + 0.36}]
rect metal2 [get MSWITCHBASE x1] [expr {$yntap - 0.1}] [expr {$xcollect + 0.2}] [expr {$yntap + 0.46}]
for {set x [expr {[get MSWITCHBASE x1] + 0.5}]} {$x < [get MSWITCH2 x2] - 0.3} {set x [expr {$x + 2.0}]} {
    rect via1 [expr {$x - 0.1}] [expr {$yntap + 0.03}] [expr {$x + 0.1}] [expr {$yntap + 0.33}]
}
via via2 $xcollect [expr {$yntap + 0.18}] 0.3 0.5
rect metal3 [expr {$xcollect - 0.2}] $ytop [expr {$xcollect + 0.2}] [expr {$yntap + 0.46}]
rect nwell [expr {$ax - 1.2}] [expr {$ay - 1.0}] [expr {$xright + 1.4}] [expr {$ys - 0.9}]
rect nwell [expr {[get MSWITCHBASE x1] - 0.6}] [expr {$ys - 1.0}] [expr {$xright + 1.4}] [expr {$yntap + 1.0}]

# Tie the sources of the PTRIM diode and MTRIMOFF to the VDD rail
foreach name {MTRIMOFF MPTRIMDIODE} {
    lassign [strap $name 1 low] y1 y2
    set x [strip $name 1]
    via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$yntap + 0.36}]
    via via2 $x [expr {$yntap + 0.18}] 0.3 0.5
}

# Join each switch source to its collector on Metal4 (BASE, GROUP0 to GROUP2)
set k 1
foreach name {MSWITCHBASE MSWITCH0 MSWITCH1 MSWITCH2} {
    lassign [strap $name 1 low] y1 y2
    set x [strip $name 1]
    set yline [expr {$ytop + 8.0 + $k * 0.8 - 0.25}]
    set xc [expr {$xcollect + $k * 0.8}]
    via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$yline + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$yline - 0.25}] [expr {$xc + 0.2}] [expr {$yline + 0.25}]
    via via3 $x $yline 0.4 0.5
    via via3 $xc $yline 0.4 0.5
    incr k
}

# Run the switch drains up to the VG2 rail
lassign [strap MSWITCHBASE 0 high] y1 y2
set x [strip MSWITCHBASE end-1]
via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$bus(VG2) + 0.2}]
via via3 $x $bus(VG2) 0.4 0.4
foreach name {MSWITCH0 MSWITCH1 MSWITCH2} {lassign [strap $name 0 high] y1 y2}
rect metal2 [strip MSWITCH0 0] $y1 [strip MSWITCH2 end] $y2
set x [strip MSWITCH2 end]
via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$bus(VG2) + 0.2}]
via via3 $x $bus(VG2) 0.4 0.4

# Lead the switch gates out to the right on stepped Metal2 lines
set xlines [expr {$xcollect + 6.0}]
set step 0
foreach {name net} {MSWITCHBASE ENB MTRIMOFF EN MSWITCH0 T0B MSWITCH1 T1B MSWITCH2 T2B} {
    set x [strip $name 0]
    set y [gatepin $name $x]
    set line($net) [expr {$ys - 3.6 + $step * 0.6}]
    rect metal2 [expr {$x - 0.15}] [expr {$line($net) - 0.15}] [expr {$x + 0.15}] $y
    rect metal2 [expr {$x - 0.15}] [expr {$line($net) - 0.15}] $xlines [expr {$line($net) + 0.15}]
    incr step
}

# Place the enable and trim inverters and the two clamps in columns
puts "lna_core: inverters"
set yn [expr {$ys - 8.0}]
set yp [expr {$ys + 0.4}]
set x [expr {$xlines + 1.0}]
foreach {input output} {EN ENB - MCLAMPG2 - MCLAMPB3 T0 T0B T1 T1B T2 T2B} {
    if {$input eq "-"} {
        mos $output sg13_lv_nmos $x $yn
    } else {
        set size(MINV${input}N) $size(INVERTERN)
        set size(MINV${input}P) $size(INVERTERP)
        mos MINV${input}N sg13_lv_nmos $x $yn
        mos MINV${input}P sg13_lv_pmos [expr {$x - 0.31}] $yp
    }
    set x [expr {$x + 2.6}]
}
set xend [expr {$x - 1.0}]

# Tap each row above it, with the source strips tied up to the tap
set yptap [expr {max([get MCLAMPG2 y2], [get MINVENN y2]) + 0.7}]
tap psc [expr {$xlines + 0.5}] $yptap $xend [expr {$yptap + 0.36}]
rect metal2 [expr {$xlines + 0.5}] [expr {$yptap - 0.1}] 199.0 [expr {$yptap + 0.46}]
via via2 198.5 [expr {$yptap + 0.18}] 0.6 0.5
set yntap [expr {$yp + 2.0}]
tap nsc [expr {$xlines + 0.5}] $yntap $xend [expr {$yntap + 0.36}]
rect metal2 [expr {$xlines + 0.5}] [expr {$yntap - 0.1}] 196.0 [expr {$yntap + 0.46}]
via via2 195.5 [expr {$yntap + 0.18}] 0.6 0.5
rect nwell [expr {$xlines + 0.1}] [expr {$yp - 0.6}] [expr {$xend + 0.5}] [expr {$yntap + 0.8}]
for {set x [expr {$xlines + 1.0}]} {$x < $xend} {set x [expr {$x + 1.3}]} {
    rect via1 [expr {$x - 0.1}] [expr {$yptap + 0.03}] [expr {$x + 0.1}] [expr {$yptap + 0.33}]
    rect via1 [expr {$x - 0.1}] [expr {$yntap + 0.03}] [expr {$x + 0.1}] [expr {$yntap + 0.33}]
}
foreach name [concat [array names dev MINV*] MCLAMPG2 MCLAMPB3] {
    set x [strip $name 1]
    set y [expr {[string index $name end] eq "P" ? $yntap : $yptap}]
    rect metal1 [expr {$x - 0.13}] [expr {[get $name top] - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

# Wire each inverter, input on Metal3 left of the column and output on Metal3 over the drains
foreach input {EN T0 T1 T2} {
    set n MINV${input}N
    set p MINV${input}P
    set xin [expr {[get $n x1] - 0.55}]
    foreach name [list $n $p] {
        set y [expr {[get $name y1] + 0.15}]
        rect metal1 [expr {$xin - 0.15}] [expr {$y - 0.08}] [strip $name 0] [expr {$y + 0.08}]
        via via2 $xin [gatepin $name $xin]
    }
    set xout [strip $n 0]
    foreach name [list $n $p] {
        set y [expr {([get $name bottom] + [get $name top]) / 2.0}]
        via via1 $xout $y 0.2 0.2
        rect metal2 [expr {$xout - 0.15}] [expr {$y - 0.3}] [expr {$xout + 0.15}] [expr {$y + 0.3}]
        via via2 $xout $y 0.3 0.3
    }
    set ylow [expr {[get $n y1] - 0.6}]
    rect metal3 [expr {$xout - 0.2}] [expr {$input eq "EN" ? $ylow : [get $n bottom]}] [expr {$xout + 0.2}] [expr {[get $p top] - 0.3}]
    set output [expr {$input eq "EN" ? "ENB" : "${input}B"}]
    rect metal2 [expr {$xlines - 0.2}] [expr {$line($output) - 0.15}] [expr {$xout + 0.15}] [expr {$line($output) + 0.15}]
    via via2 $xout $line($output)
    set yend [expr {$input eq "EN" ? $bus(EN) + 0.2 : [get $p y1] - 0.2}]
    rect metal3 [expr {$xin - 0.2}] [expr {$ylow - 1.0}] [expr {$xin + 0.2}] $yend
    pin $input metal3 [expr {$xin - 0.2}] [expr {$ylow - 1.0}] [expr {$xin + 0.2}] [expr {$ylow - 0.4}]
}

# Join the EN input to MTRIMOFF's gate line and the EN rail
set xin [expr {[get MINVENN x1] - 0.55}]
rect metal2 [expr {$xlines - 0.2}] [expr {$line(EN) - 0.15}] [expr {$xin + 0.15}] [expr {$line(EN) + 0.15}]
via via2 $xin $line(EN)
via via3 $xin $bus(EN) 0.4 0.4

# Hang the clamp gates on ENB, and run their drains up to the VG2 and VB3 rails
set xout [strip MINVENN 0]
set ypin [expr {[get MINVENN y1] - 0.4}]
via via2 $xout $ypin
foreach {name net} {MCLAMPG2 VG2 MCLAMPB3 VB3} {
    set x [strip $name 0]
    gatepin $name $x
    set y [expr {([get $name bottom] + [get $name top]) / 2.0}]
    via {via1 via2} $x $y 0.2 0.3
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.35}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$bus($net) + 0.2}]
    via via3 $x $bus($net) 0.4 0.4
}
rect metal2 [expr {$xout - 0.15}] [expr {$ypin - 0.15}] [expr {[strip MCLAMPB3 0] + 0.15}] [expr {$ypin + 0.15}]

# Place the PMOS mirror row, with the NMOS feed row and the VBUF replica below it
puts "lna_core: mirrors"
set yf 97.0
set ym 114.0
set p sg13_lv_pmos
set n sg13_lv_nmos
mos MSOURCEBUF $p 124.0 $ym
mos MPDIODE $p [expr {[get MSOURCEBUF x2] + 1.0}] $ym
mos MSOURCEB1 $p [expr {[get MPDIODE x2] + 1.0}] $ym
mos MREPLICABUF $n [expr {[strip MSOURCEBUF 0] - 0.15}] $yf
mos MFEED $n [expr {[get MREPLICABUF x2] + 1.5}] $yf
mos MREF $n [expr {[get MFEED x2] + 1.5}] $yf
mos MFEEDTRIM $n [expr {[get MREF x2] + 1.5}] $yf
mos MENABLE $n [expr {[get MFEEDTRIM x2] + 1.5}] $yf

# Tap the feed row into a VSS rail out to the ring
set yrail [expr {$yf - 1.8}]
tap psc [expr {[get MREPLICABUF x1] + 0.1}] [expr {$yrail - 0.18}] [expr {[get MENABLE x2] - 0.1}] [expr {$yrail + 0.18}]
rect metal2 [get MREPLICABUF x1] [expr {$yrail - 0.3}] 199.0 [expr {$yrail + 0.3}]
via via2 198.5 $yrail 0.6 0.6
for {set x [expr {[get MREPLICABUF x1] + 1.0}]} {$x < [get MENABLE x2] - 1.0} {set x [expr {$x + 1.5}]} {
    rect via1 [expr {$x - 0.1}] [expr {$yrail - 0.15}] [expr {$x + 0.1}] [expr {$yrail + 0.15}]
}
foreach name {MREPLICABUF MFEED MREF MENABLE} {
    lassign [strap $name 1 low] y1 y2
    set x [strip $name [last $name 1]]
    rect metal2 [expr {$x - 0.15}] $yrail [expr {$x + 0.15}] $y2
}

# Run the IREF gates on a Metal3 line under the feed row
diode MREF
diode MREPLICABUF
foreach name {MFEED MREF MFEEDTRIM} {
    via via2 [strip $name 0] [gatepin $name [strip $name 0]]
}
set y [expr {$yf - 0.4}]
rect metal3 [expr {[strip MFEED 0] - 0.2}] [expr {$y - 0.2}] [expr {[strip MFEEDTRIM 0] + 0.2}] [expr {$y + 0.2}]
pin IREF metal3 [expr {[strip MREF 0] - 0.2}] [expr {$y - 0.2}] [expr {[strip MREF 1] + 0.2}] [expr {$y + 0.2}]

# Join the MFEEDTRIM source strap to the MENABLE drain strap (ENABLESOURCE), MENABLE gate to EN
lassign [strap MFEEDTRIM 1 low] y1 y2
lassign [strap MENABLE 0 high] y3 y4
set x [expr {[get MFEEDTRIM x2] + 0.45}]
rect metal2 [strip MFEEDTRIM end] $y1 [expr {$x + 0.4}] $y2
rect metal2 $x $y1 [expr {$x + 0.4}] $y4
rect metal2 $x $y3 [strip MENABLE 0] $y4
set x [strip MENABLE 0]
set y [gatepin MENABLE $x]
via via2 $x $y
rect metal3 [expr {$x - 0.2}] [expr {$bus(EN) - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
via via3 $x $bus(EN) 0.4 0.4

# Run PTRIM from the MFEEDTRIM drain down, across on Metal4 and down to the PTRIM diode
lassign [strap MFEEDTRIM 0 high] y1 y2
set x [strip MFEEDTRIM [last MFEEDTRIM 0]]
set yjog 80.0
via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
rect metal3 [expr {$x - 0.2}] [expr {$yjog - 0.25}] [expr {$x + 0.2}] $y2
rect metal4 [expr {$xptrimup - 0.2}] [expr {$yjog - 0.25}] [expr {$x + 0.2}] [expr {$yjog + 0.25}]
via via3 $x $yjog 0.4 0.5
via via3 $xptrimup $yjog 0.4 0.5
lassign [strap MPTRIMDIODE 0 high] y1 y2
via via2 $xptrimup [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
rect metal3 [expr {$xptrimup - 0.2}] $y1 [expr {$xptrimup + 0.2}] [expr {$yjog + 0.25}]

# Run PBIAS from the MFEED drain up to the mirror gate line
lassign [strap MFEED 0 high] y1 y2
set xpbias [strip MFEED [last MFEED 0]]
via via2 $xpbias [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
set ypbias [expr {$ym - 0.4}]
rect metal3 [expr {$xpbias - 0.2}] $y1 [expr {$xpbias + 0.2}] [expr {$ypbias + 0.2}]
rect metal3 [expr {$xpbias - 0.2}] [expr {$ypbias - 0.2}] [expr {[strip MSOURCEB1 0] + 0.2}] [expr {$ypbias + 0.2}]
diode MPDIODE
foreach {name index} {MSOURCEBUF end MPDIODE 0 MSOURCEB1 0} {
    set x [strip $name $index]
    via via2 $x [gatepin $name $x]
}

# Tie the mirror sources to the VDD rail and to a tap above the row
set ymtop [expr {max([get MSOURCEBUF y2], [get MPDIODE y2], [get MSOURCEB1 y2])}]
set yntapm [expr {$ymtop + 0.6}]
tap nsc [get MSOURCEBUF x1] $yntapm [get MSOURCEB1 x2] [expr {$yntapm + 0.36}]
rect nwell [expr {[get MSOURCEBUF x1] - 0.5}] [expr {$ym - 0.5}] [expr {[get MSOURCEB1 x2] + 0.5}] [expr {$yntapm + 1.0}]
foreach name {MSOURCEBUF MPDIODE MSOURCEB1} {
    lassign [strap $name 1 low] y1 y2
    for {set i 1} {$i < [llength [get $name strips]]} {incr i 4} {
        set x [strip $name $i]
        via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
        rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$yvdd + 0.2}]
        via via3 $x $yvdd 0.4 0.4
        via {via1 via2} $x [expr {$yntapm + 0.18}] 0.3 0.3
        rect metal2 [expr {$x - 0.2}] [expr {$yntapm - 0.1}] [expr {$x + 0.2}] [expr {$yntapm + 0.46}]
    }
}

# Drop VB1 from the MSOURCEB1 drain to its rail
lassign [strap MSOURCEB1 0 high] y1 y2
set xvb1 [strip MSOURCEB1 [last MSOURCEB1 0]]
via via2 $xvb1 [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
rect metal3 [expr {$xvb1 - 0.2}] [expr {$bus(VB1) - 0.2}] [expr {$xvb1 + 0.2}] $y2
via via3 $xvb1 $bus(VB1) 0.4 0.4

# Run VBUF from the replica through the MSOURCEBUF drain up to the CBUF top plate
set xvbuf [strip MSOURCEBUF 0]
lassign [strap MSOURCEBUF 0 high] y1 y2
via via2 $xvbuf [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
set y [expr {[get MREPLICABUF top] - 0.3}]
via {via1 via2} [strip MREPLICABUF 0] $y 0.2 0.4
rect metal2 [expr {[strip MREPLICABUF 0] - 0.15}] [expr {$y - 0.35}] [expr {$xvbuf + 0.15}] [expr {$y + 0.35}]
passive cap_cmim CBUF 122 166
set ycbuf [expr {[get CBUF y1] - 3.0}]
rect metal3 [expr {$xvbuf - 0.2}] [expr {$y - 0.2}] [expr {$xvbuf + 0.2}] $ycbuf
pin VBUF metal3 [expr {$xvbuf - 0.2}] [expr {$yntapm + 2.0}] [expr {$xvbuf + 0.2}] [expr {$yntapm + 3.0}]
rect metal6 [expr {$xvbuf - 1.0}] [expr {$ycbuf - 1.5}] [expr {$xvbuf + 1.0}] [expr {[get CBUF y1] + 2.0}]
rect metal5 [expr {$xvbuf - 1.0}] [expr {$ycbuf - 1.5}] [expr {$xvbuf + 1.0}] [expr {$ycbuf + 1.5}]
via via5 $xvbuf [expr {$ycbuf + 0.6}] 1.0 1.0
via {via3 via4} $xvbuf [expr {$ycbuf - 0.7}] 0.6 0.6
rect metal3 [expr {$xvbuf - 0.2}] [expr {$ycbuf - 1.0}] [expr {$xvbuf + 0.2}] $ycbuf

# Place CPBIAS above the mirror row, PBIAS on its bottom plate and VDD on its top plate
set xdrop [strip MPDIODE 3]
passive cap_cmim CPBIAS [expr {$xdrop - 10.6}] 140
rect metal5 [expr {$xdrop - 1.5}] [expr {[get CPBIAS y1] - 3.0}] [expr {$xdrop + 1.5}] [expr {[get CPBIAS y1] + 0.5}]
via {via3 via4} $xdrop [expr {[get CPBIAS y1] - 2.2}] 0.6 0.6
rect metal3 [expr {$xdrop - 0.2}] [expr {$ypbias - 0.2}] [expr {$xdrop + 0.2}] [expr {[get CPBIAS y1] - 1.9}]
set x [expr {[get CPBIAS x2] - 4.0}]
rect metal6 [expr {$x - 1.0}] [expr {$yvdd - 1.0}] [expr {$x + 1.0}] [expr {[get CPBIAS y1] + 3.0}]
rect metal5 [expr {$x - 1.0}] [expr {$yvdd - 1.0}] [expr {$x + 1.0}] [expr {$yvdd + 1.0}]
via via5 $x [expr {$yvdd + 0.2}] 1.0 1.0
via via4 [expr {$x + 0.6}] $yvdd 0.6 0.4

# Place CPTRIM left of the array, PTRIM on its bottom plate and VDD on its top plate
passive cap_cmim CPTRIM 103 30
set y [expr {[get CPTRIM y2] - 2.0}]
rect metal5 [expr {[get CPTRIM x2] - 0.5}] [expr {$y - 1.5}] [expr {[get CPTRIM x2] + 2.5}] [expr {$y + 1.5}]
via {via3 via4} [expr {[get CPTRIM x2] + 1.6}] $y 0.6 0.6
rect metal4 [expr {[get CPTRIM x2] + 1.3}] [expr {$y - 0.3}] [expr {$xptrim + 0.2}] [expr {$y + 0.3}]
via via3 $xptrim $y 0.4 0.6
set x [expr {[get CPTRIM x1] + 8.0}]
rect metal6 [expr {$x - 1.0}] 3.5 [expr {$x + 1.0}] [expr {[get CPTRIM y1] + 3.0}]
rect metal5 [expr {$x - 1.0}] 3.5 [expr {$x + 1.0}] 5.5
via via5 $x 4.5 1.0 1.0
via via4 [expr {$x + 0.6}] 4.5 0.6 0.4

# Place RB3 from the VG2 rail up to VB3, with CB3 on its top end
passive rppd RB3 188.5 91.5
set xvb3 [expr {[get RB3 x] + 1.2}]
via {via2 via3} [get RB3 x] [get RB3 low] 0.4 0.4
rect metal3 [expr {[get RB3 x] - 0.2}] [expr {$bus(VG2) - 0.2}] [expr {[get RB3 x] + 0.2}] [get RB3 low]
via via3 [get RB3 x] $bus(VG2) 0.4 0.4
rect metal2 [expr {[get RB3 x] - 0.3}] [expr {[get RB3 high] - 0.3}] [expr {$xvb3 + 0.2}] [expr {[get RB3 high] + 0.3}]
via via2 $xvb3 [get RB3 high] 0.4 0.4
passive cap_cmim CB3 158 166
set y [expr {[get CB3 y1] + 10.0}]
rect metal6 [expr {[get CB3 x2] - 2.0}] [expr {$y - 1.0}] [expr {$xvb3 + 1.5}] [expr {$y + 1.0}]
rect metal5 [expr {$xvb3 - 1.0}] [expr {$y - 1.5}] [expr {$xvb3 + 1.5}] [expr {$y + 1.5}]
via via5 [expr {$xvb3 + 0.5}] $y 1.0 1.0
via {via3 via4} $xvb3 [expr {$y - 1.0}] 0.4 0.4
rect metal3 [expr {$xvb3 - 0.2}] [expr {$bus(VB3) - 0.2}] [expr {$xvb3 + 0.2}] [expr {$y - 0.8}]
via via3 $xvb3 $bus(VB3) 0.4 0.4

# Tie the CBUF and CB3 bottom plates up to the VSS ring
foreach name {CBUF CB3} {
    set x [expr {[get $name x1] + 8.0}]
    rect metal5 [expr {$x - 1.5}] [expr {[get $name y2] - 0.5}] [expr {$x + 1.5}] 199.5
    via via4 $x 198.5 0.6 0.6
}

# Draw the rails between the blocks on Metal4
rect metal4 30.0 [expr {$bus(VB1) - 0.25}] [expr {$xvb1 + 0.2}] [expr {$bus(VB1) + 0.25}]
rect metal4 [expr {[get CG2 x1] + 5.0}] [expr {$bus(VG2) - 0.25}] [expr {[get RB3 x] + 0.2}] [expr {$bus(VG2) + 0.25}]
rect metal4 [expr {[strip MSINK 0] - 0.2}] [expr {$bus(VB3) - 0.25}] [expr {$xvb3 + 0.2}] [expr {$bus(VB3) + 0.25}]
rect metal4 [expr {[strip MOFF2 0] - 0.2}] [expr {$bus(EN) - 0.25}] [expr {$xin + 0.2}] [expr {$bus(EN) + 0.25}]

# Write the GDS
select top cell
puts "lna_core: bounding box [box values]"
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
