res_xhigh_po divider and bench bias current over temperature
.include corner.spice

* one segment, 40 kohm at 27 C with the declared coefficients
.subckt segment a b
Xr a b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5.48
.ends

* twelve segments, tapped after seven
.subckt string top tap bottom
X1 top n1 segment
X2 n1 n2 segment
X3 n2 n3 segment
X4 n3 n4 segment
X5 n4 n5 segment
X6 n5 n6 segment
X7 n6 tap segment
X8 tap n8 segment
X9 n8 n9 segment
X10 n9 n10 segment
X11 n10 n11 segment
X12 n11 bottom segment
.ends

* divider at VOUT 1.2 V
Vout vout 0 1.2
Xdivider vout vfb 0 string

* declared body temperature coefficient of this corner
* ngspice drops tc1 and tc2 from a resistor whose value is an expression, so the body of
* res_xhigh_po is flat over temperature. The coefficients of the kit's resbody model are
* carried here and applied below to give the resistance the model declares.
Vtc1 tc1 0 {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}

* bench IBIAS, a fixed 0.48 V across the same string, copied into the IBIAS pin
Vfixed fixed 0 0.48
Xbias fixed bias_tap bias_sense string
Vsense bias_sense 0 0
Vin vin 0 1.8
Fflat vin ibias_flat Vsense 1
Vflat ibias_flat 0 0
Bbias vin ibias i = i(Vsense)/(1 + v(tc1)*(temper - 25) + 2.7e-6*(temper - 25)**2)
Vpin ibias 0 0

.control
foreach t -40 27 125
  option temp=$t
  op
  let r = 1.2/(-i(vout))
  let dt = $t - 25
  let r_declared = r*(1 + v(tc1)*dt + 2.7e-6*dt*dt)
  let r_kohm = r/1e3
  let r_declared_kohm = r_declared/1e3
  let ibias_flat_ua = i(vflat)*1e6
  let ibias_ua = i(vpin)*1e6
  if $t < 0
    let magnitude = abs($t)
    set tag = m$&magnitude
  else
    set tag = $t
  end
  echo "r_{$tag}_kohm = $&r_kohm"
  echo "r_declared_{$tag}_kohm = $&r_declared_kohm"
  echo "ibias_flat_{$tag}_ua = $&ibias_flat_ua"
  echo "ibias_{$tag}_ua = $&ibias_ua"
end
.endc
.end
