# LNA core layout

# Device sizes as on the sheets, in um: total w, l and fingers of a MOSFET, w and l of a resistor or
# capacitor. LVS compares them with build/spice/lna_core.spice within 1 %, so a resize on a sheet
# needs the same edit here. Every unit of M2's trim takes the MTRIM entry, and every unit of the
# sink's trim the MSTRIM entry.
array set size {
    M1             {120 0.13 24}
    M1C            {360 0.13 72}
    CIN            {63 63}
    CEX            {24 24}
    CTANK          {19 19}
    RBIAS          {0.5 60}
    RPHIGH         {4 1.2}
    RPSIL          {0.5 42}
    RCASCODETOP    {0.5 40}
    RCASCODEBOTTOM {0.5 60}
    MCASCODEDIODE1 {1 0.13 1}
    MCASCODEDIODE2 {1 0.13 1}
    CCASCODE       {50 50}
    MREPLICAB1     {2.5 0.13 1}
    CB1            {26 26}
    M2             {10.4 0.35 4}
    MG2R           {10.4 0.35 4}
    MSINK          {80 0.5 16}
    M3             {60 0.5 12}
    MOFF2          {40 0.13 8}
    MOFF2R         {40 0.13 8}
    MOFF3          {20 0.13 4}
    RL2            {1 36}
    RD             {1 56}
    RG2            {0.5 4}
    CC1            {9.3 9.3}
    CDIV           {7 7}
    CC2            {9 9}
    CG2            {20 20}
    MTRIM          {8 1 2}
    MPTRIMDIODE    {32 1 8}
    MTRIMOFF       {1 0.13 1}
    MSWITCHBASE    {34 0.13 17}
    MSWITCH0       {4 0.13 2}
    MSWITCH1       {8 0.13 4}
    MSWITCH2       {16 0.13 8}
    MSTRIM         {3 1 1}
    MSSWITCHBASE   {18 0.13 9}
    MSSWITCH0      {2 0.13 1}
    MSSWITCH1      {4 0.13 2}
    MSSWITCH2      {8 0.13 4}
    MREF           {14 1 7}
    MREFCASCODE    {28 1 7}
    RREF           {0.5 8}
    MFEED          {10 1 5}
    MFEEDCASCODE   {20 1 5}
    MFEEDTRIM      {22 1 11}
    MFEEDTRIMCASCODE {44 1 11}
    MENABLE        {16 0.13 8}
    MREPLICABUF    {5 0.13 1}
    MPDIODE        {32 1 8}
    MSOURCEB1      {104 1 26}
    MSOURCEBUF     {28 1 7}
    MB3R           {32 0.5 8}
    MSOURCEFLAT    {16 1 4}
    MPFLATDIODE    {16 1 4}
    MFLATFOLLOWER  {8 1 4}
    MFLATDIODE     {4 1 2}
    RFLATTOP       {0.5 5}
    RFLATBOTTOM    {0.5 13}
    CPBIAS         {20 20}
    CPTRIM         {20 20}
    CBUF           {26 26}
    CB3            {26 26}
    RB3            {0.5 40}
    MCLAMPG2       {1 0.13 1}
    MCLAMPB3       {1 0.13 1}
    INVERTERP      {1 0.13 1}
    INVERTERN      {0.5 0.13 1}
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

# Paint a vertical or horizontal wire between two points, in either order
proc vline {layer x ya yb {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {min($ya, $yb) - $half}] [expr {$x + $half}] [expr {max($ya, $yb) + $half}]
}
proc hline {layer y xa xb {half 0.2}} {
    rect $layer [expr {min($xa, $xb) - $half}] [expr {$y - $half}] [expr {max($xa, $xb) + $half}] [expr {$y + $half}]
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

# Pad a resistor end on Metal2 with a contact stack, and return its height
proc pad {name end {types via2}} {
    set x [get $name x]
    set y [get $name $end]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    if {$types ne ""} {
        via $types $x $y 0.4 0.4
    }
    return $y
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
# A low and a high strap on one device run side by side over its width: 0.21 um apart (M2.b)
# while both are 0.39 um high or less, else at least 0.24 um apart (M2.e), the height kept on the
# 5 nm grid.
proc strap {name side where} {
    set span [expr {[get $name top] - [get $name bottom]}]
    set height [expr {min(1.0, ($span - 0.32) / 2.0)}]
    if {$height > 0.39} {
        set height [expr {min(1.0, floor(($span - 0.35) * 100.0 + 1e-6) / 200.0)}]
    }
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

# Lift a strap to Metal3 at x, and return the contact's height
proc lift {x span} {
    lassign $span y1 y2
    via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
    return [expr {($y1 + $y2) / 2.0}]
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

# Land a Metal3 wire on a Metal4 rail, and keep the rail's reach
proc tie {net x} {
    global bus reach
    via via3 $x $bus($net) 0.4 0.4
    lappend reach($net) $x
}

# Run a Metal3 wire from a Metal2 point to a rail
proc drop {net x y} {
    global bus
    via via2 $x $y
    vline metal3 $x $y $bus($net)
    tie $net $x
}

# Run a row's VSS rail out to the ring, with a substrate tap along it
proc rowrail {first last y} {
    tap psc [expr {[get $first x1] + 0.1}] [expr {$y - 0.18}] [expr {[get $last x2] - 0.1}] [expr {$y + 0.18}]
    rect metal2 [get $first x1] [expr {$y - 0.3}] 199.0 [expr {$y + 0.3}]
    via via2 198.5 $y 0.6 0.6
    for {set x [expr {[get $first x1] + 1.0}]} {$x < [get $last x2] - 1.0} {set x [expr {$x + 1.5}]} {
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
}

# Place a trim unit of the template's size at x, y, with a via from each even strip to its group's
# Metal2 track and from each odd strip to VDD on track 0, tracks tpitch apart from the unit's bottom,
# and tie a dummy's gate (group D, whose track is VDD) to its VDD strip
proc trimunit {name template x y group tpitch} {
    global size track
    set size($name) $size($template)
    mos $name sg13_lv_pmos $x $y
    set strips [get $name strips]
    for {set index 0} {$index < [llength $strips]} {incr index} {
        set xs [lindex $strips $index]
        set k [expr {$index % 2 ? 0 : $track($group)}]
        set yt [expr {[get $name bottom] + 0.11 + $k * $tpitch}]
        rect via1 [expr {$xs - 0.1}] $yt [expr {$xs + 0.1}] [expr {$yt + $tpitch - 0.3}]
    }
    if {$group eq "D"} {
        set xs [strip $name 1]
        rect metal1 [expr {$xs - 0.13}] [expr {$y + 0.07}] [expr {$xs + 0.13}] [expr {[get $name bottom] + 0.1}]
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

# Set the device row, the supply rails and the bias rails
set n sg13_lv_nmos
set p sg13_lv_pmos
set yrow 96.0
set yvss [expr {$yrow - 2.2}]
set yvdd 118.0
array set bus {VB1 86.0 VG2 88.0 VB3 90.0 EN 92.0}

# Draw the VSS rail with its tap under the amplifier and compensator rows, and the VDD rail above
# Both stop short of x = 116 to leave the RD column free.
rect metal2 1.0 [expr {$yvss - 0.5}] 115.8 [expr {$yvss + 0.5}]
via via2 1.5 $yvss 0.6 0.6
tap psc 38.5 [expr {$yvss - 0.18}] 115.0 [expr {$yvss + 0.18}]
for {set x 39.0} {$x < 114.5} {set x [expr {$x + 1.5}]} {
    rect via1 [expr {$x - 0.1}] [expr {$yvss - 0.15}] [expr {$x + 0.1}] [expr {$yvss + 0.15}]
}
rect metal4 3.5 [expr {$yvdd - 0.5}] 196.5 [expr {$yvdd + 0.5}]
via via3 4.5 $yvdd 0.8 0.8
via via3 195.5 $yvdd 0.8 0.8

# Place CIN low on the left with CEX above it
# Magic's generator stops cap_cmim at 30 um a side unless its limits are lifted, while the kit's
# rules allow CIN's 63 um.
puts "lna_core: amplifier"
passive cap_cmim CIN 8 8 {wmax 0 lmax 0}
passive cap_cmim CEX 8 90
pin G metal6 [expr {[get CIN x1] + 4.0}] [expr {[get CIN y1] + 20.0}] [expr {[get CIN x1] + 8.0}] [expr {[get CIN y1] + 24.0}]

# Place M1 centred under the cascode, with one Metal2 plate as CASC
mos M1 $n [expr {40.0 + ([span M1C $n] - [span M1 $n]) / 2.0}] $yrow
mos M1C $n 40.0 [expr {[get M1 y2] + 1.0}]
lassign [strap M1 1 low] ys1 ys2
lassign [strap M1 0 high] yc1
lassign [strap M1C 1 low] - yc2
lassign [strap M1C 0 high] yo1 yo2
rect metal2 [expr {[get M1C x1] + 0.05}] $yc1 [expr {[get M1C x2] - 0.05}] $yc2

# Run GATE from both ends of M1's gate bar to the left and down between CIN and CEX
set xg [expr {[get M1C x1] - 0.6}]
set ygate [gatepin M1 [strip M1 0]]
gatepin M1 [strip M1 end]
hline metal2 $ygate $xg [strip M1 end] 0.15
via via2 $xg $ygate
set yj [expr {[get CEX y1] - 4.5}]
set yrbias [expr {$yj - 2.5}]
vline metal3 $xg $yrbias $ygate

# Join the CIN bottom plate and the CEX top plate to GATE
via {via3 via4} $xg $yj 0.6 0.6
rect metal5 [expr {$xg - 1.2}] [expr {[get CIN y2] - 0.5}] [expr {$xg + 1.2}] [expr {$yj + 0.8}]
rect metal5 [expr {$xg - 5.0}] [expr {$yj - 1.0}] [expr {$xg + 1.2}] [expr {$yj + 1.0}]
via via5 [expr {$xg - 4.0}] $yj 1.0 1.0
set x [expr {[get CEX x2] - 2.5}]
rect metal6 [expr {$x - 1.0}] [expr {$yj - 1.0}] [expr {$xg - 3.0}] [expr {$yj + 1.0}]
rect metal6 [expr {$x - 1.0}] [expr {$yj - 1.0}] [expr {$x + 1.0}] [expr {[get CEX y1] + 1.5}]

# Join the M1 source strap to the CEX bottom plate (S)
set xs [expr {[get M1 x1] - 1.0}]
pin S metal2 [expr {$xs - 0.3}] $ys1 [strip M1 1] $ys2
via {via2 via3 via4} $xs [expr {($ys1 + $ys2) / 2.0}] 0.6 0.6
rect metal5 [expr {[get CEX x2] - 1.0}] [expr {$ys1 - 1.0}] [expr {$xs + 0.5}] [expr {$ys2 + 1.0}]

# Place RBIAS right of CIN, GATE at its top and VB1 at its foot
passive rppd RBIAS 85.0 20.0
hline metal3 $yrbias $xg [get RBIAS x]
vline metal3 [get RBIAS x] [pad RBIAS high] $yrbias
set xvb1 [expr {[get RBIAS x] + 1.35}]
rect metal2 [expr {[get RBIAS x] - 0.3}] [expr {[pad RBIAS low {}] - 0.3}] [expr {$xvb1 + 0.3}] [expr {[get RBIAS low] + 0.3}]
drop VB1 $xvb1 [get RBIAS low]

# Place CB1 beside RBIAS, VB1 on its top plate and VSS on its bottom plate
passive cap_cmim CB1 88.5 6.5
set y [expr {[get RBIAS low] + 2.0}]
rect metal5 [expr {$xvb1 - 0.7}] [expr {$y - 0.8}] [expr {[get CB1 x1] - 0.3}] [expr {$y + 4.0}]
via {via3 via4} $xvb1 $y 0.4 0.4
via via5 [expr {$xvb1 + 0.7}] [expr {$y + 2.8}] 1.0 1.0
rect metal6 [expr {$xvb1 - 0.3}] [expr {$y + 1.8}] [expr {[get CB1 x1] + 2.0}] [expr {$y + 3.8}]
set x [expr {[get CB1 x1] + 18.0}]
rect metal5 [expr {$x - 1.5}] 1.0 [expr {$x + 1.5}] [expr {[get CB1 y1] + 0.5}]
via via4 $x 1.5 0.6 0.6

# Place the VB1 replica beside M1C, down to the VB1 rail
mos MREPLICAB1 $n [expr {[get M1C x2] + 1.5}] $yrow
diode MREPLICAB1
set xdrain [strip MREPLICAB1 0]
set xsource [strip MREPLICAB1 1]
via via1 $xsource [expr {([get MREPLICAB1 bottom] + [get MREPLICAB1 top]) / 2.0}] 0.2 0.5
rect metal2 [expr {$xsource - 0.15}] $yvss [expr {$xsource + 0.15}] [expr {[get MREPLICAB1 top] - 0.5}]
set y [expr {[get MREPLICAB1 top] - 0.3}]
via via1 $xdrain $y 0.2 0.4
rect metal2 [expr {$xdrain - 0.15}] [expr {$y - 0.35}] [expr {$xdrain + 0.15}] [expr {$y + 0.35}]
drop VB1 $xdrain $y

# Take OUT from the cascode drain strap to the right, with RPSIL and RPHIGH above it to the VDD rail
set xout 85.2
rect metal2 [strip M1C 0] $yo1 [expr {$xout + 0.3}] $yo2
set yout [expr {($yo1 + $yo2) / 2.0}]
via via2 $xout $yout 0.4 0.6
passive rsil RPSIL 76.5 [expr {$yo2 + 1.5}]
passive rhigh RPHIGH 79.5 [expr {$yo2 + 1.5}]
foreach name {RPSIL RPHIGH} {
    set x [get $name x]
    rect metal2 [expr {$x - 0.3}] $yo1 [expr {$x + 0.3}] [pad $name low {}]
    vline metal3 $x [pad $name high] $yvdd
    via via3 $x $yvdd 0.4 0.4
}

# Place CCASCODE above the amplifier, its top plate down to CASCODEGATE
passive cap_cmim CCASCODE 8 128 {wmax 0 lmax 0}
set ycascode 123.0
set ybar [expr {[get M1C y1] + 0.15}]
rect metal1 [expr {$xg - 0.3}] [expr {$ybar - 0.08}] [strip M1C 0] [expr {$ybar + 0.08}]
rect metal1 [expr {$xg - 0.3}] [expr {$ybar - 0.3}] [expr {$xg + 0.3}] [expr {$ybar + 0.25}]
via {via1 via2} $xg $ybar 0.4 0.4
vline metal3 $xg $ybar [expr {$ycascode + 1.6}]
via via2 $xg $ycascode
via {via3 via4} $xg [expr {$ycascode + 1.3}] 0.6 0.6
rect metal5 [expr {$xg - 1.0}] [expr {$ycascode + 0.7}] [expr {$xg + 1.0}] [expr {[get CCASCODE y1] - 1.0}]
via via5 $xg [expr {[get CCASCODE y1] - 2.0}] 1.0 1.0
rect metal6 [expr {$xg - 1.0}] [expr {[get CCASCODE y1] - 3.0}] [expr {$xg + 1.0}] [expr {[get CCASCODE y1] + 1.5}]
set x [expr {[get CCASCODE x1] + 12.0}]
rect metal5 [expr {$x - 1.5}] [expr {[get CCASCODE y2] - 0.5}] [expr {$x + 1.5}] 199.5
via via4 $x 198.5 0.6 0.6

# Place the divider right of CCASCODE, CASCODEGATE at the foot of both resistors, VDD over the top
passive rppd RCASCODETOP 70.0 [expr {$ycascode - 0.33}]
passive rppd RCASCODEBOTTOM 73.0 [expr {$ycascode - 0.33}]
hline metal2 $ycascode $xg [get RCASCODEBOTTOM x] 0.3
set x [get RCASCODETOP x]
vline metal3 $x [pad RCASCODETOP high] 195.5
via via3 $x 195.5 0.4 0.4

# Hang the two diodes from DIVIDER, with a tap at their foot up to the VSS ring
set ydivider [pad RCASCODEBOTTOM high {}]
mos MCASCODEDIODE1 $n 75.0 [expr {$ydivider + 0.8}]
mos MCASCODEDIODE2 $n [expr {[get MCASCODEDIODE1 x2] + 0.8}] [expr {$ydivider + 0.8}]
diode MCASCODEDIODE1
diode MCASCODEDIODE2
set ymid [expr {([get MCASCODEDIODE1 bottom] + [get MCASCODEDIODE1 top]) / 2.0}]
set x [strip MCASCODEDIODE1 0]
via via1 $x $ymid 0.2 0.3
rect metal2 [expr {[get RCASCODEBOTTOM x] - 0.3}] [expr {$ydivider - 0.3}] [expr {$x + 0.15}] [expr {$ymid + 0.25}]
set top [get MCASCODEDIODE1 top]
rect metal1 [expr {[strip MCASCODEDIODE1 1] - 0.13}] [expr {$top - 0.35}] [expr {[strip MCASCODEDIODE2 0] + 0.13}] [expr {$top - 0.05}]
set xtap [expr {[get MCASCODEDIODE2 x2] + 0.7}]
tap psc $xtap [expr {[get MCASCODEDIODE2 y1] + 0.3}] [expr {$xtap + 0.36}] $top
rect metal1 [expr {[strip MCASCODEDIODE2 1] - 0.13}] [expr {$ymid - 0.15}] [expr {$xtap + 0.36}] [expr {$ymid + 0.15}]
set x [expr {$xtap + 0.18}]
via {via1 via2} $x $ymid 0.2 0.3
rect metal2 [expr {$x - 0.2}] [expr {$ymid - 0.2}] [expr {$x + 0.2}] [expr {$ymid + 0.2}]
vline metal3 $x $ymid 198.5
via via3 $x 198.5 0.4 0.4

# Place the compensator row (MOFF2, M2, MG2R, MSINK) with M3 over MSINK
puts "lna_core: compensator"
mos MOFF2 $n 86.6 $yrow
mos M2 $n [expr {[get MOFF2 x2] + 1.0}] $yrow
set xgate2 [expr {[get M2 x2] + 0.75}]
mos MG2R $n [expr {$xgate2 + 0.75}] $yrow
mos MSINK $n [expr {[get MG2R x2] + 1.0}] $yrow
mos M3 $n [get MSINK x1] [expr {[get MSINK y2] + 1.2}]

# Drop the MOFF2 and MSINK sources to the VSS rail
foreach name {MOFF2 MSINK} {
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

# Run the gate2 line from both ends of M2's gate bar
set ygate [gatepin M2 [strip M2 0]]
gatepin M2 [strip M2 end]
rect metal2 [expr {[strip M2 0] - 0.15}] [expr {$ygate - 0.15}] [expr {$xgate2 + 0.2}] [expr {$ygate + 0.15}]
via via2 $xgate2 $ygate

# Join the M2 drain strap to the M3 gate and RL2 (drain2)
lassign [strap M2 0 high] - y2
set yd2 [gatepin M3 [strip M3 0]]
rect metal2 [expr {[strip M2 0] - 0.15}] $y2 [expr {[strip M2 0] + 0.15}] [expr {$yd2 + 0.15}]
passive rsil RL2 [expr {[strip M2 0] - 2.0}] [expr {$yd2 - 0.33}]
rect metal2 [expr {[get RL2 x] - 0.3}] [expr {$yd2 - 0.15}] [expr {[strip M3 0] + 0.15}] [expr {$yd2 + 0.15}]
vline metal3 [get RL2 x] [pad RL2 high] $yvdd
via via3 [get RL2 x] $yvdd 0.4 0.4

# Join the MSINK drain strap to the M3 source strap and the foot of RD (source3)
# RD stands alone in a column right of the row, from the VSS rail up to the ring, so that it can
# reach 100 um as one bar.
lassign [strap MSINK 0 high] - y2
lassign [strap M3 1 low] ysource1 ysource2
set ysource [expr {($ysource1 + $ysource2) / 2.0}]
rect metal2 [expr {[strip MSINK end] - 0.15}] $y2 [expr {[strip MSINK end] + 0.15}] $ysource2
passive rsil RD 116.6 [expr {$yvss - 0.33}]
set x [get RD x]
rect metal2 [strip M3 1] $ysource1 [expr {$x + 0.3}] $ysource2
rect metal2 [expr {$x - 0.3}] [expr {[pad RD low {}] - 0.3}] [expr {$x + 0.3}] $ysource2

# Tie the M3 drain to the VDD rail
lassign [strap M3 0 high] y1 y2
set x [strip M3 end]
lift $x [list $y1 $y2]
vline metal3 $x $y1 $yvdd
via via3 $x $yvdd 0.4 0.4

# Place MOFF3 over M3, its drain down to source3 and its source up to the VDD rail
mos MOFF3 $p [expr {[get M3 x1] + 6.5}] [expr {[get M3 y2] + 1.2}]
set x [strip MOFF3 0]
drop EN $x [gatepin MOFF3 $x]
set x [strip MOFF3 4]
set y [lift $x [strap MOFF3 0 high]]
vline metal3 $x $ysource $y
via via2 $x $ysource 0.3 0.6
set ytap [expr {[get MOFF3 y2] + 0.6}]
tap nsc [get MOFF3 x1] $ytap [get MOFF3 x2] [expr {$ytap + 0.36}]
rect nwell [expr {[get MOFF3 x1] - 0.5}] [expr {[get MOFF3 y1] - 0.5}] [expr {[get MOFF3 x2] + 0.5}] [expr {$ytap + 1.0}]
set x [strip MOFF3 1]
set y [lift $x [strap MOFF3 1 low]]
vline metal3 $x $y $yvdd
via via3 $x $yvdd 0.4 0.4
via {via1 via2} $x [expr {$ytap + 0.18}] 0.3 0.3
rect metal2 [expr {$x - 0.2}] [expr {$ytap - 0.1}] [expr {$x + 0.2}] [expr {$ytap + 0.46}]

# Run VG2 from the MG2R diode down to its rail and up to RG2, and RG2's top to gate2
diode MG2R
set x [strip MG2R 0]
set y [expr {[get MG2R top] - 0.3}]
via via1 $x $y 0.2 0.4
rect metal2 [expr {$x - 0.15}] [expr {$y - 0.35}] [expr {$x + 0.15}] [expr {$y + 0.35}]
drop VG2 $x $y
passive rppd RG2 [expr {$x + 1.8}] 120.0
vline metal3 $x $y [get RG2 low]
via via2 $x [get RG2 low]
rect metal2 [expr {$x - 0.15}] [expr {[get RG2 low] - 0.3}] [expr {[get RG2 x] + 0.3}] [expr {[get RG2 low] + 0.3}]
rect metal2 [expr {$xgate2 - 0.15}] [expr {[get RG2 high] - 0.3}] [expr {[get RG2 x] + 0.3}] [expr {[get RG2 high] + 0.3}]
via via2 $xgate2 [get RG2 high]

# Drop the MSINK gate to VB3 and the MOFF2 gate to EN
foreach {name net} {MSINK VB3 MOFF2 EN} {
    set x [strip $name 0]
    drop $net $x [gatepin $name $x]
}

# Place MOFF2R under MG2R, below the VSS rail and under the bias rails
lassign $size(MOFF2R) w l fingers
mos MOFF2R $n [get MG2R x1] [expr {$yvss - 1.55 - double($w) / $fingers}]

# Lift the MG2R source over the VSS rail down to the MOFF2R drain (G2RSOURCE)
set x [strip MG2R [last MG2R 1]]
lassign [strap MOFF2R 0 high] y1 y2
via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
vline metal3 $x [expr {($y1 + $y2) / 2.0}] [lift $x [strap MG2R 1 low]]

# Lift the MOFF2R source to the VSS rail halfway to the VB3 drop, and drop its gate to EN
set x [expr {($x + [strip MSINK 0]) / 2.0}]
lassign [strap MOFF2R 1 low] y1 y2
via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
vline metal3 $x [expr {($y1 + $y2) / 2.0}] $yvss
via via2 $x $yvss 0.3 0.6
set x [strip MOFF2R 2]
drop EN $x [gatepin MOFF2R $x]

# Place CC1 over CDIV, CTANK above them and CC2 right of CTANK over the RD column
# Each stands clear for the later resizes: CC1 and CC2 up to 11 um, RL2 up to 40 um and RD up to
# 100 um. The square from x = 92 to 101.2 and y = 134 to 143.2, between RL2 and CDIV, is kept
# free for a cap of up to 8 um from drain2 to VSS.
passive cap_cmim CDIV 102.0 125.0
passive cap_cmim CC1 102.0 152.0
passive cap_cmim CTANK 88.0 166.0
passive cap_cmim CC2 111.2 170.0

# Join the RD top to the CC2 top plate from below (inject)
# The Metal3 wire runs 1 um beside RD and meets the plate at a fixed point, so RD can grow up to it
# or past it.
set x [expr {[get RD x] + 1.0}]
set y [pad RD high]
set yinject [expr {[get CC2 y1] - 2.0}]
hline metal3 $y [get RD x] $x
vline metal3 $x $y [expr {$yinject - 1.0}]
via {via3 via4} $x [expr {$yinject - 1.0}] 0.6 0.6
rect metal5 [expr {$x - 1.0}] [expr {$yinject - 1.6}] [expr {$x + 1.0}] [expr {$yinject + 0.6}]
via via5 $x $yinject 1.0 1.0
rect metal6 [expr {$x - 1.0}] [expr {$yinject - 1.0}] [expr {$x + 1.0}] [expr {[get CC2 y1] + 3.5}]

# Join the CC1 bottom plate and the CDIV top plate to the gate2 line (gate2)
set yjunction [expr {[get CC1 y1] - 2.2}]
set x [expr {[get CC1 x1] + 5.6}]
vline metal3 $xgate2 $ygate $yjunction
hline metal3 $yjunction $xgate2 $x
via {via3 via4} $x $yjunction 0.6 0.6
rect metal5 [expr {[get CC1 x1] + 1.0}] [expr {$yjunction - 1.0}] [expr {$x + 0.8}] [expr {[get CC1 y1] + 0.5}]
via via5 [expr {[get CC1 x1] + 2.2}] [expr {$yjunction - 0.2}] 1.0 1.0
rect metal6 [expr {[get CC1 x1] + 1.0}] [expr {[get CDIV y2] - 1.5}] [expr {[get CC1 x1] + 3.4}] [expr {$yjunction + 0.7}]

# Drop the CDIV bottom plate to the VSS rail
set x [expr {[get CDIV x1] + 4.5}]
rect metal5 [expr {$x - 1.5}] [expr {[get CDIV y1] - 2.5}] [expr {$x + 1.5}] [expr {[get CDIV y1] + 0.5}]
via {via3 via4} $x [expr {[get CDIV y1] - 1.7}] 0.6 0.6
vline metal3 $x $yvss [expr {[get CDIV y1] - 1.7}]
via via2 $x $yvss 0.4 0.6

# Run OUT up to the CTANK top plate, and through it to the CC1 top plate and the CC2 bottom plate
set y [expr {[get CTANK y1] - 4.0}]
vline metal3 $xout $yout $y
via {via3 via4} $xout $y 0.6 0.6
pin OUT metal5 [expr {$xout - 0.6}] [expr {$y - 0.8}] [expr {$xout + 1.4}] [expr {[get CTANK y1] + 0.5}]
via via5 [expr {$xout + 0.4}] [expr {[get CTANK y1] - 0.3}] 1.0 1.0
rect metal6 [expr {$xout - 0.6}] [expr {[get CTANK y1] - 1.3}] [expr {[get CTANK x1] + 2.0}] [expr {[get CTANK y1] + 3.5}]
rect metal6 [expr {[get CC1 x1] + 2.0}] [expr {[get CC1 y2] - 1.5}] [expr {[get CC1 x1] + 4.5}] [expr {[get CTANK y1] + 1.5}]
set y [expr {[get CC2 y1] + 3.0}]
set x [expr {[get CTANK x2] + 1.0}]
rect metal6 [expr {[get CTANK x2] - 2.5}] [expr {$y - 1.0}] [expr {$x + 0.95}] [expr {$y + 1.0}]
via via5 $x $y 1.0 1.0
rect metal5 [expr {$x - 0.6}] [expr {$y - 0.8}] [expr {[get CC2 x1] + 0.6}] [expr {$y + 0.8}]
set x [expr {[get CTANK x1] + 12.0}]
rect metal5 [expr {$x - 1.5}] [expr {[get CTANK y2] - 0.5}] [expr {$x + 1.5}] 199.5
via via4 $x 198.5 0.6 0.6

# Place CG2 under the rails, VG2 on its top plate and VSS on its bottom plate
passive cap_cmim CG2 98.0 61.0
set x [expr {[get CG2 x1] + 5.0}]
rect metal6 [expr {$x - 1.0}] [expr {[get CG2 y2] - 3.0}] [expr {$x + 1.0}] [expr {$bus(VG2) + 1.0}]
rect metal5 [expr {$x - 1.0}] [expr {$bus(VG2) - 1.0}] [expr {$x + 1.0}] [expr {$bus(VG2) + 1.0}]
via via5 $x [expr {$bus(VG2) + 0.2}] 1.0 1.0
via via4 [expr {$x + 0.6}] $bus(VG2) 0.6 0.4
lappend reach(VG2) [expr {$x + 0.6}]
set x [expr {[get CG2 x2] - 5.0}]
rect metal5 [expr {$x - 1.5}] [expr {[get CG2 y1] - 2.5}] [expr {$x + 1.5}] [expr {[get CG2 y1] + 0.5}]
via {via3 via4} $x [expr {[get CG2 y1] - 1.7}] 0.6 0.6
vline metal3 $x 1.2 [expr {[get CG2 y1] - 1.7}] 0.3
via via3 $x 1.5 0.6 0.6

# Place the trim units common-centroid, 7 by 5 in a ring of dummies, rows listed from the bottom
# (B base, 0 to 2 the bit groups, D a dummy), each row with Metal2 tracks for VDD, BASE and
# GROUP0 to GROUP2
puts "lna_core: trim array"
set pattern {
    {D B 1 B 2 B D}
    {B 2 B 1 B 2 B}
    {2 B 0 B 0 B 2}
    {B 2 B 1 B 2 B}
    {D B 2 B 1 B D}
}
array set prefix {B MTRIMBASE 0 MTRIM0 1 MTRIM1 2 MTRIM2}
array set next {B 0 0 0 1 0 2 0}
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
        set group D
        if {$row >= 1 && $row <= 5 && $column >= 1 && $column <= 7} {
            set group [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        }
        if {$group eq "D"} {
            set name DTRIM_[incr dummies]
        } else {
            set name $prefix($group)_$next($group)
            incr next($group)
        }
        set used($column,$row) [expr {$group ne "D"}]
        trimunit $name MTRIM [expr {$ax + $column * $pitchx}] $y $group $tpitch
        set unit($column,$row) $name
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
    # The bar runs from the first to the last unit in use, clear of the dummies' gates on VDD.
    if {$tracks == 5} {
        set first 1
        set last 7
        while {!$used($first,$row)} {incr first}
        while {!$used($last,$row)} {incr last -1}
        set ybar [expr {$y + 0.15}]
        rect metal1 [strip $unit($first,$row) 0] [expr {$ybar - 0.08}] [strip $unit($last,$row) end] [expr {$ybar + 0.08}]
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
tie VG2 $x
foreach name {MSWITCH0 MSWITCH1 MSWITCH2} {lassign [strap $name 0 high] y1 y2}
rect metal2 [strip MSWITCH0 0] $y1 [strip MSWITCH2 end] $y2
set x [strip MSWITCH2 end]
via via2 $x [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1}]
rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$bus(VG2) + 0.2}]
tie VG2 $x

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
tie EN $xin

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
    tie $net $x
}
rect metal2 [expr {$xout - 0.15}] [expr {$ypin - 0.15}] [expr {[strip MCLAMPB3 0] + 0.15}] [expr {$ypin + 0.15}]

# Place the sink trim units common-centroid, 8 by 4 with a dummy at each row end, rows listed from
# the bottom (B base, 0 to 2 the bit groups), each row with Metal2 tracks for VDD, SBASE and SGROUP0
# to SGROUP2
# The array hangs from the switch row down under the bottom rings, which are Metal4 only there, and
# has no room for dummy rows above and below. The pattern is point-symmetric, so every group has the
# same share of the two edge rows.
puts "lna_core: sink trim"
set pattern {
    {B 2 B 1}
    {2 B 0 B}
    {B 1 B 2}
    {B 2 B B}
    {B B 2 B}
    {2 B 1 B}
    {B 0 B 2}
    {1 B 2 B}
}
array set prefix {B MSTRIMBASE 0 MSTRIM0 1 MSTRIM1 2 MSTRIM2}
array set next {B 0 0 0 1 0 2 0}
lassign $size(MSTRIM) w l fingers
set finger [expr {double($w) / $fingers}]
set pitchx [expr {$fingers * ($l + 0.38) + 1.24}]
set pitchy [expr {$finger + 2.2}]
set tpitch [expr {($finger - 0.12) / 5.0}]
set yswitch [expr {$yn - 5.0}]
set xsink [expr {$xcollect + 5.0}]
set ysink [expr {$yswitch - 1.2 - 7 * $pitchy - $finger - 0.68}]
set xsinkright [expr {$xsink + 6 * $pitchx - 0.63}]

# Keep the right edge, between the VB3 line and the VDD ring, for PFLAT and VB3R
array set xedge {PFLAT 192.6 VB3R 193.6}

# Place each sink switch under its inverter, strip 0 0.55 um right of the inverter's output so that
# the gate wire can pass down beside it
set p sg13_lv_pmos
foreach {name input} {MSSWITCHBASE EN MSSWITCH0 T0 MSSWITCH1 T1 MSSWITCH2 T2} {
    mos $name $p [expr {[get MINV${input}P x1] + 0.55}] $yswitch
}

# Draw the units row by row, the tracks out past the last collector and VDD on to the ring
set xtrackend [expr {max($xsinkright + 0.8, [strip MSSWITCH2 [last MSSWITCH2 1]] + 0.35)}]
set dummies 0
for {set row 0} {$row < 8} {incr row} {
    set y [expr {$ysink + $row * $pitchy}]
    for {set column 0} {$column < 6} {incr column} {
        if {$column >= 1 && $column <= 4} {
            set group [lindex $pattern $row [expr {$column - 1}]]
            set name $prefix($group)_$next($group)
            incr next($group)
        } else {
            set group D
            set name DSTRIM_[incr dummies]
        }
        trimunit $name MSTRIM [expr {$xsink + $column * $pitchx}] $y $group $tpitch
        set unit($column,$row) $name
    }
    for {set k 0} {$k < 5} {incr k} {
        set yt [expr {[get $unit(0,$row) bottom] + 0.11 + $k * $tpitch}]
        rect metal2 [expr {$xsink - 1.0}] $yt [expr {$k == 0 ? 195.7 : $xtrackend}] [expr {$yt + $tpitch - 0.3}]
    }
    set yt [expr {[get $unit(0,$row) bottom] + 0.11}]
    via via2 195.5 [expr {$yt + ($tpitch - 0.3) / 2.0}] 0.3 [expr {$tpitch - 0.3}]
    foreach xtap [list [expr {$xsink - 0.38}] [expr {$xsinkright + 0.6}]] {
        rect via1 [expr {$xtap - 0.1}] $yt [expr {$xtap + 0.1}] [expr {$yt + $tpitch - 0.3}]
    }

    # Join the row's gate bars and drop a PFLAT pin between the middle columns
    set ybar [expr {$y + 0.15}]
    rect metal1 [strip $unit(1,$row) 0] [expr {$ybar - 0.08}] [strip $unit(4,$row) end] [expr {$ybar + 0.08}]
    set xpflatsink [expr {([strip $unit(2,$row) end] + [strip $unit(3,$row) 0]) / 2.0}]
    set ypflatsink [gatepin $unit(2,$row) $xpflatsink]
    via via2 $xpflatsink $ypflatsink
    if {$row == 0} {set ypflat1 $ypflatsink}
}
set ytop [expr {$ysink + 8 * $pitchy - 2.0}]

# Run PFLAT up through the array and across on Metal4 to the right edge
set yedge(PFLAT) $ypflatsink
vline metal3 $xpflatsink $ypflat1 $yedge(PFLAT)
via via3 $xpflatsink $yedge(PFLAT) 0.4 0.4
hline metal4 $yedge(PFLAT) $xpflatsink $xedge(PFLAT) 0.25
via via3 $xedge(PFLAT) $yedge(PFLAT) 0.4 0.4

# Tap the array on both sides through its VDD tracks
foreach xtap [list [expr {$xsink - 0.38}] [expr {$xsinkright + 0.6}]] {
    tap nsc [expr {$xtap - 0.18}] [expr {$ysink + 0.5}] [expr {$xtap + 0.18}] $ytop
}

# Run each group's collector up over the array to its switch source (SBASE, SGROUP0 to SGROUP2)
# The base collector takes the switch's second source strip from the right, clear of PFLAT.
set k 1
foreach name {MSSWITCHBASE MSSWITCH0 MSSWITCH1 MSSWITCH2} {
    set x [strip $name [expr {[last $name 1] - ($name eq "MSSWITCHBASE" ? 2 : 0)}]]
    for {set row 0} {$row < 8} {incr row} {
        set yt [expr {[get $unit(0,$row) bottom] + 0.11 + $k * $tpitch}]
        via via2 $x [expr {$yt + ($tpitch - 0.3) / 2.0}] 0.3 [expr {$tpitch - 0.3}]
        if {$row == 0} {set ybottom $yt}
    }
    vline metal3 $x $ybottom [lift $x [strap $name 1 low]]
    incr k
}

# Hang each switch gate from its inverter's output on Metal3 beside the switch (ENB, T0B to T2B)
foreach {name input} {MSSWITCHBASE EN MSSWITCH0 T0 MSSWITCH1 T1 MSSWITCH2 T2} {
    set x [strip MINV${input}N 0]
    set y [expr {[get $name y1] + 0.15}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] [strip $name 0] [expr {$y + 0.08}]
    set y [gatepin $name $x]
    via via2 $x $y
    vline metal3 $x $y [get MINV${input}N bottom]
}

# Join the switch drains and take them to the right edge (VB3R)
foreach name {MSSWITCHBASE MSSWITCH0 MSSWITCH1 MSSWITCH2} {lassign [strap $name 0 high] y1 y2}
rect metal2 [strip MSSWITCHBASE 0] $y1 [expr {$xedge(VB3R) + 0.2}] $y2
set yedge(VB3R) [expr {($y1 + $y2) / 2.0}]
via via2 $xedge(VB3R) $yedge(VB3R) 0.3 [expr {$y2 - $y1}]

# Tap the switch row into a VDD rail out to the ring, in one NWell with the array
set ytap [expr {[get MSSWITCHBASE y2] + 0.6}]
tap nsc [get MSSWITCHBASE x1] $ytap [get MSSWITCH2 x2] [expr {$ytap + 0.36}]
rect metal2 [get MSSWITCHBASE x1] [expr {$ytap - 0.1}] 196.0 [expr {$ytap + 0.46}]
via via2 195.5 [expr {$ytap + 0.18}] 0.6 0.5
for {set x [expr {[get MSSWITCHBASE x1] + 0.5}]} {$x < [get MSSWITCH2 x2] - 0.3} {set x [expr {$x + 2.0}]} {
    rect via1 [expr {$x - 0.1}] [expr {$ytap + 0.03}] [expr {$x + 0.1}] [expr {$ytap + 0.33}]
}
rect nwell [expr {$xsink - 1.2}] [expr {$ysink - 1.0}] [expr {max($xsinkright + 1.4, [get MSSWITCH2 x2] + 0.5)}] [expr {$ytap + 0.7}]


# Place the NMOS feed row with RREF at its left, the cascodes over their feeds, the two PMOS mirror
# rows, and the flat reference's NMOS over the second row
puts "lna_core: mirrors"
set n sg13_lv_nmos
set p sg13_lv_pmos
set yf 99.5
set yc [expr {$yf + 6.5}]
set ym1 [expr {$yf + 13.5}]
set ym2 [expr {$yvdd + 2.0}]
set yflat [expr {$ym2 + 10.0}]
mos MREPLICABUF $n 125.0 $yf
passive rppd RREF [expr {[get MREPLICABUF x2] + 1.5}] [expr {$yf - 0.73}]
mos MFEED $n [expr {[get RREF x2] + 1.5}] $yf
mos MREF $n [expr {[get MFEED x2] + 1.5}] $yf
mos MFEEDTRIM $n [expr {[get MREF x2] + 1.5}] $yf
mos MENABLE $n [expr {[get MFEEDTRIM x2] + 1.5}] $yf
foreach {cascode feed} {MFEEDCASCODE MFEED MREFCASCODE MREF MFEEDTRIMCASCODE MFEEDTRIM} {
    mos $cascode $n [get $feed x1] $yc
}
mos MPDIODE $p 128.0 $ym1
mos MSOURCEB1 $p [expr {[get MPDIODE x2] + 1.0}] $ym1
mos MSOURCEBUF $p 128.0 $ym2
mos MSOURCEFLAT $p [expr {[get MSOURCEBUF x2] + 1.0}] $ym2
mos MPFLATDIODE $p [expr {[get MSOURCEFLAT x2] + 1.0}] $ym2
set xpflat [expr {[get MPFLATDIODE x2] + 0.5}]
mos MFLATFOLLOWER $n [expr {$xpflat - 1.0}] $yflat
mos MB3R $n [expr {[get MFLATFOLLOWER x2] + 1.5}] $yflat
mos MFLATDIODE $n [expr {[get MB3R x2] + 1.5}] $yflat

# Tap the feed row into a VSS rail out to the ring
set yrail [expr {$yf - 1.8}]
rowrail MREPLICABUF MENABLE $yrail
foreach name {MREPLICABUF MFEED MREF MENABLE} {
    lassign [strap $name 1 low] y1 y2
    set x [strip $name [last $name 1]]
    rect metal2 [expr {$x - 0.15}] $yrail [expr {$x + 0.15}] $y2
}

# Run the feed gates on a Metal3 line under the feed row from the foot of RREF (REFGATE)
diode MREPLICABUF
foreach name {MFEED MREF MFEEDTRIM} {
    via via2 [strip $name 0] [gatepin $name [strip $name 0]]
}
set y [expr {$yf - 0.4}]
pad RREF low
rect metal3 [expr {[get RREF x] - 0.2}] [expr {$y - 0.2}] [expr {[strip MFEEDTRIM 0] + 0.2}] [expr {$y + 0.2}]

# Join the cascode gate bars on Metal1 and take them to the top of RREF (IREF)
set y [expr {$yc + 0.15}]
rect metal1 [strip MFEEDCASCODE 0] [expr {$y - 0.08}] [strip MFEEDTRIMCASCODE end] [expr {$y + 0.08}]
set y [gatepin MFEEDCASCODE [strip MFEEDCASCODE 0]]
set x [get RREF x]
rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [strip MFEEDCASCODE 0] [expr {$y + 0.15}]
rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [pad RREF high {}]
pin IREF metal2 [expr {$x - 0.3}] [expr {[get RREF high] - 0.3}] [expr {$x + 0.3}] [expr {[get RREF high] + 0.3}]

# Join each feed drain to its cascode's source on Metal2 (REFDRAIN, FEEDDRAIN, FEEDTRIMDRAIN)
foreach {cascode feed} {MFEEDCASCODE MFEED MREFCASCODE MREF MFEEDTRIMCASCODE MFEEDTRIM} {
    lassign [strap $feed 0 high] - y1
    lassign [strap $cascode 1 low] y2
    set x [strip $cascode 1]
    rect metal2 [expr {$x - 0.15}] [expr {$y1 - 0.5}] [expr {$x + 0.15}] [expr {$y2 + 0.5}]
}

# Drop the MREFCASCODE drain onto the feed gate line
set x [strip MREFCASCODE 2]
vline metal3 $x [expr {$yf - 0.4}] [lift $x [strap MREFCASCODE 0 high]]

# Join the MFEEDTRIM source strap to the MENABLE drain strap (ENABLESOURCE), MENABLE gate to EN
lassign [strap MFEEDTRIM 1 low] y1 y2
lassign [strap MENABLE 0 high] y3 y4
set x [expr {[get MFEEDTRIM x2] + 0.45}]
rect metal2 [strip MFEEDTRIM [last MFEEDTRIM 1]] $y1 [expr {$x + 0.4}] $y2
rect metal2 $x $y1 [expr {$x + 0.4}] $y4
rect metal2 $x $y3 [strip MENABLE 0] $y4
set x [strip MENABLE 0]
drop EN $x [gatepin MENABLE $x]

# Run PTRIM from the MFEEDTRIMCASCODE drain down, across on Metal4 and up to the PTRIM diode
# The drop takes the second drain strip, clear of the feed gate line and of the inverters' EN input.
set x [strip MFEEDTRIMCASCODE 2]
set yjog 80.0
vline metal3 $x $yjog [lift $x [strap MFEEDTRIMCASCODE 0 high]]
hline metal4 $yjog $xptrimup $x 0.25
via via3 $x $yjog 0.4 0.5
via via3 $xptrimup $yjog 0.4 0.5
vline metal3 $xptrimup [lift $xptrimup [strap MPTRIMDIODE 0 high]] $yjog

# Run PBIAS from the MFEEDCASCODE drain to the gate lines of MPDIODE, MSOURCEB1 and MSOURCEFLAT
diode MPDIODE
set ypbias1 [gatepin MPDIODE [strip MPDIODE 0]]
gatepin MSOURCEB1 [strip MSOURCEB1 0]
set xlink [expr {[get MSOURCEBUF x2] + 0.5}]
hline metal2 $ypbias1 [strip MPDIODE 0] [expr {max($xlink, [strip MSOURCEB1 0])}] 0.15
set x [strip MFEEDCASCODE [last MFEEDCASCODE 0]]
vline metal3 $x [lift $x [strap MFEEDCASCODE 0 high]] $ypbias1
via via2 $x $ypbias1
set ypbias2 [gatepin MSOURCEFLAT [strip MSOURCEFLAT 0]]
hline metal2 $ypbias2 $xlink [strip MSOURCEFLAT 0] 0.15
via via2 $xlink $ypbias1
via via2 $xlink $ypbias2

# Tie the mirror sources to the VDD rail and to a tap over each row, in one NWell
# The ties of both rows overlap over the rail, so a tie of the second row that lands within 0.8 um
# of one of the first is bridged to it there. Apart, the two would break M3.b.
set below {}
foreach {row names} [list $ym1 {MPDIODE MSOURCEB1} $ym2 {MSOURCEBUF MSOURCEFLAT MPFLATDIODE}] {
    set first [lindex $names 0]
    set last [lindex $names end]
    set ytap [expr {max([get $first y2], [get $last y2]) + 0.6}]
    tap nsc [get $first x1] $ytap [get $last x2] [expr {$ytap + 0.36}]
    rect nwell [expr {[get $first x1] - 0.5}] [expr {$row - 0.5}] [expr {[get $last x2] + 0.5}] [expr {max($ytap + 1.0, $ym2)}]
    set here {}
    foreach name $names {
        set span [strap $name 1 low]
        for {set i 1} {$i < [llength [get $name strips]]} {incr i 4} {
            set x [strip $name $i]
            set y [lift $x $span]
            set ytop [expr {max($ytap + 0.26, $yvdd)}]
            vline metal3 $x [expr {min($y, $yvdd)}] $ytop
            via via3 $x $yvdd 0.4 0.4
            via {via1 via2} $x [expr {$ytap + 0.18}] 0.3 0.3
            rect metal2 [expr {$x - 0.2}] [expr {$ytap - 0.1}] [expr {$x + 0.2}] [expr {$ytap + 0.46}]
            foreach {xbelow ybelow} $below {
                if {abs($x - $xbelow) < 0.8} {
                    rect metal3 [expr {min($x, $xbelow) - 0.2}] [expr {$yvdd - 0.2}] [expr {max($x, $xbelow) + 0.2}] [expr {$ybelow + 0.2}]
                }
            }
            lappend here $x $ytop
        }
    }
    set below $here
}

# Drop VB1 from the MSOURCEB1 drain to its rail, clear of the EN input at the right end
set x [strip MSOURCEB1 [expr {[last MSOURCEB1 0] - 4}]]
drop VB1 $x [lift $x [strap MSOURCEB1 0 high]]

# Tap the flat reference row into a VSS rail out to the ring, below its gate pins
set yflatrail [expr {$yflat - 1.8}]
rowrail MFLATFOLLOWER MFLATDIODE $yflatrail
foreach name {MB3R MFLATDIODE} {
    diode $name
    lassign [strap $name 1 low] y1 y2
    set x [strip $name [last $name 1]]
    rect metal2 [expr {$x - 0.15}] $yflatrail [expr {$x + 0.15}] $y2
}

# Run FLATTOP from the MSOURCEFLAT drain up to the MFLATFOLLOWER gate, with RFLATTOP hung from it
set x [strip MSOURCEFLAT [last MSOURCEFLAT 0]]
set y [gatepin MFLATFOLLOWER [strip MFLATFOLLOWER 0]]
vline metal3 $x [lift $x [strap MSOURCEFLAT 0 high]] $y
via via2 $x $y
hline metal2 $y $x [strip MFLATFOLLOWER 0] 0.15
passive rhigh RFLATTOP [expr {[get MFLATFOLLOWER x1] - 1.8}] [expr {$y - 0.33}]
pad RFLATTOP low {}

# Join the top of RFLATTOP to the MFLATDIODE drain (FLATDIODE)
set y [pad RFLATTOP high {}]
set x [strip MFLATDIODE 0]
lassign [strap MFLATDIODE 0 high] - y2
hline metal2 $y [get RFLATTOP x] $x 0.3
rect metal2 [expr {$x - 0.15}] [expr {$y2 - 0.3}] [expr {$x + 0.15}] $y

# Run PFLAT from the MFLATFOLLOWER drain down right of MPFLATDIODE to its gate line, and along that
# line to the right edge and down to the sink trim
diode MPFLATDIODE
set y [gatepin MPFLATDIODE [strip MPFLATDIODE 0]]
hline metal2 $y [strip MPFLATDIODE 0] $xedge(PFLAT) 0.15
vline metal3 $xpflat $y [lift $xpflat [strap MFLATFOLLOWER 0 high]]
via via2 $xpflat $y
via via2 $xedge(PFLAT) $y
vline metal3 $xedge(PFLAT) $yedge(PFLAT) $y

# Take PFLAT back to the MSOURCEBUF gate on Metal4, over the PBIAS link and MSOURCEFLAT
set x [strip MSOURCEBUF 0]
set ygate [gatepin MSOURCEBUF $x]
via {via2 via3} $x $ygate 0.4 0.4
via via3 $xpflat $y 0.4 0.4
hline metal4 $ygate $x $xpflat 0.25

# Hang RFLATBOTTOM from the VSS rail right of the row, FLATSOURCE at its top
passive rppd RFLATBOTTOM [expr {[get MFLATDIODE x2] + 1.8}] [expr {$yflatrail - 0.33}]
set x [strip MFLATFOLLOWER 3]
set y [pad RFLATBOTTOM high]
vline metal3 $x [lift $x [strap MFLATFOLLOWER 1 low]] $y
hline metal2 $y $x [get RFLATBOTTOM x] 0.3
via via2 $x $y

# Run VB3R from the MB3R diode across on Metal3 to the foot of RB3, and on under the VB3 line on
# Metal2 to the right edge and down to the sink switches
set x [strip MB3R [last MB3R 0]]
lassign [strap MB3R 0 high] y1 y2
set y [expr {($y1 + $y2) / 2.0}]
via via2 $x $y 0.3 [expr {$y2 - $y1}]
passive rppd RB3 188.5 [expr {$y - 0.33}]
hline metal3 $y $x [get RB3 x]
pad RB3 low
hline metal2 $y [get RB3 x] $xedge(VB3R) 0.3
via via2 $xedge(VB3R) $y 0.3 0.4
vline metal3 $xedge(VB3R) $yedge(VB3R) $y

# Run VB3 from the top of RB3 down to its rail and up to the CB3 top plate
passive cap_cmim CB3 160 166
set xvb3 [expr {[get RB3 x] + 1.2}]
rect metal2 [expr {[get RB3 x] - 0.3}] [expr {[pad RB3 high] - 0.3}] [expr {$xvb3 + 0.2}] [expr {[get RB3 high] + 0.3}]
via via2 $xvb3 [get RB3 high] 0.4 0.4
set y [expr {[get CB3 y1] + 10.0}]
rect metal6 [expr {[get CB3 x2] - 2.0}] [expr {$y - 1.0}] [expr {$xvb3 + 1.5}] [expr {$y + 1.0}]
rect metal5 [expr {$xvb3 - 1.0}] [expr {$y - 1.5}] [expr {$xvb3 + 1.5}] [expr {$y + 1.5}]
via via5 [expr {$xvb3 + 0.5}] $y 1.0 1.0
via {via3 via4} $xvb3 [expr {$y - 1.0}] 0.4 0.4
vline metal3 $xvb3 $bus(VB3) [expr {$y - 1.0}]
tie VB3 $xvb3

# Run VBUF from the replica up the left edge through the MSOURCEBUF drain to the CBUF top plate
passive cap_cmim CBUF 130 166
set xvbuf 124.2
set y [expr {[get MREPLICABUF top] - 0.3}]
via via1 [strip MREPLICABUF 0] $y 0.2 0.4
rect metal2 [expr {$xvbuf - 0.15}] [expr {$y - 0.35}] [expr {[strip MREPLICABUF 0] + 0.15}] [expr {$y + 0.35}]
via via2 $xvbuf $y 0.3 0.4
lassign [strap MSOURCEBUF 0 high] y1 y2
rect metal2 [expr {$xvbuf - 0.15}] $y1 [strip MSOURCEBUF 0] $y2
lift $xvbuf [list $y1 $y2]
set ycbuf [expr {[get CBUF y1] - 3.0}]
vline metal3 $xvbuf $y $ycbuf
pin VBUF metal3 [expr {$xvbuf - 0.2}] 150.0 [expr {$xvbuf + 0.2}] 151.0
rect metal5 [expr {$xvbuf - 1.0}] [expr {$ycbuf - 1.5}] [expr {$xvbuf + 1.0}] [expr {$ycbuf + 1.5}]
via {via3 via4} $xvbuf [expr {$ycbuf - 0.7}] 0.6 0.6
via via5 $xvbuf [expr {$ycbuf + 0.6}] 1.0 1.0
rect metal6 [expr {$xvbuf - 1.0}] [expr {$ycbuf - 0.5}] [expr {[get CBUF x1] + 2.0}] [expr {[get CBUF y1] + 2.0}]

# Tie the CBUF and CB3 bottom plates up to the VSS ring
foreach name {CBUF CB3} {
    set x [expr {[get $name x1] + 8.0}]
    rect metal5 [expr {$x - 1.5}] [expr {[get $name y2] - 0.5}] [expr {$x + 1.5}] 199.5
    via via4 $x 198.5 0.6 0.6
}

# Place CPBIAS over the mirror rows, PBIAS on its bottom plate and VDD on its top plate
set x $xlink
passive cap_cmim CPBIAS [expr {$x - 10.0}] 130.0
vline metal3 $x $ypbias1 [expr {[get CPBIAS y1] - 1.9}]
via {via3 via4} $x [expr {[get CPBIAS y1] - 2.2}] 0.6 0.6
rect metal5 [expr {$x - 1.5}] [expr {[get CPBIAS y1] - 3.0}] [expr {$x + 1.5}] [expr {[get CPBIAS y1] + 0.5}]
set x [expr {[get CPBIAS x2] - 6.5}]
rect metal6 [expr {$x - 1.0}] [expr {$yvdd - 1.0}] [expr {$x + 1.0}] [expr {[get CPBIAS y1] + 3.0}]
rect metal5 [expr {$x - 1.0}] [expr {$yvdd - 1.0}] [expr {$x + 1.0}] [expr {$yvdd + 1.0}]
via via5 $x [expr {$yvdd + 0.2}] 1.0 1.0
via via4 [expr {$x + 0.6}] $yvdd 0.6 0.4

# Place CPTRIM left of the array, PTRIM on its bottom plate and VDD on its top plate
passive cap_cmim CPTRIM 104 35.5
set y [expr {[get CPTRIM y2] - 2.0}]
rect metal5 [expr {[get CPTRIM x2] - 0.5}] [expr {$y - 1.5}] [expr {[get CPTRIM x2] + 2.5}] [expr {$y + 1.5}]
via {via3 via4} [expr {[get CPTRIM x2] + 1.6}] $y 0.6 0.6
hline metal4 $y [expr {[get CPTRIM x2] + 1.3}] $xptrim 0.3
via via3 $xptrim $y 0.4 0.6
set x [expr {[get CPTRIM x2] - 5.0}]
rect metal6 [expr {$x - 1.0}] 3.5 [expr {$x + 1.0}] [expr {[get CPTRIM y1] + 3.0}]
rect metal5 [expr {$x - 1.0}] 3.5 [expr {$x + 1.0}] 5.5
via via5 $x 4.5 1.0 1.0
via via4 [expr {$x + 0.6}] 4.5 0.6 0.4

# Draw the bias rails on Metal4 from end to end of what lands on them
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    hline metal4 $bus($net) [lindex $xs 0] [lindex $xs end] 0.25
}

# Write the GDS
select top cell
puts "lna_core: bounding box [box values]"
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
