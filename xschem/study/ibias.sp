LDO study bias current of the corner

Vin vin 0 {vdd}
Xibias vin ibias ibias_source
Vpin ibias 0 0

.control
op
let ibias_ua = i(Vpin)*1e6
echo "ibias_ua = $&ibias_ua"
.endc
.end
