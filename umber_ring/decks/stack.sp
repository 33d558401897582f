* umber-ring stacks: @CELL@ as in its netlist, with its NMOS fingers merged, and with its chain
* reduced by eqn. 1, side by side, @CASE@; each output loads the A input of a full @CELL@
* netlist @NETLIST@, corner @CORNER@ (@PROCESS@, @VDD@ V, @TEMP@ C), the library's driver waveform
.lib "@MODELS@" @PROCESS@
.include "@NETLIST_FILE@"
.include "@REDUCED_FILE@"
.temp @TEMP@
.option seed=1

VPWR vpwr 0 @VDD@
VGND vgnd 0 0
VHI hi 0 @VDD@
VIN in 0 PWL(0 0 1n 0)

@CELLS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option noinit
@CONTROL@
.endc
.end
