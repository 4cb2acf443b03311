proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# the wide enclosure runs along each metal's own direction (h or v)
proc via {cut x y {lowerdir ""} {upperdir ""}} {
    if {$cut eq "via1"} {
        lassign {metal1 metal2 v h} lower upper lowerdefault upperdefault
    } else {
        lassign {metal2 metal3 h v} lower upper lowerdefault upperdefault
    }
    if {$lowerdir eq ""} {set lowerdir $lowerdefault}
    if {$upperdir eq ""} {set upperdir $upperdefault}
    foreach layer [list $lower $upper] dir [list $lowerdir $upperdir] {
        set short [expr {$layer eq "metal1" ? 0.105 : 0.1}]
        if {$dir eq "v"} {
            rect $layer [expr {$x - $short}] [expr {$y - 0.145}] [expr {$x + $short}] [expr {$y + 0.145}]
        } else {
            rect $layer [expr {$x - 0.145}] [expr {$y - $short}] [expr {$x + 0.145}] [expr {$y + $short}]
        }
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}


proc sx {name k} {
    global strip
    return [lindex $strip($name) $k]
}

proc gx {name k} {
    global gate
    return [lindex $gate($name) $k]
}

# labelled port
proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
