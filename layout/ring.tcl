# run from the output folder; writes ring.mag and ring.gds

# start from an empty cell, never from an earlier run's ring.mag
file delete -force ring.mag
load ring -force
snap internal

set vias {}

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# vias go in last, so that later metal never covers them
proc via {layer x y {h 0.2}} {
    global vias
    lappend vias [list $layer [expr {$x - 0.1}] [expr {$y - $h/2}] [expr {$x + 0.1}] [expr {$y + $h/2}]]
}

proc pitch {l} { return [expr {$l + 0.38}] }
proc column {x0 l k} { return [expr {$x0 + $k*[pitch $l]}] }
proc gate {x0 l k} { return [expr {$x0 + ($k + 0.5)*[pitch $l]}] }

# fingers sharing one diffusion; column k at x0 + k*pitch, each with contacts, metal1, via1 and a metal2 strip
proc fingers {kind x0 y0 w l nf} {
    set y1 $y0
    set y2 [expr {$y0 + $w}]
    rect ${kind}diff [expr {$x0 - 0.15}] $y1 [expr {[column $x0 $l $nf] + 0.15}] $y2
    for {set k 0} {$k < $nf} {incr k} {
        set g [gate $x0 $l $k]
        rect poly [expr {$g - $l/2}] [expr {$y1 - 0.18}] [expr {$g + $l/2}] [expr {$y2 + 0.18}]
    }
    set length [expr {max($w - 0.36, 0.2)}]
    set middle [expr {$y0 + $w/2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set c [column $x0 $l $k]
        rect ${kind}dc [expr {$c - 0.08}] [expr {$y1 + 0.07}] [expr {$c + 0.08}] [expr {$y2 - 0.07}]
        rect metal1 [expr {$c - 0.13}] [expr {$y1 + 0.07}] [expr {$c + 0.13}] [expr {$y2 - 0.07}]
        rect metal2 [expr {$c - 0.1}] [expr {$middle - $length/2 - 0.045}] [expr {$c + 0.1}] [expr {$middle + $length/2 + 0.045}]
        via via1 $c $middle $length
    }
}

# source or drain strip carried on in metal2 from y1 to y2
proc strip {x0 l k y1 y2} {
    set c [column $x0 $l $k]
    rect metal2 [expr {$c - 0.1}] $y1 [expr {$c + 0.1}] $y2
}

# poly bar over gates first..last beyond one edge of the diffusion, contact on every gate
proc gatebar {x0 y0 w l side first last} {
    if {$side eq "top"} { set e [expr {$y0 + $w}]; set d 1 } else { set e $y0; set d -1 }
    set g1 [gate $x0 $l $first]
    set g2 [gate $x0 $l $last]
    rect poly [expr {$g1 - 0.15}] [expr {$e + 0.07*$d}] [expr {$g2 + 0.15}] [expr {$e + 0.47*$d}]
    for {set k $first} {$k <= $last} {incr k} {
        set g [gate $x0 $l $k]
        rect pc [expr {$g - 0.08}] [expr {$e + 0.19*$d}] [expr {$g + 0.08}] [expr {$e + 0.35*$d}]
    }
    rect metal1 [expr {$g1 - 0.13}] [expr {$e + 0.14*$d}] [expr {$g2 + 0.13}] [expr {$e + 0.50*$d}]
}

# via1 on gate k's bar and a metal2 stub out to a via2 at y
proc gatestub {x0 y0 w l side k y} {
    if {$side eq "top"} { set e [expr {$y0 + $w}]; set d 1 } else { set e $y0; set d -1 }
    set g [gate $x0 $l $k]
    via via1 $g [expr {$e + 0.32*$d}]
    rect metal2 [expr {$g - 0.1}] [expr {$e + 0.175*$d}] [expr {$g + 0.1}] [expr {$y + 0.15*$d}]
    via via2 $g $y
}

proc hline {layer x1 x2 y {h 0.3}} { rect $layer $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}] }
proc vline {layer x y1 y2 {w 0.3}} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

# metal3 stub from a via2 at (x, y) to a via3 on the metal4 spine at xs
proc stub {x y xs} {
    via via2 $x $y
    hline metal3 [expr {min($x, $xs) - 0.15}] [expr {max($x, $xs) + 0.15}] $y
    via via3 $xs $y
}

# rows, bottom up (diffusion edges) and tracks
set VSS_TOP 1.2
set VDD_BOT 25.4
set TOP 26.6
set NS 1.8
set NI 8.5
set PI 14.2
set PS 20.8
array set track {VCN 5.9 NB2 6.5 NB1 7.1 NB0 7.7 VCP 18.0 PB2 18.6 PB1 19.2 PB0 19.8}
set IPT 12.6
set ONT 13.2
set phases {P0 N0 P1 N1 P2 N2 P3 N3}
foreach name $phases { set phase($name) [expr {9.2 + 0.8*[lsearch $phases $name]}] }

# stage half: starving devices at the rails, input and cross-coupled pair between
set HALF 9.4
proc half {hx out in cross} {
    global NS NI PI PS track IPT ONT phase

    # pmos starving, 6 + 4 + 2 + 1 fingers of 4/0.26
    set x0 [expr {$hx + 0.15}]
    fingers p $x0 $PS 4 0.26 13
    foreach k {1 3 5 7 9 11 13} { strip $x0 0.26 $k 24.0 25.6 }
    hline metal3 $hx [expr {$hx + 8.62}] 21.6 0.4
    foreach k {0 2 4 6 8 10 12} { via via2 [column $x0 0.26 $k] 21.6 }
    foreach {first last k net} {0 5 3 VCP 6 9 7 PB2 10 11 10 PB1 12 12 12 PB0} {
        gatebar $x0 $PS 4 0.26 bot $first $last
        gatestub $x0 $PS 4 0.26 bot $k $track($net)
    }

    # nmos starving, same units of 3/0.26
    fingers n $x0 $NS 3 0.26 13
    foreach k {1 3 5 7 9 11 13} { strip $x0 0.26 $k 1.0 2.5 }
    hline metal3 $hx [expr {$hx + 8.62}] 3.3 0.4
    foreach k {0 2 4 6 8 10 12} { via via2 [column $x0 0.26 $k] 3.3 }
    foreach {first last k net} {0 5 3 VCN 6 9 7 NB2 10 11 10 NB1 12 12 12 NB0} {
        gatebar $x0 $NS 3 0.26 top $first $last
        gatestub $x0 $NS 3 0.26 top $k $track($net)
    }

    # pmos input, 8 fingers of 3/0.13: odd columns to the starved node, even to the output
    set xp [expr {$hx + 2.27}]
    fingers p $xp $PI 3 0.13 8
    hline metal3 [expr {$hx + 2.12}] [expr {$hx + 6.5}] 15.0 0.4
    hline metal3 [expr {$hx + 2.12}] [expr {$hx + 6.5}] 16.4 0.4
    foreach k {0 2 4 6 8} { via via2 [column $xp 0.13 $k] 15.0 }
    foreach k {1 3 5 7} { via via2 [column $xp 0.13 $k] 16.4 }
    gatebar $xp $PI 3 0.13 bot 0 7
    gatestub $xp $PI 3 0.13 bot 2 $IPT

    # nmos input (4 fingers) and cross-coupled (2 fingers) of 3/0.13 on one diffusion
    set xn [expr {$hx + 2.78}]
    fingers n $xn $NI 3 0.13 6
    hline metal3 [expr {$hx + 2.63}] [expr {$hx + 5.99}] 9.3 0.4
    hline metal3 [expr {$hx + 2.63}] [expr {$hx + 5.99}] 10.7 0.4
    foreach k {1 3 5} { via via2 [column $xn 0.13 $k] 9.3 }
    foreach k {0 2 4 6} { via via2 [column $xn 0.13 $k] 10.7 }
    gatebar $xn $NI 3 0.13 top 0 3
    gatestub $xn $NI 3 0.13 top 1 $IPT
    gatebar $xn $NI 3 0.13 top 4 5
    gatestub $xn $NI 3 0.13 top 5 $ONT

    # input and cross-coupled gate lines
    hline metal3 [expr {$hx + 0.9}] [expr {$hx + 3.75}] $IPT
    hline metal3 [expr {$hx + 5.38}] [expr {$hx + 7.6}] $ONT

    # metal4 straps: starved sources, output, gates to the phase lines
    foreach x [list [expr {$hx + 2.9}] [expr {$hx + 4.6}]] {
        vline metal4 $x 3.15 9.45
        via via3 $x 3.3
        via via3 $x 9.3
    }
    foreach x [list [expr {$hx + 2.5}] [expr {$hx + 4.0}]] {
        vline metal4 $x 16.25 21.75
        via via3 $x 16.4
        via via3 $x 21.6
    }
    set x [expr {$hx + 3.4}]
    vline metal4 $x 10.55 15.15
    via via3 $x 10.7
    via via3 $x 15.0
    set x [expr {$hx + 5.6}]
    set y $phase($out)
    vline metal4 $x [expr {min($y, 10.7) - 0.15}] [expr {max($y, 15.0) + 0.15}]
    via via3 $x 10.7
    via via3 $x 15.0
    via via4 $x $y
    foreach {x line y} [list [expr {$hx + 1.2}] $in $IPT [expr {$hx + 7.3}] $cross $ONT] {
        set yl $phase($line)
        vline metal4 $x [expr {min($y, $yl) - 0.25}] [expr {max($y, $yl) + 0.25}]
        via via3 $x $y
        via via4 $x $yl
    }
}

# band switch for one bit: transmission gates from vcn and vcp, pull-offs to the rails, inverter
set BIT 6.8
proc bit {bx b} {
    global NS NI PI PS track
    set NB [expr {$bx + 3.2}]
    set PB [expr {$bx + 3.8}]
    set BAND [expr {$bx + 4.4}]
    set BANDB [expr {$bx + 5.0}]
    set VCN [expr {$bx + 5.6}]
    set VCP [expr {$bx + 6.2}]
    foreach x [list $NB $PB $BAND $BANDB $VCN $VCP] { vline metal4 $x 1.45 24.0 }
    via via3 $NB $track(NB$b)
    via via3 $PB $track(PB$b)
    via via3 $VCN $track(VCN)
    via via3 $VCP $track(VCP)

    # nb pull-off and inverter nmos, 1/0.13, sharing vss
    set x0 [expr {$bx + 0.45}]
    fingers n $x0 $NS 1 0.13 2
    strip $x0 0.13 1 1.0 2.0
    rect metal2 [expr {$x0 - 0.1}] 1.55 [expr {$x0 + 0.1}] 2.5
    stub $x0 1.75 $NB
    stub [column $x0 0.13 2] 2.45 $BANDB
    gatebar $x0 $NS 1 0.13 top 0 0
    gatestub $x0 $NS 1 0.13 top 0 3.6
    hline metal3 [expr {[gate $x0 0.13 0] - 0.15}] [expr {$BANDB + 0.15}] 3.6
    via via3 $BANDB 3.6
    gatebar $x0 $NS 1 0.13 top 1 1
    gatestub $x0 $NS 1 0.13 top 1 4.2
    hline metal3 [expr {[gate $x0 0.13 1] - 0.15}] [expr {$BAND + 0.15}] 4.2
    via via3 $BAND 4.2

    # both halves of the transmission gates, 2/0.13, nmos gated by band, pmos by its inverse
    set xt [expr {$bx + 0.45}]
    set xq [expr {$bx + 1.9}]
    set xpb [column $xq 0.13 1]
    foreach {kind y0 side vcn nb vcp pb1 pb2 pb gy gnet} [list \
            n $NI top 8.9 9.6 10.2 8.15 9.0 8.3 11.3 $BAND \
            p $PI bot 14.6 15.2 15.8 15.9 16.75 16.5 13.3 $BANDB] {
        fingers $kind $xt $y0 2 0.13 1
        fingers $kind $xq $y0 2 0.13 1
        stub $xt $vcn $VCN
        stub [column $xt 0.13 1] $nb $NB
        stub $xq $vcp $VCP
        rect metal2 [expr {$xpb - 0.1}] $pb1 [expr {$xpb + 0.1}] $pb2
        stub $xpb $pb $PB
        foreach x0 [list $xt $xq] {
            gatebar $x0 $y0 2 0.13 $side 0 0
            gatestub $x0 $y0 2 0.13 $side 0 $gy
        }
        hline metal3 [expr {[gate $xt 0.13 0] - 0.15}] [expr {$gnet + 0.15}] $gy
        via via3 $gnet $gy
    }

    # pb pull-off and inverter pmos, 1/0.13, sharing vdd
    set x0 [expr {$bx + 0.45}]
    fingers p $x0 $PS 1 0.13 2
    strip $x0 0.13 1 21.0 25.6
    rect metal2 [expr {$x0 - 0.1}] 21.1 [expr {$x0 + 0.1}] 22.35
    stub $x0 22.1 $PB
    stub [column $x0 0.13 2] 21.3 $BANDB
    gatebar $x0 $PS 1 0.13 bot 0 1
    gatestub $x0 $PS 1 0.13 bot 0 17.4
    hline metal3 [expr {[gate $x0 0.13 0] - 0.15}] [expr {$BAND + 0.15}] 17.4
    via via3 $BAND 17.4
}

# phase loads: every phase carries one d2s input and one obuf input, real or dummy; an obuf
# input (coupling cap, inverter and its bias resistor) draws about as much charge as five fingers
proc loads {lx} {
    global NS PS phase
    set x0 [expr {$lx + 0.15}]
    fingers n $x0 $NS 0.5 0.13 36
    fingers p $x0 $PS 1 0.13 36
    for {set k 0} {$k <= 36} {incr k} {
        strip $x0 0.13 $k 1.0 2.0
        strip $x0 0.13 $k 21.0 25.6
    }
    foreach {first last k net} {0 4 2 P0 5 9 7 N0 10 10 10 P2 11 16 13 P1 17 17 17 N2 18 23 20 N1 24 29 26 P3 30 35 32 N3} {
        gatebar $x0 $NS 0.5 0.13 top $first $last
        gatestub $x0 $NS 0.5 0.13 top $k 3.4
        gatebar $x0 $PS 1 0.13 bot $first $last
        gatestub $x0 $PS 1 0.13 bot $k 19.6
        set x [gate $x0 0.13 $k]
        rect metal3 [expr {$x - 0.2}] 3.2 [expr {$x + 0.2}] 3.6
        rect metal3 [expr {$x - 0.2}] 19.4 [expr {$x + 0.2}] 19.8
        via via3 $x 3.4
        via via3 $x 19.6
        vline metal4 $x 3.25 19.75
        via via4 $x $phase($net)
    }
}

# floorplan
set X0 [expr {0.3 + 3*$BIT}]
set STAGE [expr {2*$HALF}]
set LX [expr {$X0 + 4*$STAGE}]
set RIGHT [expr {$LX + 18.66}]

for {set b 0} {$b < 3} {incr b} { bit [expr {0.3 + $b*$BIT}] $b }
foreach {k a b} {0 N3 P3 1 P0 N0 2 P1 N1 3 P2 N2} {
    set sx [expr {$X0 + $k*$STAGE}]
    half $sx P$k $a N$k
    half [expr {$sx + $HALF}] N$k $b P$k
}
loads $LX

# gate tracks along the row
foreach net [array names track] { hline metal3 3.05 [expr {$LX - 0.6}] $track($net) }

# every phase line runs the whole row, so each phase carries the same wire whichever stage drives it
foreach name $phases { hline metal5 $X0 $RIGHT $phase($name) 0.4 }

# grounded lines beside P0 and N3, so the outer phases see a neighbour as the inner ones do
set shield [expr {$X0 + 0.3}]
foreach y [list [expr {$phase(P0) - 0.8}] [expr {$phase(N3) + 0.8}]] {
    hline metal5 $X0 $RIGHT $y 0.4
    via via4 $shield $y
}
vline metal4 $shield 1.1 [expr {$phase(N3) + 1.05}]

# rails: taps, metal1 and metal2
foreach layer {metal1 metal2 metal3 metal4} { rect $layer 0 0 $RIGHT $VSS_TOP }
rect psd 0.3 0.55 [expr {$RIGHT - 0.3}] 1.05
rect psc 0.45 0.72 [expr {$RIGHT - 0.45}] 0.88
foreach layer {metal1 metal2 metal3 metal4} { rect $layer 0 $VDD_BOT $RIGHT $TOP }
rect nwell -0.4 12.8 [expr {$RIGHT + 0.4}] 27.0
rect nsd 0.3 25.55 [expr {$RIGHT - 0.3}] 26.05
rect nsc 0.45 25.72 [expr {$RIGHT - 0.45}] 25.88

foreach v $vias {
    lassign $v layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# rail vias every 0.6 um along the row
for {set x 0.5} {$x < $RIGHT - 0.4} {set x [expr {$x + 0.6}]} {
    foreach {layer y} {via1 0.18 via2 0.6 via3 1.02 via3 25.58 via2 26.0 via1 26.42} {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# ports, in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
pin VDD metal2 0 $VDD_BOT 1 $TOP 1
pin VSS metal2 0 0 1 $VSS_TOP 2
pin VCN metal3 3.05 [expr {$track(VCN) - 0.15}] 3.35 [expr {$track(VCN) + 0.15}] 3
pin VCP metal3 3.05 [expr {$track(VCP) - 0.15}] 3.35 [expr {$track(VCP) + 0.15}] 4
set index 5
foreach b {2 1 0} {
    set x [expr {0.3 + $b*$BIT + 4.4}]
    pin BAND$b metal4 [expr {$x - 0.15}] 23.5 [expr {$x + 0.15}] 24.0 $index
    incr index
}
foreach name {P0 P1 P2 P3 N0 N1 N2 N3} {
    pin $name metal5 [expr {$RIGHT - 0.5}] [expr {$phase($name) - 0.2}] $RIGHT [expr {$phase($name) + 0.2}] $index
    incr index
}

select top cell
puts "ring: [box width] x [box height] um"
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] [lrange $boxes 0 3]" }
save ring
gds write ring.gds
quit -noprompt
