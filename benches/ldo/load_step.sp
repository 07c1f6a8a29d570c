LDO load step from 0 to 5 mA and back with 200 ns edges

* supply, reference and the stepped load
Vin vin 0 {vdd}
Vref vref 0 0.5
Iload vout 0 pwl(0 0 5u 0 5.2u 5m 25u 5m 25.2u 0)
Cload vout 0 100p

Xibias vin ibias ibias_source

Xdut vin 0 vref ibias vout vout ldo

.control
tran 2n 45u
meas tran before_rise avg v(vout) from=4u to=5u
meas tran lowest min v(vout) from=5u to=25u
meas tran before_fall avg v(vout) from=24u to=25u
meas tran highest max v(vout) from=25u to=45u
let undershoot_mv = (before_rise - lowest)*1000
let overshoot_mv = (highest - before_fall)*1000
wrdata step.dat v(vout)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
