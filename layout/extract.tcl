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
quit -noprompt
