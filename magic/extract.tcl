# umber_ring/extract.py runs this in the scratch folder with the library's GDS in UR_GDS and the
# cells in UR_CELLS. Each result is printed as a line starting "UR ".

# the clock command is not defined in this Magic build, so its millisecond counter is called directly
proc ms {} {
    return [::tcl::clock::milliseconds]
}

proc extract_cells {gds cells} {
    set start [ms]

    # read the whole library once
    # Cells stay read-only, so nothing is written back as .mag. A garbled stream does not raise a
    # Tcl error here, only an "Error while reading" line in the log, which the caller checks.
    gds readonly true
    gds rescale false
    gds read $gds
    puts "UR read [expr {[ms] - $start}]"

    # capacitance only
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist off

    set known [cellname list allcells]
    foreach cell $cells {
        # load would make an empty cell of a name the stream does not hold
        if {[lsearch -exact $known $cell] < 0} {
            puts "UR missing $cell"
            continue
        }
        set begin [ms]
        load $cell
        select top cell
        extract all
        ext2spice -o $cell.spice
        puts "UR extracted $cell [expr {[ms] - $begin}]"
    }
}

if {[catch {extract_cells $::env(UR_GDS) $::env(UR_CELLS)} message]} {
    puts "UR failed [string map {"\n" " "} $message]"
} else {
    puts "UR end"
}
quit -noprompt
