# umber_ring/extract.py runs this in the scratch folder with the library's GDS in UR_GDS, the
# cells in UR_CELLS and the mode (c or rc) in UR_MODE. Each result is printed as a line starting "UR ".

# the clock command is not defined in this Magic build, so its millisecond counter is called directly
proc ms {} {
    return [::tcl::clock::milliseconds]
}

proc extract_cells {gds cells mode} {
    if {$mode ne "c" && $mode ne "rc"} {
        error "mode $mode is neither c nor rc"
    }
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

    # resistance networks
    # "extract do resistance" runs extresist inside extract all on the labelled nets only, so it
    # stays off and extresist all follows instead. extresist reads the .ext itself in this build,
    # so ext2sim is not needed.
    if {$mode eq "rc"} {
        extresist tolerance 10
    }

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
        if {$mode eq "rc"} {
            # extresist moves each coupling capacitance of a net it splits onto that net's nodes
            # as capacitance to substrate. ext2spice still writes the couplings between two nets
            # that keep their name (the ports), so each of those appears twice on both of its
            # nets, once to substrate and once as the coupling.
            extresist all
            ext2spice extresist on
            ext2spice -o $cell.rc.spice
            ext2spice extresist off
        }
        puts "UR extracted $cell [expr {[ms] - $begin}]"
    }
}

set mode c
if {[info exists ::env(UR_MODE)]} {
    set mode $::env(UR_MODE)
}
if {[catch {extract_cells $::env(UR_GDS) $::env(UR_CELLS) $mode} message]} {
    puts "UR failed [string map {"\n" " "} $message]"
} else {
    puts "UR end"
}
quit -noprompt
