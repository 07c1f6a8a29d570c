* Strategy (d): every element of the paper, MK1 sensing n2 against VIN through a resistor, MF copying M9 from n1, a second-stage source that keeps M9 on at zero load, and a transient path that slews on its own bias
.subckt ldo vin vss vref ibias vout vsense
Xmacro vin vss vref ibias vout vsense ldo_macro_d
+ i1=0.25u ifold=0.6u kfs=0.5 va1=65 c1=250f na=0
+ i2=1u vn1=0.6 ip2=2u kn2=1 c2=20f r2=597
+ cm=1.5p mf=1.2
+ ik1=1.6u nak=0 rs=1meg rok=200k vx=0.3 cx=20f cok=30f ck=12p rk=20
+ ct1=6p rt1=150k nt=0
+ itr=0.05n atr=8 igs=4u cgs=100f itrmax=40u trn1=0.02 ctr=1p rtr=1g ctd=1p rtd=60k
.ends
