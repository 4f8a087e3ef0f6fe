# device placement and wiring on the sg13g2 magic generators, in microns

proc device {name generator x y args} {
    set orient 0
    if {[lindex $args 0] eq "-orient"} {
        set orient [lindex $args 1]
        set args [lrange $args 2 end]
    }

    # the generator places the cell by its corner, so it is placed again by its own origin
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete

    # magic writes no EXTBlock (111/0) over rppd and rhigh, so it is given as a mask hint
    # on the resistor cell, the bars and heads grown by the 0.18 um of Rppd.d
    if {$generator in {rppd rhigh}} {
        set probe [getcell $def child 0 0 parent 0 0]
        lassign [instance list abutment $probe] x1 y1 x2 y2
        select cell $probe
        delete
        set margin 0.18
        cellname property $def MASKHINTS_EXTBLOCK \
            "[expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]"
    }

    box $x $y $x $y
    getcell $def $orient child 0 0 parent $x $y
    identify $name
    select clear
    return $def
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $contact $x1 $y1 $x2 $y2
    box grow c 0.07
    paint $diffusion
    box $x1 $y1 $x2 $y2
    box grow c 0.05
    paint m1
}

proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc write_gds {gds} {
    select top cell
    gds write $gds
}
