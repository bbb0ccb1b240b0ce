# Capacitances of extresist's .res.ext made consistent with the .ext they were extracted from.
#
# Why: extresist (Magic 8.3, resis/ResReadExt.c, ResReadCapacitor) adds every coupling capacitance
# of a node to that node's capacitance ("moving the capacitance to the substrate") and writes it,
# spread by area over the node's sub-nodes, as `rnode` capacitance; ext2spice then writes those to
# the substrate node *and* keeps the .ext's own substrate capacitance and couplings for every node
# that extresist did not kill.  On BN_BUF_1's BOOT that is 382 aF substrate + 1257 aF couplings in
# the .ext, but 382 + 1257 (grounded copy) + 1257 aF in the netlist.  For a node extresist killed
# (split completely into new names), ext2spice drops its substrate capacitance and its couplings,
# keeping only the grounded copy.  (RTimothyEdwards/magic#550; no extresist option changes it.)
#
# The fix keeps extresist's resistor network and sub-node names and rewrites only capacitance:
#  - a node that keeps its name: its sub-nodes carry no capacitance (the .ext's substrate
#    capacitance and couplings stay on the node, as ext2spice writes them);
#  - a killed node: its .ext substrate capacitance and each of its .ext couplings go onto one of
#    its sub-nodes, the one extresist gave the most capacitance (most of the node's area).  One
#    sub-node, not a spread: ext2spice writes a capacitance under ~1 aF as 0, so splitting small
#    couplings loses them; the sub-nodes of a killed node are tens to hundreds of ohms apart.
# yoboot.extract.capcheck checks the resulting netlist against the .ext node by node.
#
# Usage (in Magic, after `extresist all`, before `ext2spice extresist on`):
#     yoboot_res_ext_caps $cell

proc yoboot_res_ext_read {path} {
    set f [open $path r]
    set lines [split [string trimright [read $f] "\n"] "\n"]
    close $f
    return $lines
}

# The .ext node an extresist sub-node belongs to: its own name, the name with '#' (extresist drops
# it from generated names), or either after removing a .tN / .nN suffix; an alias (`equiv` line of
# a flattened cell) stands for its node.
proc yoboot_res_ext_owner {name nodes aliases} {
    regsub {\.[tn][0-9]+$} $name {} base
    foreach cand [list $name "${name}#" $base "${base}#"] {
        if {[dict exists $aliases $cand]} {set cand [dict get $aliases $cand]}
        if {[dict exists $nodes $cand]} {return $cand}
    }
    error "yoboot_res_ext_caps: sub-node $name belongs to no .ext node"
}

proc yoboot_res_ext_caps {cell} {
    # .ext: substrate capacitance per node and couplings
    set nodes [dict create]
    set aliases [dict create]
    set equivs {}
    set substrate ""
    set couplings {}
    foreach line [yoboot_res_ext_read $cell.ext] {
        switch -- [lindex $line 0] {
            node      {dict set nodes [lindex $line 1] [lindex $line 3]}
            substrate {set substrate [lindex $line 1]; dict set nodes $substrate 0}
            cap       {lappend couplings [lrange $line 1 3]}
            equiv     {lappend equivs [lrange $line 1 2]}
        }
    }
    # each name of an `equiv` line (flattened cells) stands for the node that has a `node` line
    set pending $equivs
    while {[llength $pending]} {
        set left {}
        foreach pair $pending {
            set known {}
            foreach n $pair {
                if {[dict exists $nodes $n]} {lappend known $n} elseif {[dict exists $aliases $n]} {lappend known [dict get $aliases $n]}
            }
            if {![llength $known]} {lappend left $pair; continue}
            foreach n $pair {if {![dict exists $nodes $n]} {dict set aliases $n [lindex $known 0]}}
        }
        if {[llength $left] == [llength $pending]} {error "yoboot_res_ext_caps: equiv without a node: $left"}
        set pending $left
    }
    # .res.ext: sub-nodes (one line each; a name may repeat) with extresist's capacitance as weight
    set res [yoboot_res_ext_read $cell.res.ext]
    set killed [dict create]
    set subnodes [dict create]
    foreach line $res {
        switch -- [lindex $line 0] {
            killnode {dict set killed [yoboot_res_ext_owner [lindex $line 1] $nodes $aliases] 1}
            rnode {
                set w [lindex $line 3]
                dict lappend subnodes [yoboot_res_ext_owner [lindex $line 1] $nodes $aliases] \
                    [list [lindex $line 1] [expr {$w > 0 ? $w : 0.0}]]
            }
        }
    }
    # each killed node's anchor: its sub-node with the largest extresist capacitance (most area)
    set anchor [dict create]
    dict for {node subs} $subnodes {
        if {![dict exists $killed $node]} continue
        set best [lindex $subs 0]
        foreach s $subs {if {[lindex $s 1] > [lindex $best 1]} {set best $s}}
        dict set anchor $node [lindex $best 0]
    }
    # rewrite: rnode capacitance, then the couplings of killed nodes as cap lines on the anchors
    set out {}
    set placed [dict create]
    foreach line $res {
        if {[lindex $line 0] ne "rnode"} {lappend out $line; continue}
        set name [lindex $line 1]
        set node [yoboot_res_ext_owner $name $nodes $aliases]
        set cap 0
        if {[dict exists $anchor $node] && [dict get $anchor $node] eq $name
                && ![dict exists $placed $node]} {
            set cap [dict get $nodes $node]
            dict set placed $node 1
        }
        lappend out [format {rnode "%s" %s %.6g %s} $name [lindex $line 2] $cap [lrange $line 4 end]]
    }
    foreach c $couplings {
        lassign $c a b value
        if {[dict exists $aliases $a]} {set a [dict get $aliases $a]}
        if {[dict exists $aliases $b]} {set b [dict get $aliases $b]}
        if {!([dict exists $anchor $a] || [dict exists $anchor $b])} continue
        if {[dict exists $anchor $a]} {set a [dict get $anchor $a]}
        if {[dict exists $anchor $b]} {set b [dict get $anchor $b]}
        lappend out [format {cap "%s" "%s" %s} $a $b $value]
    }
    set f [open $cell.res.ext w]
    puts $f [join $out "\n"]
    close $f
}
