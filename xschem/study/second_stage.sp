LDO second stage at transistor level, the share of a VIN ripple that reaches n2

* The stage as the schematic will draw it: M9 with its cascode M10 pulls n2 down, R2 (600 kohm of
* res_high_po) and the source M11 return n2 to VIN, Rs (1 Mohm of res_xhigh_po) runs to x, the
* source of MK1 about 0.3 V below VIN, the hold-off switch is off, and n2 drives the kit pass
* device with Cm to VOUT. The loop holds VOUT at 1.2 V and n1 at its DC level, so both are AC
* grounds here, and n1 is set by a DC sweep until the pass device carries the load and the
* divider's 2.5 uA.

* supply with the ripple, VOUT held by the loop
Vin vin 0 dc {vdd} ac 1
Vout vout 0 1.2
Vn1 n1 0 0.5
Vtarget target 0 {iload + 2.5u}

* pass device, its drain current sensed
Xmpo drain n2 vin vin sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 m=80
Vpass drain vout 0
Cm vout n2 1.5p

* second stage, its cascode biased from a long diode at 0.5 uA
Icas vin cas 0.5u
Xmcas cas cas 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 m=1
Xr2 vin n2 0 sky130_fd_pr__res_high_po w=0.35 l=597
Xm11 n2 p11 vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=1
Xm11d p11 p11 vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=1
I11 p11 0 2u
Xm10 n2 cas d9 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=1
Xm9 d9 n1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=1
Xhold n2 vin vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 m=1

* Rs into MK1's source, which follows VIN
Vx vin x 0.3
Xrs x n2 0 sky130_fd_pr__res_xhigh_po_0p35 l=135

.control
op
let target = v(target)

* coarse sweep of n1, then a fine one around the crossing
dc Vn1 0.2 1.0 2m
meas dc coarse when i(Vpass)=$&target
let from = coarse - 4m
let to = coarse + 4m
dc Vn1 $&from $&to 20u
meas dc fine when i(Vpass)=$&target
alter Vn1 dc = fine
op
let n1_v = v(n1)
let n2_v = v(n2)
echo "n1_v = $&n1_v"
echo "n2_v = $&n2_v"
ac lin 1 10k 10k
let share = mag(v(n2))
echo "share = $&share"
.endc
.end
