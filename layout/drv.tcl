load drv -silent
snap internal
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# place a kit transistor by its diffusion: left x and bottom y, no gate pads
# the generator draws 0.34 um of diffusion beyond the outer gates and 0.38 um between fingers
proc device {name type w nf xleft ybottom} {
    global strip gate
    set well [expr {$type eq "pmos" ? 0.31 : 0}]
    box [expr {$xleft - $well}] [expr {$ybottom - max($well, 0.18)}] \
        [expr {$xleft - $well}] [expr {$ybottom - max($well, 0.18)}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 topc 0 botc 0
    set strip($name) {}
    set gate($name) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strip($name) [expr {$xleft + 0.15 + $k * 0.51}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        lappend gate($name) [expr {$xleft + 0.405 + $k * 0.51}]
    }
}

# rows: nmos tops and pmos bottoms face the gap, where the gates are joined in poly
set xright 7.8
set yn 2.2
set yp 2.86
set ygap [expr {($yn + $yp) / 2}]
set yptop [expr {$yp + 3.0}]
set yrail [expr {$yptop + 0.6}]
set ytop [expr {$yrail + 0.44}]
set yrefn 0.88

# columns: the wells of VDD and VREFP keep 1.8 um of p-well between them
set x1 0.31
set x2 1.33
set x3 4.6
set vddwell 2.45
set vrefpwell [expr {$x3 - 0.31}]
set xsplit 3.3
set xout 7.0

# supply rails and ties
rect metal1 0 0 $xright 0.4
rect psd 0.25 0.05 [expr {$xright - 0.25}] 0.35
rect psc 0.32 0.12 [expr {$xright - 0.32}] 0.28
rect nwell 0 [expr {$yp - 0.31}] $vddwell $ytop
rect nwell $vrefpwell [expr {$yp - 0.31}] $xright $ytop
rect metal1 0 [expr {$yrail - 0.2}] [expr {$xsplit - 0.3}] [expr {$yrail + 0.2}]
rect metal1 [expr {$xsplit + 0.3}] [expr {$yrail - 0.2}] $xright [expr {$yrail + 0.2}]
rect nsd 0.3 [expr {$yrail - 0.15}] [expr {$vddwell - 0.3}] [expr {$yrail + 0.15}]
rect nsc 0.37 [expr {$yrail - 0.08}] [expr {$vddwell - 0.37}] [expr {$yrail + 0.08}]
rect nsd [expr {$vrefpwell + 0.3}] [expr {$yrail - 0.15}] [expr {$xright - 0.3}] [expr {$yrail + 0.15}]
rect nsc [expr {$vrefpwell + 0.37}] [expr {$yrail - 0.08}] [expr {$xright - 0.37}] [expr {$yrail + 0.08}]

# stages, nmos below and pmos above
device M1 nmos 0.3 1 $x1 [expr {$yn - 0.3}]
device M2 pmos 0.6 1 $x1 $yp
device M3 nmos 1.5 1 $x2 [expr {$yn - 1.5}]
device M4 pmos 3.0 1 $x2 $yp
device M5 nmos 1.0 5 $x3 [expr {$yn - 1.0}]
device M6 pmos 3.0 5 $x3 $yp

# gates across the gap, each stage's input contact to the left of its first gate
foreach name {M1 M3} {
    vwire poly [gx $name 0] $yn $yp 0.13
    contact [expr {[gx $name 0] - 0.215}] $ygap
}
hwire poly $ygap [expr {[gx M5 0] - 0.365}] [expr {[gx M5 4] + 0.065}] 0.3
contact [expr {[gx M5 0] - 0.215}] $ygap

# drains joined through the gap
foreach {name k} {M1 1 M3 1 M5 1 M5 3 M5 5} {
    vwire metal1 [sx $name $k] [expr {$yn - 0.1}] [expr {$yp + 0.1}]
}
hwire metal1 $ygap [sx M1 1] [expr {[gx M3 0] - 0.215}] 0.26
hwire metal1 $ygap [sx M3 1] [expr {[gx M5 0] - 0.215}] 0.26

# sources to their rails
foreach name {M1 M3} {
    vwire metal1 [sx $name 0] 0.2 [expr {$yn - 0.15}]
}
foreach name {M2 M4} {
    vwire metal1 [sx $name 0] [expr {$yp + 0.3}] $yrail
}
foreach k {0 2 4} {
    vwire metal1 [sx M5 $k] $yrefn [expr {$yn - 0.8}]
    vwire metal1 [sx M6 $k] [expr {$yptop - 0.3}] $yrail
}
hwire metal1 $yrefn [expr {[sx M5 0] - 0.13}] [expr {[sx M5 4] + 0.13}] 0.28

# output: a bar over the drains to a full-height strip at the right edge
foreach k {1 3 5} {
    via via1 [sx M5 $k] $ygap
}
hwire metal2 $ygap [expr {[sx M5 1] - 0.145}] $xright 0.3
rect metal3 $xout 0 $xright $ytop
via via2 [expr {$xout + 0.16}] $ygap h v
via via2 [expr {$xright - 0.2}] $ygap h v

# input on metal2 at the left edge, next to its gate contact
set xinput [expr {[gx M1 0] - 0.215}]
via via1 $xinput $ygap
rect metal1 [expr {$xinput - 0.18}] [expr {$ygap - 0.17}] [expr {$xinput + 0.105}] [expr {$ygap + 0.17}]
rect metal2 0 [expr {$ygap - 0.13}] [expr {$xinput + 0.145}] [expr {$ygap + 0.13}]

# ports
pin IN metal2 0 [expr {$ygap - 0.13}] 0.3 [expr {$ygap + 0.13}]
pin OUT metal3 $xout [expr {$ytop - 0.4}] $xright $ytop
pin VREFP metal1 6.0 [expr {$yrail - 0.2}] 7.0 [expr {$yrail + 0.2}]
pin VREFN metal1 5.0 [expr {$yrefn - 0.14}] 6.0 [expr {$yrefn + 0.14}]
pin VDD metal1 0.5 [expr {$yrail - 0.2}] 1.5 [expr {$yrail + 0.2}]
pin VSS metal1 2.0 0 3.0 0.4

select top cell
puts "drv box [box values]"
drc check
catch {puts "magic drc count [drc count total]"}
gds write drv
quit -noprompt
