set drawn {}

proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# metal1 wider than tall and metal2 taller than wide, each reaching 0.05 past via1
proc wide_via {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# p+ on the substrate, n+ in a well; a strip that carries metal1 gets mcon along it
proc tap {type x1 y1 x2 y2 {metal 0} {ends 0.215}} {
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}] $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect $contact [expr {$x1 + 0.215}] [expr {$y1 + $ends}] [expr {$x2 - 0.215}] [expr {$y2 - $ends}]
    if {$metal} {
        rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
        rect metal1 $x1 $y1 $x2 $y2
    }
}

# strips 0.6 wide centred on the given edges; only the left side carries metal1
proc ring {type x1 y1 x2 y2} {
    tap $type $x1 [expr {$y1 - 0.3}] [expr {$x2 + 0.6}] [expr {$y1 + 0.3}]
    tap $type $x1 [expr {$y2 - 0.3}] [expr {$x2 + 0.6}] [expr {$y2 + 0.3}]
    tap $type $x1 [expr {$y1 - 0.3}] [expr {$x1 + 0.6}] [expr {$y2 + 0.3}] 1
    tap $type $x2 [expr {$y1 - 0.3}] [expr {$x2 + 0.6}] [expr {$y2 + 0.3}] 0 0.8
}

# a guard ring of the given width, every side contacted and covered in metal1
proc strapped_ring {type x1 y1 x2 y2 width} {
    set diff [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    foreach side [list \
            [list $x1 $y1 [expr {$x1 + $width}] $y2] \
            [list [expr {$x2 - $width}] $y1 $x2 $y2] \
            [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
            [list $x1 [expr {$y2 - $width}] $x2 $y2]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect metal1 $a $b $c $d
        rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect $contact [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        rect mcon [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
    }
}

# each size is drawn once by the kit's generator, which always draws at the origin. A bare
# res takes the high-po generator that fits its width.
proc device {model w l x y {orientation ""} {fingers 1}} {
    set name ${::leaf}_[string map {. p} ${model}_${w}_$l]
    if {$fingers > 1} {
        append name _x$fingers
    }
    if {![dict exists $::drawn $name]} {
        load $name -silent
        set generator $model
        if {$model eq "res"} {
            set generator [expr {$w < 0.5 ? "res_high_po_0p35" : "res_high_po_1p41"}]
        }
        set p [sky130::sky130_fd_pr__${generator}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p guard 0
        if {[dict exists $p botc]} {
            dict set p nf $fingers
            dict set p botc 0
        }
        sky130::sky130_fd_pr__${generator}_draw $p
        load $::leaf -silent
        dict set ::drawn $name 1
    }
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $name {*}$orientation child 0 0
}
