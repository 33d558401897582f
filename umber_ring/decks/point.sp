* point @NAME@: slew @SLEW@ (library units), load @LOAD@ F, related pin @EDGE@
alter cload = @LOAD@
alter @vin[pwl] = [ @PWL@ ]
* the transient ends once the input is past its threshold and the output is 10% of the swing past
* its far slew threshold
stop when v(out) @STOP_CMP@ @STOP_V@ when time > @IN_PAST@
tran @TMAX@ @TSTOP@ 0 @TMAX@
meas tran d trig v(in) val=@VIN_TH@ @IN_DIR@=1 targ v(out) val=@VOUT_TH@ @OUT_DIR@=1
meas tran t trig v(out) val=@VT_FROM@ @OUT_DIR@=1 targ v(out) val=@VT_TO@ @OUT_DIR@=1
echo "UR @NAME@_d = $&d"
echo "UR @NAME@_t = $&t"
delete all
