* point @NAME@: slew @SLEW@ (library units), related pin @EDGE@, output held at @HOLD@ V
alter @vin[pwl] = [ @PWL@ ]
tran @TMAX@ @TSTOP@ 0 @TMAX@
meas tran i0 find i(vhold) at=@T_PRE@
let i10 = 0.1 * i0
meas tran tin when v(in)=@VIN_TH@ @IN_DIR@=1
meas tran t10 when i(vhold)=$&i10 td=@T_PRE@ cross=last
let d = t10 - tin
echo "UR @NAME@_i0 = $&i0"
echo "UR @NAME@_d = $&d"
delete all
