* umber-ring arc sweep
* cell @CELL@, related_pin @RELATED@ -> @OUTPUT@, side state @STATE@
* netlist @NETLIST@, corner @CORNER@ (@PROCESS@, @VDD@ V, @TEMP@ C)
* Each point is two transients: the related pin rising, then falling, from a DC start.
* The input edge is the library's driver waveform, scaled to the point's slew; the load is the
* table's total_output_net_capacitance (a plain output carries no pin capacitance of its own).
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
CLOAD out 0 1f

.control
set num_threads=1
option noinit
@POINTS@
.endc
.end
