* umber-ring arc sweep: @CELL@ @RELATED@ -> @OUTPUT@ (@TIMING_TYPE@), side state @STATE@
* netlist @NETLIST@, corner @CORNER@ (@PROCESS@, @VDD@ V, @TEMP@ C)
* Each point is one transient per edge of the related pin, from a DC start, driven by the
* library's driver waveform at the point's slew.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST_FILE@"
.temp @TEMP@
.option seed=1

* supplies and wells
VPWR vpwr 0 @VDD@
VGND vgnd 0 0

* side inputs held at the sensitising state
@SIDES@

* the driven pin: its waveform is set per point with alter
VIN in 0 PWL(0 0 1n 0)

XDUT @PORTS@ @CELL@
@OUTPUT_LINES@

.control
set num_threads=1
option noinit
@POINTS@
.endc
.end
