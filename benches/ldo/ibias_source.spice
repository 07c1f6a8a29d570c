* IBIAS of the corner for the LDO benches
* 0.48 V across 480 kohm of res_xhigh_po sets the current, which is copied into the IBIAS pin.
* ngspice keeps this resistor flat over temperature, so the body coefficient that the kit
* declares is applied to the copy.
.subckt ibias_source vin ibias
Vtc1 tc1 0 {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
Vfixed fixed 0 0.48
Xbias fixed sense 0 sky130_fd_pr__res_xhigh_po w=0.35 l=65.43
Vsense sense 0 0
Bbias vin ibias i = i(Vsense)/(1 + v(tc1)*(temper - 25) + 2.7e-6*(temper - 25)**2)
.ends
