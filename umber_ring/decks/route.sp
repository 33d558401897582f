* umber-ring three_state_disable by the gate route: @CELL@ @RELATED@ -> @OUTPUT@, slew @SLEW@
* netlist @NETLIST@, corner @CORNER@ (@PROCESS@, @VDD@ V, @TEMP@ C)
* A DC sweep of @RELATED@ from the enabled to the disabled level gives the held output's current
* against the enable device's gate @PROBE@; the transient records the same gate through the edge.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST_FILE@"
.temp @TEMP@
.option seed=1

VPWR vpwr 0 @VDD@
VGND vgnd 0 0
@SIDES@
VIN in 0 PWL(@PWL@)
XDUT @PORTS@ @CELL@
VHOLD out 0 @HOLD@

.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
option numdgt=10
dc VIN @DC_FROM@ @DC_TO@ @DC_STEP@
wrdata @DC_FILE@ i(vhold) @PROBE@
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata @TRAN_FILE@ v(in) i(vhold) @PROBE@
echo "UR written = 1"
.endc
.end
