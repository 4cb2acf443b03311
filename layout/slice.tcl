load slice -silent
box 0 0 0 0

set vias {}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# wires are extended past their end points to enclose the vias there
proc hwire {layer xa xb y} {
    rect $layer [expr {min($xa, $xb) - 0.145}] [expr {$y - 0.1}] [expr {max($xa, $xb) + 0.145}] [expr {$y + 0.1}]
}

proc vwire {layer x ya yb {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($ya, $yb) - 0.145}] [expr {$x + $half}] [expr {max($ya, $yb) + 0.145}]
}

proc via {type x y} {
    lappend ::vias [list $type $x $y]
}

# strip from a source or drain contact out to y
proc strip {x from to} {
    rect metal1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $to
}

proc bridge {xa xb y} {
    rect metal1 [expr {$xa - 0.13}] [expr {$y - 0.13}] [expr {$xb + 0.13}] [expr {$y + 0.13}]
}

# metal1 strip to a track, via1 on it
proc tap {x from y} {
    if {$y > $from} {strip $x $from [expr {$y + 0.145}]} else {strip $x [expr {$y - 0.145}] $from}
    via via1 $x $y
}

# via1 and via2 stacked, with a metal2 landing long enough for its area
proc stack {x y} {
    hwire metal2 [expr {$x - 0.4}] [expr {$x + 0.4}] $y
    via via1 $x $y
    via via2 $x $y
}

# place a device with its gate contact centred at (x, ypad), on side "b" (below) or "t" (above)
proc fet {name type w l nf x ypad side} {
    box 0 0 0 0
    if {$side eq "b"} {set contacts {topc 0 botc 1}} else {set contacts {topc 1 botc 0}}
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    select cell $name
    lassign [box values] x1 y1 x2 y2
    # the n-well of a narrow pmos reaches 5 nm past its gate contact
    set inset 0.15
    if {$type eq "pmos" && $w < 0.3} {set inset 0.155}
    if {$side eq "b"} {set pad [expr {$y1 + $inset}]} else {set pad [expr {$y2 - $inset}]}
    move to [expr {$x1 + $x - ($x1 + $x2) / 2.0}] [expr {$y1 + $ypad - $pad}]
    select clear
}

# gate contact out to a channel track
proc gate {x ypad y} {
    # a via on the contact itself needs a wider landing for the metal1 area
    set half 0.13
    if {abs($y - $ypad) < 0.1} {set half 0.17}
    if {$y > $ypad} {
        rect metal1 [expr {$x - $half}] [expr {$ypad - 0.08}] [expr {$x + $half}] [expr {$y + 0.145}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y - 0.145}] [expr {$x + $half}] [expr {$ypad + 0.08}]
    }
    via via1 $x $y
}

# one column's nmos and pmos on a shared gate net
proc pair {x ya yb y} {
    rect metal1 [expr {$x - 0.13}] [expr {min($ya, $yb) - 0.08}] [expr {$x + 0.13}] [expr {max($ya, $yb) + 0.08}]
    via via1 $x $y
}

# rows, mirrored about the VDD rail at y = 0
set edge 6.84
set yp 2.4
set yn 4.45
set pstart [expr {$yp - 0.29}]
set nstart [expr {$yn + 0.29}]
set c0 2.465
set c1 2.945
set c2 3.425
set c3 3.905
set c4 4.385
set p1 0.64
set p2 1.05
set p3 1.46
set n1 4.95
set n2 5.36
set n3 5.77
set vss 6.3
set xtrack 6.395
set xleft 0.1
set xright 23.35

# window crosses between the armed strap and RST
set xwindow 7.45

# columns
set x1 1.15
set x2 2.65
set x3 3.95
set x4 5.25
set x5 6.55
set x6 7.85
set x7 14.6
set x8 15.9
set x9 17.3
set x10 18.75
set x11 20.3
set x12 21.45
set x13 22.55

# vertical metal3, with VDD between the comparator outputs as a shield and WAIT kept well clear
# of its neighbours, since ten slices load WAIT against the weak pull-up in the head
set xvss 0.3
set xrst 8.105
set xwait 9.4
set xcn 10.9
set xvdd 12.4
set xcp 13.9

# rails and ties
foreach s {1 -1} {
    rect metal1 $xleft [expr {$s * 6.1}] $xright [expr {$s * 6.54}]
    rect psd [expr {$xleft + 0.1}] [expr {$s * 6.17}] [expr {$xright - 0.1}] [expr {$s * 6.47}]
}
rect metal1 $xleft -0.22 $xright 0.22
rect nwell $xleft -2.6 $xright 2.6
rect nsd [expr {$xleft + 0.3}] -0.15 [expr {$xright - 0.3}] 0.15

# window logic, upper half
fet M12 pmos 0.15 0.5 1 [expr {$x1 + 0.215}] $yp t
fet M15 nmos 0.4 0.13 1 $x2 $yn b
fet M16 pmos 0.8 0.13 1 $x2 $yp t
fet M18 nmos 0.8 0.13 1 $x3 $yn b
fet M20 pmos 0.4 0.13 1 $x3 $yp t
fet M17 nmos 0.8 0.13 1 $x4 $yn b
fet M19 pmos 0.4 0.13 1 $x4 $yp t
fet M21 nmos 0.6 0.13 1 $x5 $yn b
fet M22 pmos 1.2 0.13 1 $x5 $yp t
fet M41 nmos 1.0 0.13 1 $x6 $yn b
fet M11 pmos 0.5 0.13 1 $x6 $yp t
fet M42 nmos 0.3 0.13 1 $x13 $yn b
fet M43 pmos 0.6 0.13 1 $x13 $yp t

# arming latch, lower half
fet M1 nmos 0.6 0.13 1 $x2 -$yn t
fet M4 pmos 0.6 0.13 1 $x2 -$yp b
fet M2 nmos 0.6 0.13 1 $x3 -$yn t
fet M5 pmos 0.6 0.13 1 $x3 -$yp b
fet M3 nmos 0.3 0.13 1 $x4 -$yn t
fet M6 pmos 0.6 0.13 1 $x4 -$yp b
fet M8 nmos 0.3 0.13 1 $x5 -$yn t
fet M10 pmos 1.5 0.13 1 $x5 -$yp b
fet M7 nmos 0.3 0.13 1 $x6 -$yn t
fet M9 pmos 1.5 0.13 1 $x6 -$yp b

# transmission gates and DAC latch, P half above and N half below as mirror images
foreach s {1 -1} names {{M23 M24 M25 M30 M29 M31 M32 M34 M33 M13} {M26 M27 M28 M36 M35 M37 M38 M40 M39 M14}} {
    lassign $names tgn tgp hold load pair_n half_n half_p keep_n keep_p pull
    if {$s > 0} {set nside b; set pside t} else {set nside t; set pside b}
    fet $tgn nmos 0.5 0.25 1 $x7 [expr {$s * $yn}] $nside
    fet $tgp pmos 1.5 0.13 1 [expr {$x7 + 0.06}] [expr {$s * $yp}] $pside
    fet $hold nmos 0.3 0.13 1 $x8 [expr {$s * $yn}] $nside
    fet $load pmos 0.5 0.13 1 $x9 [expr {$s * $yp}] $pside
    fet $pair_n nmos 0.75 0.18 2 $x9 [expr {$s * $yn}] $nside
    fet $keep_n nmos 0.15 0.26 1 $x10 [expr {$s * $yn}] $nside
    fet $keep_p pmos 0.15 0.4 1 [expr {$x10 + 0.07}] [expr {$s * $yp}] $pside
    fet $half_n nmos 0.3 0.13 1 [expr {$x11 - 0.255}] [expr {$s * $yn}] $nside
    fet $half_p pmos 1.25 0.13 2 $x11 [expr {$s * $yp}] $pside
    fet $pull nmos 0.8 0.13 1 $x12 [expr {$s * $yn}] $nside

    set nfrom [expr {$s * $nstart}]
    set pfrom [expr {$s * $pstart}]
    set rail [expr {$s * $vss}]

    # input pair gates, fingers joined
    rect metal1 [expr {$x9 - 0.41}] [expr {$s * $yn - 0.08}] [expr {$x9 + 0.41}] [expr {$s * $yn + 0.08}]
    gate $x9 [expr {$s * $yn}] [expr {$s * $c3}]
    rect metal1 [expr {$x11 - 0.385}] [expr {$s * $yp - 0.08}] [expr {$x11 + 0.385}] [expr {$s * $yp + 0.08}]

    # channel
    gate $x7 [expr {$s * $yn}] [expr {$s * $c4}]
    gate [expr {$x7 + 0.06}] [expr {$s * $yp}] [expr {$s * $c2}]
    gate $x8 [expr {$s * $yn}] [expr {$s * $c2}]
    gate $x9 [expr {$s * $yp}] [expr {$s * $c0}]
    pair [expr {$x10 + 0.04}] [expr {$s * $yn}] [expr {$s * $yp}] [expr {$s * $c4}]
    pair [expr {$x11 - 0.255}] [expr {$s * $yn}] [expr {$s * $yp}] [expr {$s * $c0}]
    hwire metal2 [expr {$x8 - 0.255}] $x9 [expr {$s * $c3}]

    # nmos row
    tap [expr {$x7 - 0.315}] $nfrom [expr {$s * $n2}]
    strip [expr {$x7 + 0.315}] $nfrom [expr {$s * ($nstart + 0.26)}]
    stack [expr {$x8 - 0.255}] [expr {$s * $n1}]
    strip [expr {$x8 - 0.255}] $nfrom [expr {$s * ($n1 + 0.145)}]
    bridge [expr {$x7 + 0.315}] [expr {$x8 - 0.255}] [expr {$s * ($nstart + 0.13)}]
    strip [expr {$x8 + 0.255}] $nfrom $rail
    strip [expr {$x9 - 0.56}] $nfrom $rail
    tap $x9 $nfrom [expr {$s * $n1}]
    strip [expr {$x9 + 0.56}] $nfrom $rail
    tap [expr {$x10 - 0.35}] $nfrom [expr {$s * $n1}]
    strip [expr {$x10 + 0.35}] $nfrom $rail
    hwire metal2 $x9 [expr {$x10 - 0.35}] [expr {$s * $n1}]
    strip [expr {$x11 - 0.51}] $nfrom $rail
    stack $x11 [expr {$s * $n1}]
    strip $x11 $nfrom [expr {$s * ($n1 + 0.145)}]
    gate $x12 [expr {$s * $yn}] [expr {$s * $c4}]
    strip [expr {$x12 - 0.255}] $nfrom $rail
    stack [expr {$x12 + 0.255}] [expr {$s * $n3}]
    strip [expr {$x12 + 0.255}] $nfrom [expr {$s * ($n3 + 0.145)}]

    # pmos row
    tap [expr {$x7 - 0.195}] $pfrom [expr {$s * $p2}]
    tap [expr {$x7 + 0.315}] $pfrom [expr {$s * $p3}]
    hwire metal2 [expr {$x7 + 0.315}] [expr {$x8 - 0.255}] [expr {$s * $p3}]
    strip [expr {$x9 - 0.255}] $pfrom 0
    tap [expr {$x9 + 0.255}] $pfrom [expr {$s * $p3}]
    tap [expr {$x10 - 0.35}] $pfrom [expr {$s * $p3}]
    strip [expr {$x10 + 0.49}] $pfrom 0
    hwire metal2 [expr {$x9 + 0.255}] [expr {$x10 - 0.35}] [expr {$s * $p3}]
    strip [expr {$x11 - 0.51}] $pfrom 0
    stack $x11 [expr {$s * $p3}]
    strip $x11 $pfrom [expr {$s * ($p3 - 0.145)}]
    strip [expr {$x11 + 0.51}] $pfrom 0

    # latch node, its complement and the input to metal3
    vwire metal3 [expr {$x8 - 0.255}] [expr {$s * $p3}] [expr {$s * $n1}]
    via via2 [expr {$x8 - 0.255}] [expr {$s * $p3}]
    via via2 [expr {$x8 - 0.255}] [expr {$s * $c3}]
    vwire metal3 $x11 [expr {$s * $p3}] [expr {$s * $n1}]
    via via2 $x11 [expr {$s * $c4}]
    vwire metal3 [expr {$x10 - 0.35}] [expr {$s * $p3}] [expr {$s * $n1}]
    via via2 [expr {$x10 - 0.35}] [expr {$s * $p3}]
    via via2 [expr {$x10 - 0.35}] [expr {$s * $n1}]
    via via2 [expr {$x10 - 0.35}] [expr {$s * $c0}]

    # outputs at the right edge
    hwire metal2 [expr {$x10 - 0.35}] [expr {$xright - 0.145}] [expr {$s * $c0}]
    hwire metal2 [expr {$x10 + 0.04}] [expr {$xright - 0.145}] [expr {$s * $c4}]

    # comparator output taps
    if {$s > 0} {set xbus $xcp} else {set xbus $xcn}
    hwire metal2 [expr {$xbus - 0.1}] [expr {$x7 - 0.315}] [expr {$s * $n2}]
    hwire metal2 $xbus [expr {$x7 - 0.195}] [expr {$s * $p2}]
    via via2 $xbus [expr {$s * $n2}]
    via via2 $xbus [expr {$s * $p2}]
}

# window logic nmos row
stack [expr {$x2 - 0.255}] $n3
strip [expr {$x2 - 0.255}] $nstart [expr {$n3 + 0.145}]
strip [expr {$x2 + 0.255}] $nstart $vss
strip [expr {$x3 - 0.255}] $nstart $vss
strip [expr {$x3 + 0.255}] $nstart [expr {$nstart + 0.26}]
strip [expr {$x4 - 0.255}] $nstart [expr {$nstart + 0.26}]
bridge [expr {$x3 + 0.255}] [expr {$x4 - 0.255}] [expr {$nstart + 0.13}]
stack [expr {$x4 + 0.255}] $n3
strip [expr {$x4 + 0.255}] $nstart [expr {$n3 + 0.145}]
strip [expr {$x5 - 0.255}] $nstart $vss
stack [expr {$x5 + 0.255}] $n3
strip [expr {$x5 + 0.255}] $nstart [expr {$n3 + 0.145}]
strip [expr {$x6 - 0.255}] $nstart $vss
via via1 [expr {$x6 + 0.255}] $n1
hwire metal2 [expr {$x6 + 0.255}] $xwait $n1
via via2 $xwait $n1
strip [expr {$x6 + 0.255}] $nstart [expr {$n1 + 0.145}]
via via1 [expr {$x13 - 0.255}] $n2
via via2 [expr {$x13 - 0.255}] $n2
strip [expr {$x13 - 0.255}] $nstart [expr {$n2 + 0.145}]
strip [expr {$x13 + 0.255}] $nstart $vss
hwire metal2 [expr {$x13 - 0.255}] [expr {$xright - 0.145}] $n2

# window logic pmos row
tap [expr {$x1 - 0.255}] $pstart $p1
strip [expr {$x1 + 0.685}] $pstart 0
stack [expr {$x2 - 0.255}] $p3
strip [expr {$x2 - 0.255}] $pstart [expr {$p3 - 0.145}]
strip [expr {$x2 + 0.255}] $pstart 0
strip [expr {$x3 - 0.255}] $pstart 0
tap [expr {$x3 + 0.255}] $pstart $p2
strip [expr {$x4 - 0.255}] $pstart 0
stack [expr {$x4 + 0.255}] $p2
strip [expr {$x4 + 0.255}] $pstart [expr {$p2 - 0.145}]
hwire metal2 [expr {$x3 + 0.255}] [expr {$x4 + 0.255}] $p2
strip [expr {$x5 - 0.255}] $pstart 0
stack [expr {$x5 + 0.255}] $p3
strip [expr {$x5 + 0.255}] $pstart [expr {$p3 - 0.145}]
tap [expr {$x6 - 0.255}] $pstart $p1
strip [expr {$x6 + 0.255}] $pstart 0
hwire metal2 [expr {$x1 - 0.255}] [expr {$x6 - 0.255}] $p1
stack [expr {$x13 - 0.255}] $p3
strip [expr {$x13 - 0.255}] $pstart [expr {$p3 - 0.145}]
strip [expr {$x13 + 0.255}] $pstart 0

# window logic channel
gate [expr {$x1 + 0.215}] $yp $c0
pair $x2 $yn $yp $c1
pair $x3 $yn $yp $c1
pair $x4 $yn $yp $c0
pair $x5 $yn $yp $c2
gate $x6 $yn $c4
gate $x6 $yp $c0
pair $x13 $yn $yp $c0

# the code buffer loads LP only, so its gate wire is repeated on LN
pair $x13 -$yn -$yp -$c0
hwire metal2 [expr {$x1 + 0.215}] [expr {$x2 - 0.255}] $c0
hwire metal2 [expr {$x1 - 0.255}] $x3 $c1

# armed, windowb and window keep an empty track between them, because they switch against
# each other and adjacent tracks slowed the hand-over
hwire metal2 $x4 $x9 $c0
hwire metal2 [expr {$x4 + 0.255}] $x8 $c2
hwire metal2 [expr {$x5 + 0.255}] $x7 $c4
hwire metal2 $x4 [expr {$x5 - 0.255}] -$c0
hwire metal2 [expr {$x4 + 0.255}] $x8 -$c2
hwire metal2 $xwindow $x7 -$c4

# arming latch nmos row
tap [expr {$x2 - 0.255}] -$nstart -$n1
strip [expr {$x2 + 0.255}] -$nstart [expr {-$nstart - 0.26}]
strip [expr {$x3 - 0.255}] -$nstart [expr {-$nstart - 0.26}]
bridge [expr {$x2 + 0.255}] [expr {$x3 - 0.255}] [expr {-$nstart - 0.13}]
strip [expr {$x3 + 0.255}] -$nstart -$vss
stack [expr {$x4 - 0.255}] -$n1
strip [expr {$x4 - 0.255}] -$nstart [expr {-$n1 - 0.145}]
strip [expr {$x4 + 0.255}] -$nstart -$vss
stack [expr {$x5 - 0.255}] -$n1
strip [expr {$x5 - 0.255}] -$nstart [expr {-$n1 - 0.145}]
strip [expr {$x5 + 0.255}] -$nstart -$vss
tap [expr {$x6 - 0.255}] -$nstart -$n1
strip [expr {$x6 + 0.255}] -$nstart -$vss
hwire metal2 [expr {$x2 - 0.255}] [expr {$x4 - 0.255}] -$n1
hwire metal2 [expr {$x5 - 0.255}] [expr {$x6 - 0.255}] -$n1

# arming latch pmos row
strip [expr {$x2 - 0.255}] -$pstart 0
strip [expr {$x2 + 0.255}] -$pstart [expr {-$pstart + 0.26}]
tap [expr {$x3 - 0.255}] -$pstart -$p1
bridge [expr {$x2 + 0.255}] [expr {$x3 - 0.255}] [expr {-$pstart + 0.13}]
strip [expr {$x3 + 0.255}] -$pstart 0
stack [expr {$x4 - 0.255}] -$p2
strip [expr {$x4 - 0.255}] -$pstart [expr {-$p2 + 0.145}]
tap [expr {$x4 + 0.255}] -$pstart -$p1
hwire metal2 [expr {$x3 - 0.255}] [expr {$x4 + 0.255}] -$p1
stack [expr {$x5 - 0.255}] -$p2
strip [expr {$x5 - 0.255}] -$pstart [expr {-$p2 + 0.145}]
strip [expr {$x5 + 0.255}] -$pstart [expr {-$pstart + 0.26}]
strip [expr {$x6 - 0.255}] -$pstart [expr {-$pstart + 0.26}]
bridge [expr {$x5 + 0.255}] [expr {$x6 - 0.255}] [expr {-$pstart + 0.13}]
strip [expr {$x6 + 0.255}] -$pstart 0

# arming latch channel
pair $x2 -$yp -$yn -$c1
pair $x3 -$yp -$yn -$c2
pair $x4 -$yp -$yn -$c0
pair $x5 -$yp -$yn -$c3
pair $x6 -$yp -$yn -$c3
hwire metal2 [expr {$x2 - 0.255}] [expr {$x2 + 0.4}] -$c1
hwire metal2 [expr {$x4 - 0.255}] $x5 -$c3
hwire metal2 [expr {$x3 - 0.4}] [expr {$x3 + 0.4}] -$c2
hwire metal2 [expr {$x6 - 0.5}] [expr {$x6 + 0.3}] -$c3

# internal nodes on metal3
vwire metal3 [expr {$x1 - 0.255}] $p1 $xtrack
via via2 [expr {$x1 - 0.255}] $c1
via via2 [expr {$x1 - 0.255}] $p1
vwire metal3 [expr {$x4 + 0.255}] -$c2 $n3
via via2 [expr {$x4 + 0.255}] $c2
via via2 [expr {$x4 + 0.255}] -$c2
vwire metal3 [expr {$x5 + 0.255}] $p3 $n3
via via2 [expr {$x5 + 0.255}] $c4
vwire metal3 $xwindow -$c4 $c4
via via2 $xwindow $c4
via via2 $xwindow -$c4
vwire metal3 [expr {$x5 - 0.255}] -$n1 $c0
via via2 [expr {$x5 - 0.255}] $c0
via via2 [expr {$x5 - 0.255}] -$c0
# the N half's load gate takes armed straight from the P half's track
vwire metal3 $x9 -$c0 $c0
hwire metal2 [expr {$x9 - 0.5}] $x9 -$c0
via via2 $x9 $c0
via via2 $x9 -$c0
vwire metal3 [expr {$x4 - 0.255}] -$n1 -$p2
via via2 [expr {$x4 - 0.255}] -$c3
vwire metal3 [expr {$x13 - 0.255}] $p3 $n2

# domino node from the pulldowns, run over the VSS rail to keep it clear of the latch tracks
vwire metal3 [expr {$x12 + 0.255}] -$n3 $xtrack
hwire metal2 [expr {$x1 - 0.255}] [expr {$x12 + 0.255}] $xtrack
via via2 [expr {$x1 - 0.255}] $xtrack
via via2 [expr {$x12 + 0.255}] $xtrack

# its mirror image over the other rail is tied to VSS, so both latch halves see the same track
hwire metal2 [expr {$x1 - 0.255}] [expr {$x12 + 0.255}] -$xtrack
via via1 [expr {$x1 - 0.255}] -$xtrack
via via1 [expr {$x12 + 0.255}] -$xtrack

# chain pins, one above the other
set xchain [expr {$x2 - 0.255}]
rect metal3 [expr {$xchain - 0.1}] [expr {$p3 - 0.145}] [expr {$xchain + 0.1}] $edge
via via2 $xchain $c0
rect metal3 [expr {$xchain - 0.1}] -$edge [expr {$xchain + 0.1}] [expr {-$c1 + 0.145}]
via via2 $xchain -$c1

# buses
proc bus {x width} {
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x - $half}] -$::edge [expr {$x + $half}] $::edge
}
bus $xvss 0.4
bus $xvdd 0.4
bus $x3 0.2
bus $xrst 0.2
bus $xwait 0.2
bus $xcn 0.2
bus $xcp 0.2
foreach y [list $vss -$vss] {
    rect metal2 [expr {$xvss - 0.2}] [expr {$y - 0.22}] [expr {$xvss + 0.2}] [expr {$y + 0.22}]
    via via1 $xvss $y
    via via2 $xvss $y
}
rect metal2 [expr {$xvdd - 0.2}] -0.22 [expr {$xvdd + 0.2}] 0.22
via via1 $xvdd 0
via via2 $xvdd 0
via via2 $x3 -$c2
via via2 $xrst -$c3

# cuts go in last so that no wire paints over them
foreach cut $vias {
    lassign $cut type x y
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint $type
}
rect psc [expr {$xleft + 0.2}] 6.24 [expr {$xright - 0.2}] 6.40
rect psc [expr {$xleft + 0.2}] -6.40 [expr {$xright - 0.2}] -6.24
rect nsc [expr {$xleft + 0.4}] -0.08 [expr {$xright - 0.4}] 0.08

# ports
set index 0
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr ::index]
}
pin CP metal3 [expr {$xcp - 0.1}] -0.5 [expr {$xcp + 0.1}] 0.5
pin CN metal3 [expr {$xcn - 0.1}] -0.5 [expr {$xcn + 0.1}] 0.5
pin IDLE metal3 [expr {$x3 - 0.1}] -0.5 [expr {$x3 + 0.1}] 0.5
pin ENI metal3 [expr {$xchain - 0.1}] -$edge [expr {$xchain + 0.1}] [expr {-$edge + 0.3}]
pin ENO metal3 [expr {$xchain - 0.1}] [expr {$edge - 0.3}] [expr {$xchain + 0.1}] $edge
pin RST metal3 [expr {$xrst - 0.1}] -0.5 [expr {$xrst + 0.1}] 0.5
pin WAIT metal3 [expr {$xwait - 0.1}] -0.5 [expr {$xwait + 0.1}] 0.5
pin LP metal2 [expr {$xright - 0.3}] [expr {$c0 - 0.1}] $xright [expr {$c0 + 0.1}]
pin LN metal2 [expr {$xright - 0.3}] [expr {-$c0 - 0.1}] $xright [expr {-$c0 + 0.1}]
pin LPB metal2 [expr {$xright - 0.3}] [expr {$c4 - 0.1}] $xright [expr {$c4 + 0.1}]
pin LNB metal2 [expr {$xright - 0.3}] [expr {-$c4 - 0.1}] $xright [expr {-$c4 + 0.1}]
pin D metal2 [expr {$xright - 0.3}] [expr {$n2 - 0.1}] $xright [expr {$n2 + 0.1}]
pin VDD metal3 [expr {$xvdd - 0.2}] -0.5 [expr {$xvdd + 0.2}] 0.5
pin VSS metal3 [expr {$xvss - 0.2}] -0.5 [expr {$xvss + 0.2}] 0.5

# the arming node keeps its name under a layout fault, for the delay bench's probe
box $x4 -$c0 $x4 -$c0
label armed c metal1

select top cell
puts "slice box [box values]"
drc check
catch {puts "magic drc count [drc count total]"}
gds write slice.gds
quit -noprompt
