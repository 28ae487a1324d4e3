# Capacitance-only extraction of one drawn cell: EXTRACT_GDS, EXTRACT_CELL, EXTRACT_OUT
crashbackups stop
if {[catch {
    drc off
    gds readonly true
    gds read $env(EXTRACT_GDS)
    load $env(EXTRACT_CELL)
    select top cell
    expand

    # flat netlist, every coupling capacitor kept
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $env(EXTRACT_OUT)
} problem]} {
    puts "extract.tcl: $problem"
    quit -noprompt
}
puts "extract.tcl: wrote $env(EXTRACT_OUT)"
quit -noprompt
