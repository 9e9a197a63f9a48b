# LEF abstract of the similarity cell, run from the project's root by make layouts:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc hohgrid/views/lef.tcl

set cell similarity
set gds build/gds/$cell.gds
set lef build/lef/$cell.lef
set generator hohgrid/views/lef.tcl

# name, LEF direction, LEF use, in the order of the schematic's subcircuit
set ports {
    {VDD inout power}
    {VSS inout ground}
    {INP input signal}
    {INN input signal}
    {IB input signal}
    {IX input signal}
    {IOUT output signal}
}
# labels that stay labels, under OBS
set probes {NS}
set metals {metal1 metal2 metal3 metal4 metal5}

proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

# the one label called name, selected, and the layer it sits on
proc select_label {name} {
    select clear
    findlabel $name
    select area label
    set layers {}
    foreach item [lindex [what -list] 1] {
        if {[lindex $item 0] eq $name} {
            lappend layers [lindex $item 1]
        }
    }
    if {[llength $layers] != 1} {
        fail "expected one label $name in the top cell, found [llength $layers]"
    }
    return [lindex $layers 0]
}

proc write_abstract {} {
    global cell gds lef generator ports probes metals

    if {![file exists $gds]} {
        fail "$gds not found; make layouts draws it"
    }
    gds read $gds
    load $cell
    select top cell

    foreach name $probes {
        select_label $name
        if {[port exists]} {
            port remove
        }
    }

    # park the indices out of the way first, so that no two ports share one on the way
    set index 0
    foreach port $ports {
        lassign $port name direction use
        set layer [select_label $name]
        if {[lsearch -exact $metals $layer] < 0} {
            fail "label $name sits on $layer, not on a metal"
        }
        incr index
        if {![port exists]} {
            port make [expr {100 + $index}]
        } else {
            port index [expr {100 + $index}]
        }
        port class $direction
        port use $use
    }
    set index 0
    foreach port $ports {
        select_label [lindex $port 0]
        incr index
        port index $index
    }
    select clear

    property LEFclass BLOCK

    # -pinonly rather than -hide: the lef check needs every shape under a PIN or OBS, not a blanket
    file mkdir [file dirname $lef]
    set written [file rootname $lef].magic.lef
    lef write $written -pinonly

    set source [open $written r]
    set body [read $source]
    close $source
    file delete $written
    set target [open $lef w]
    puts $target "# $cell, written by $generator (Magic lef write -pinonly) from $gds"
    puts -nonewline $target $body
    close $target
    puts "wrote $lef"
}

if {[catch write_abstract message]} {
    fail $message
}
quit -noprompt
