* LDO pass array drop at 5 mA with its gate pulled to 0.15 V at the dropout point
Vin vin 0 1.44
Vg gate 0 0.15
Xdut vout gate vin vin mpo_ldo
Iload vout 0 5m

.control
op
let drop_mv = (v(vin) - v(vout)) * 1000
print drop_mv
.endc
.end
