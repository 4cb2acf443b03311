load cmp -silent
snap internal
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# place a kit transistor by its diffusion: centre x, bottom y, gate pads on one side or none
# the offsets follow the generator, which draws 0.34 um of diffusion beyond the outer gates,
# 0.38 um between fingers and its gate pads 0.37 um past the diffusion
proc device {name type w l nf xc ybottom pads} {
    global strip gate
    set width [expr {0.68 + $nf * $l + ($nf - 1) * 0.38}]
    set left [expr {$xc - $width / 2}]
    set well [expr {$type eq "pmos" ? 0.31 : 0}]
    if {$pads eq "bottom"} {
        set below 0.37
        set options {topc 0 botc 1}
    } elseif {$pads eq "none"} {
        set below [expr {max($well, 0.18)}]
        set options {topc 0 botc 0}
    } else {
        set below [expr {max($well, 0.18)}]
        set options {topc 1 botc 0}
    }
    box [expr {$left - $well}] [expr {$ybottom - $below}] [expr {$left - $well}] [expr {$ybottom - $below}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$options
    set pitch [expr {$l + 0.38}]
    set strip($name) {}
    set gate($name) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strip($name) [expr {$left + 0.15 + $k * $pitch}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gate($name) [expr {$left + 0.34 + $l / 2 + $k * $pitch}]
    }
}

# rows and tracks
set xleft -7.48
set xright 7.48
set yd 1.95
set ybusp 0.78
set ybusn 1.2
set ytail [expr {$yd + 1.94}]
set ybarp 4.15
set ybarn 4.85
set yrise 5.35
set c1out 6.12
set yd2 [expr {$c1out + 0.46}]
set t1 [expr {$yd2 + 0.75}]
set t2 [expr {$t1 + 0.42}]
set t3 [expr {$t2 + 0.42}]
set t4 [expr {$t3 + 0.42}]
set t5 [expr {$t4 + 0.42}]
set yp [expr {$t5 + 0.27}]
set t6 [expr {$t5 + 0.49}]
set t7 [expr {$yp + 0.75}]
set c3clk [expr {$yp + 1.55}]
set c3out [expr {$c3clk + 0.42}]
set yvdd [expr {$c3out + 0.57}]
set ytop [expr {$yvdd + 0.44}]

# supply rails and ties
rect psd [expr {$xleft + 0.25}] 0.05 [expr {$xright - 0.25}] 0.35
rect psc [expr {$xleft + 0.32}] 0.12 [expr {$xright - 0.32}] 0.28
rect metal1 $xleft 0 $xright 0.4
rect nwell [expr {-7.265}] [expr {$yp - 0.31}] 7.265 $ytop
rect nsd -7.0 [expr {$yvdd - 0.15}] 7.0 [expr {$yvdd + 0.15}]
rect nsc -6.93 [expr {$yvdd - 0.08}] 6.93 [expr {$yvdd + 0.08}]
rect metal1 $xleft [expr {$yvdd - 0.2}] $xright [expr {$yvdd + 0.2}]

# input pair, ABBA with dummies
set pair {m1a -3.24 inp m2a -1.08 inn m2b 1.08 inn m1b 3.24 inp}
foreach {name xc bus} $pair {
    device $name nmos 1.5 0.4 2 $xc $yd bottom
    rect metal1 [expr {$xc - 0.57}] [expr {$yd - 0.3}] [expr {$xc + 0.57}] [expr {$yd - 0.14}]
    set ybus [expr {$bus eq "inp" ? $ybusp : $ybusn}]
    vwire metal1 $xc [expr {$ybus - 0.145}] [expr {$yd - 0.14}]
    via via1 $xc $ybus
    foreach k {0 2} {
        vwire metal1 [sx $name $k] [expr {$yd + 0.07}] $ytail
    }
    via via1 $xc [expr {$yd + 1.15}] v v
}
hwire metal2 $ybusp -3.39 3.39
hwire metal2 $ybusn -3.39 3.39
via via2 -0.6 $ybusp
via via2 0.6 $ybusn
vwire metal3 -0.6 0 [expr {$ybusp + 0.145}] 0.2
vwire metal3 0.6 0 [expr {$ybusn + 0.145}] 0.2

foreach {name xc} {dummyl -5.01 dummyr 5.01} {
    device $name nmos 1.5 0.4 1 $xc $yd bottom
    rect metal1 [expr {$xc - 0.52}] 0.2 [expr {$xc + 0.52}] [expr {$yd + 1.43}]
}

# tail
device m3 nmos 0.5 0.4 1 -6.39 [expr {$yd + 1.0}] bottom
rect metal1 [expr {[sx m3 1] - 0.13}] [expr {$yd + 1.07}] -5.53 [expr {$yd + 1.43}]
vwire metal1 [sx m3 0] [expr {$yd + 1.07}] $ytail
rect metal1 [expr {[sx m3 0] - 0.13}] [expr {$ytail - 0.28}] 4.15 $ytail
set yclk [expr {$yd + 0.78}]
via via1 [gx m3 0] $yclk h h
rect metal1 -6.8 [expr {$yclk - 0.105}] -6.21 [expr {$yclk + 0.105}]
hwire metal2 $yclk [gx m3 0] -7.48
via via2 -7.38 $yclk v v
vwire metal3 -7.38 $yclk [expr {$c3clk + 0.145}] 0.2
via via2 -7.38 $c3clk v v

# midp and midn bars
foreach {x top} [list -3.24 [expr {$yrise + 0.145}] 3.24 [expr {$ybarp + 0.145}] \
        -1.08 [expr {$ybarn + 0.145}] 1.08 [expr {$ybarn + 0.145}]] {
    vwire metal2 $x [expr {$yd + 1.15}] $top 0.2
}
hwire metal3 $ybarp -3.39 3.39
hwire metal3 $ybarn -3.39 3.39
via via2 -3.24 $ybarp v h
via via2 3.24 $ybarp v h
via via2 -1.08 $ybarn v h
via via2 1.08 $ybarn v h
via via2 -3.24 $yrise v v
vwire metal3 -3.24 $yrise $t2 0.2
vwire metal3 3.24 $ybarn $t2 0.2
via via2 -3.24 $t2
via via2 3.24 $t2

# latch, reset and output stages, mirrored
# latch and inverter gates are joined in poly across the gap between the rows, which leaves
# metal1 there to the drain strips
set ycross [list -1 [expr {$yd2 + 1.81}] 1 [expr {$yd2 + 1.36}]]
set ygate [expr {$yd2 + 1.61}]
foreach side {-1 1} {
    set p [expr {$side < 0 ? "p" : "n"}]

    # latch pair
    device ln$p nmos 1 0.13 1 [expr {$side * 0.8}] $yd2 none
    device lp$p pmos 1 0.13 1 [expr {$side * 0.8}] $yp none
    set inner [expr {$side * 0.545}]
    set outer [expr {$side * 1.055}]
    vwire metal1 $inner [expr {$yd2 + 0.07}] [expr {$yp + 0.93}]
    vwire metal1 $outer [expr {$yd2 + 0.07}] [expr {$t2 + 0.145}]
    via via1 $outer $t2
    via via1 $outer $t7
    vwire poly [expr {$side * 0.8}] [expr {$yd2 + 1.0}] $yp 0.13

    # cross-coupling strap
    set y [dict get $ycross $side]
    hwire poly $y [expr {$side * 0.865}] [expr {-$side * 0.3}] 0.13
    contact [expr {-$side * 0.3}] $y
    hwire metal1 $y [expr {-$side * 0.22}] [expr {-$side * 0.545}] 0.26

    # reset devices
    device rs$p pmos 0.5 0.13 1 [expr {$side * 2.0}] [expr {$yp + 0.5}] top
    device rm$p pmos 0.5 0.13 1 [expr {$side * 4.85}] [expr {$yp + 0.5}] top
    vwire metal1 [expr {$side * 1.745}] [expr {$ygate - 0.1}] [expr {$yp + 0.93}]
    vwire metal1 [expr {$side * 4.595}] [expr {$t2 - 0.145}] [expr {$yp + 0.93}]
    via via1 [expr {$side * 4.595}] $t2
    foreach x [list [expr {$side * 2.255}] [expr {$side * 5.105}]] {
        via via1 $x $t7
    }
    foreach x [list [expr {$side * 2.0}] [expr {$side * 4.85}]] {
        vwire metal1 $x [expr {$yp + 1.14}] [expr {$c3clk + 0.145}]
        via via1 $x $c3clk
    }
    hwire metal2 $t2 [expr {$side * 4.745}] [expr {$side * 0.905}]

    # output inverter
    set xo [expr {$side * 3.5}]
    device on$p nmos 1 0.13 2 $xo $yd2 none
    device op$p pmos 1 0.13 2 $xo $yp none
    vwire metal1 $xo [expr {$yd2 + 0.07}] [expr {$yp + 0.93}]
    foreach x [list [expr {$xo - 0.51}] [expr {$xo + 0.51}]] {
        via via1 $x $t1
        via via1 $x $t7
    }
    foreach k {0 1} {
        vwire poly [gx on$p $k] [expr {$yd2 + 1.0}] $yp 0.13
    }
    hwire poly $ygate [expr {$xo + $side * 0.32}] [expr {$xo - $side * 0.6}] 0.13
    contact [expr {$xo - $side * 0.45}] $ygate
    hwire metal1 $ygate $inner [expr {$xo - $side * 0.45}]
    via via1 $xo $t4
    hwire metal2 $t4 [expr {$side * 6.1}] [expr {$xo - $side * 0.15}]
    via via2 [expr {$side * 5.95}] $t4

    # nor input
    device nn$p nmos 0.5 0.13 1 [expr {$side * 6.55}] [expr {$yd2 + 0.5}] bottom
    device np$p pmos 1 0.13 1 [expr {$side * 6.55}] $yp top
    vwire metal1 [expr {$side * 6.55}] [expr {$c1out - 0.145}] [expr {$yd2 + 0.36}]
    via via1 [expr {$side * 6.55}] $c1out
    vwire metal1 [expr {$side * 6.55}] [expr {$yp + 1.14}] [expr {$c3out + 0.145}]
    via via1 [expr {$side * 6.55}] $c3out
    via via2 [expr {$side * 5.95}] $c1out
    via via2 [expr {$side * 5.95}] $c3out
    hwire metal2 $c1out [expr {$side * 6.7}] [expr {$side * 5.8}]
    hwire metal2 $c3out [expr {$side * 6.7}] [expr {$side * 5.8}]
    vwire metal3 [expr {$side * 5.95}] [expr {$c1out - 0.145}] $ytop 0.2
    via via1 [expr {$side * 6.295}] $t1
}

# nor outputs: idle on the outer strips, series between the pmos
vwire metal1 -6.805 [expr {$yd2 + 0.57}] [expr {$t5 + 0.145}]
via via1 -6.805 $t5
via via1 -6.805 $t6
via via1 -6.295 $t7
vwire metal1 6.805 [expr {$yd2 + 0.57}] [expr {$yp + 0.93}]
via via1 6.805 $t5
via via1 6.295 $t6
hwire metal2 $t5 -6.955 6.955
hwire metal2 $t6 -6.955 6.445
via via2 0 $t5
vwire metal3 0 [expr {$t5 - 0.145}] $ytop 0.2

# clock and supply tracks
hwire metal2 $c3clk -7.48 7.48
hwire metal2 $t1 -7.48 7.48
hwire metal2 $t7 -7.48 7.48
foreach x {-7.35 7.35} {
    vwire metal1 $x 0.2 [expr {$t1 + 0.145}]
    via via1 $x $t1 v v
    vwire metal1 $x [expr {$t7 - 0.145}] $yvdd
    via via1 $x $t7 v v
}

# ports
pin INP metal3 -0.7 0 -0.5 0.2
pin INN metal3 0.5 0 0.7 0.2
pin CLKC metal3 -7.48 [expr {$yclk + 0.5}] -7.28 [expr {$yclk + 0.7}]
pin CP metal3 -6.05 [expr {$ytop - 0.2}] -5.85 $ytop
pin CN metal3 5.85 [expr {$ytop - 0.2}] 6.05 $ytop
pin IDLE metal3 -0.1 [expr {$ytop - 0.2}] 0.1 $ytop
pin VDD metal1 -1 [expr {$yvdd - 0.2}] 1 [expr {$yvdd + 0.2}]
pin VSS metal1 -1 0 1 0.4

gds write cmp
quit -noprompt
