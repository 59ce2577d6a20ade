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
ext2spice merge none
ext2spice -o ota_fingers.spice
ext2spice merge conservative
ext2spice -o ota_extracted.spice

proc read_cards {path} {
    set file [open $path]
    set cards [split [string map [list "\n+" " "] [read $file]] "\n"]
    close $file
    return $cards
}

proc spice_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set unit [string index $text end]
    if {[dict exists $scale $unit]} {
        return [expr {[string range $text 0 end-1] * [dict get $scale $unit]}]
    }
    return [expr {double($text)}]
}

# transistor card: name, d g s b, model, then key=value pairs
proc transistor {words} {
    if {![string match {[Xx]*} [lindex $words 0]]} { return {} }
    if {![string match sg13_* [lindex $words 5]]} { return {} }
    set params [dict create]
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set params [string tolower $key] $value
    }
    lassign [lrange $words 1 4] drain gate source bulk
    set key [list [lindex $words 5] $gate $bulk [dict get $params w] \
        [dict get $params l] [lsort [list $drain $source]]]
    return [list $key $drain $source $params]
}

# junction areas
# A merged instance carries one finger's areas times M, but edge fingers
# have more diffusion than inner ones. The areas are summed over the fingers
# of the unmerged pass and shared out evenly over M.
array set area {}
array set fingers {}
foreach card [read_cards ota_fingers.spice] {
    set device [transistor [regexp -all -inline {\S+} $card]]
    if {$device eq ""} { continue }
    lassign $device key drain source params
    foreach {net side} [list $drain d $source s] {
        foreach quantity {a p} {
            set name [list $key $net $quantity]
            if {![info exists area($name)]} { set area($name) 0.0 }
            set area($name) [expr {$area($name) + \
                [spice_value [dict get $params $quantity$side]]}]
        }
    }
    incr fingers($key)
}

set lines {}
array set merged {}
foreach card [read_cards ota_extracted.spice] {
    set words [regexp -all -inline {\S+} $card]
    set device [transistor $words]
    if {$device eq ""} { lappend lines $card; continue }
    lassign $device key drain source params
    if {![info exists fingers($key)]} {
        puts "no fingers found for [lindex $words 0]"
        exit 1
    }
    set copies [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    incr merged($key) $copies
    set share [expr {$drain eq $source ? 2.0 * $fingers($key) : double($fingers($key))}]
    foreach {net side} [list $drain d $source s] {
        foreach quantity {a p} {
            dict set params $quantity$side \
                [format %.6g [expr {$area([list $key $net $quantity]) / $share}]]
        }
    }
    # Drawn overlaps are in the extracted capacitance, so the model's own
    # allowance for them is switched off, as in the sign-off extraction.
    dict set params pre_layout 0
    set card [join [lrange $words 0 5]]
    dict for {name value} $params { append card " $name=$value" }
    lappend lines $card
}
foreach key [array names fingers] {
    if {![info exists merged($key)] || $merged($key) != $fingers($key)} {
        puts "finger count differs after merging: $key"
        exit 1
    }
}

# rppd bodies
# Each resistor's body comes out as a node that only capacitors reach. The
# kit's rppd model already carries that capacitance to its bn pin, and a
# node with no DC path made the filter's operating point fail in Newton,
# so the capacitors of such nodes are dropped.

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
