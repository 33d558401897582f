* umber-ring chain: 11 stages of @CELL@ (@PIN@ -> @OUTPUT@, @TIES@), fan-out @FANOUT@
* netlist @NETLIST@, corner @CORNER@ (@PROCESS@, @VDD@ V, @TEMP@ C); the head is driven by the
* library's driver waveform at slew @SLEW@ (library units), and a twelfth stage loads the last
.lib "@MODELS@" @PROCESS@
.include "@NETLIST_FILE@"
.temp @TEMP@
.option seed=1

VPWR vpwr 0 @VDD@
VGND vgnd 0 0
VHI hi 0 @VDD@
VLO lo 0 0
VIN n0 0 PWL(0 0 1n 0)

@STAGES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option noinit
@CONTROL@
.endc
.end
