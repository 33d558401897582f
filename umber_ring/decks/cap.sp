* umber-ring pin capacitance: @CELL@, @NETLIST@ netlist, corner @CORNER@ (@PROCESS@, @VDD@ V, @TEMP@ C)
* One copy of the cell per probe. An input probe is loaded by one instance of the same cell's
* input (fan-out of one) with that load's side inputs at the chain's ties; a three-state output
* probe is driven directly with its driver off. Each driven pin rises at T_RISE and falls at
* T_FALL with the library's driver waveform at slew @SLEW@ (library units).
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

.control
set num_threads=1
tran @TMAX@ @TSTOP@ 0 @TMAX@
@AFTER@
.endc
.end
