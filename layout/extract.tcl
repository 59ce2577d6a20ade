# ------------------------------------------------------------------
# extract.tcl -- OTA netlist for simulation, fingers merged
# ------------------------------------------------------------------

# Each finger is drawn as a device of its own. Merged, the parallel
# fingers of one device become one instance with m, which simulates
# about twice as fast in the filter and keeps the kit's mismatch, whose
# spread scales with m. Capacitance only, as the sign-off extraction.
crashbackups stop
drc off
gds read ota.gds
load ota
select top cell
expand

# Extracted through its hierarchy, Magic gives a finger the diffusion
# area of the whole strip it sits in, so the cell is flattened first.
cellname rename ota ota_drawn
flatten ota
load ota
select top cell

# labels of probed inner nets come back from GDS as ports
foreach net {dp dn o1a o1b gl hp fa fb nf tail fts cms} {
    findlabel $net
    select area labels
    port remove
    select clear
}

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ota_extracted.spice

# rppd bodies
# Each resistor's body comes out as a node that only capacitors reach. The
# kit's rppd model already carries that capacitance to its bn pin, and a
# node with no DC path made the filter's operating point fail in Newton,
# so the capacitors of such nodes are dropped.
set file [open ota_extracted.spice]
set lines [split [string map [list "\n+" " "] [read $file]] "\n"]
close $file

array set driven {0 1}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    if {[string equal -nocase $name .subckt]} {
        foreach net [lrange $words 2 end] { set driven($net) 1 }
    } elseif {[string match {[XxMmRr]*} $name]} {
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} { lappend nets $word }
        }
        foreach net [lrange $nets 0 end-1] { set driven($net) 1 }
    }
}

set file [open ota_extracted.spice w]
set dropped 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match {[Cc]*} [lindex $words 0]] &&
        (![info exists driven([lindex $words 1])] ||
         ![info exists driven([lindex $words 2])])} {
        incr dropped
        continue
    }
    puts $file $line
}
close $file
puts "rppd body capacitors dropped: $dropped"
quit -noprompt
