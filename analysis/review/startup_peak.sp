start-up peak of the pass device with an undriven gate
.include corner.spice
.param leak_to_vin=0 holdoff=0

* supply ramp
Vin vin 0 pwl(0 0 10u {vdd})

* pass device, Cm and load
Xpass vout n2 vin vin sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 mult=80 m=80
Cm vout n2 1p
Cload vout 0 100p
Rtop vout vfb 280k
Rbottom vfb 0 200k

* gate leakage, 1 Gohm to ground or to VIN
Eleak leak_end 0 vin 0 {leak_to_vin}
Rleak n2 leak_end 1g

* hold-off switch
* Its gate is an ideal "bias not valid" signal. Nothing drives n2 once it is released, so in
* the hold-off run the signal stays asserted for the whole ramp and settling window.
Ehold hold_gate 0 vin 0 {1-holdoff}
Xhold n2 hold_gate vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1

.control
* leakage to ground
tran 10n 60u 0 10n uic
meas tran peak max v(vout)
meas tran t132 when v(vout)=1.32 rise=1
let t132_us = t132*1e6
echo "ground_leak_peak_v = $&peak"
echo "ground_leak_t132_us = $&t132_us"

* leakage to VIN
alterparam leak_to_vin=1
reset
tran 10n 60u 0 10n uic
meas tran peak max v(vout)
meas tran t132 when v(vout)=1.32 rise=1
let t132_us = t132*1e6
echo "vin_leak_peak_v = $&peak"
echo "vin_leak_t132_us = $&t132_us"

* hold-off asserted, leakage to ground
alterparam leak_to_vin=0
alterparam holdoff=1
reset
tran 10n 60u 0 10n uic
meas tran peak max v(vout)
let vsg = v(vin) - v(n2)
meas tran vsg_max max vsg
echo "holdoff_peak_v = $&peak"
echo "holdoff_vsg_max_v = $&vsg_max"
.endc
.end
