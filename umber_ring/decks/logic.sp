* umber-ring DC truth table: @CELL@, @NETLIST@ netlist, corner @CORNER@ (@PROCESS@, @VDD@ V, @TEMP@ C)
* Every input vector in turn, an operating point each; the output must lie within 10% of the rail
* that the Liberty function gives.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST_FILE@"
.temp @TEMP@
.option seed=1

VPWR vpwr 0 @VDD@
VGND vgnd 0 0
@SOURCES@
XDUT @PORTS@ @CELL@

.control
set num_threads=1
@VECTORS@
.endc
.end
