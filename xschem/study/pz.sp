LDO poles of the loop opened at VSENSE

* supply, reference and load
Vin vin 0 {vdd}
Vref vref 0 0.5
Iload vout 0 {iload}
Cload vout 0 100p

Xibias vin ibias ibias_source

Xdut vin 0 vref ibias vout vsense ldo

* The loop is opened for the analysis alone. For the operating point VSENSE follows a buffered copy
* of VOUT through a low-pass filter of 1 kohm and the capacitance {tie}, and VOUT carries the
* divider's current (Fdivider). The analysis holds
* VSENSE at AC ground, and VOUT keeps the divider's resistance as its load (Rdivider, returned to
* the operating voltage so that it draws no current).
.param held=1.2 divider=1e12
Ebuffer buffered 0 vout 0 1
Rslow buffered slow 1k
Cslow slow 0 {tie}
Etie tie 0 slow 0 1
Vtie tie tie_meas 0
Rtie tie_meas vsense 1k
Fdivider vout 0 Vtie 1
Vheld held 0 {held}
Rdivider vout held {divider}

.control
op
let vout_op = v(vout)
let divider_ohm = v(vsense)/i(Vtie)
alterparam held = $&vout_op
alterparam divider = $&divider_ohm
reset
pz vsense 0 vout 0 vol pol
print all
.endc
.end
