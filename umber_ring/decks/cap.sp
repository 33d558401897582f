* umber-ring pin capacitance: @CELL@, @NETLIST@ netlist, corner @CORNER@ (@PROCESS@, @VDD@ V, @TEMP@ C)
* One copy of the cell per probe. An input probe is loaded by one instance of the same cell's
* input (fan-out of one) with that load's side inputs at the chain's ties; a held probe has a
* side input at its controlling value or an ideal source on its output; a three-state output
* probe is driven directly with its driver off. Every driven pin rises in the first run and
* falls in the second, with the library's driver waveform at slew @SLEW@ (library units).
* @MODE@
.lib "@MODELS@" @PROCESS@
.include "@NETLIST_FILE@"
.temp @TEMP@
.option seed=1

VPWR vpwr 0 @VDD@
VGND vgnd 0 0
VHI hi 0 @VDD@
VLO lo 0 0

@COPIES@
@ICS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
@AFTER@
.endc
.end
