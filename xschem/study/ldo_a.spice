* Strategy (a): fixed EAF compensation after the paper with a weak feedforward sink and a transient path with derivative sense
.subckt ldo vin vss vref ibias vout vsense
Xmacro vin vss vref ibias vout vsense ldo_macro
+ i1=0.45u va1=65 c1=50f i2=1u va2=0.6 c2=20f kn2=1 k2=4 cm=0.625p if=0.15u cf=1p
+ ik1=0.1u ik2=0.5u vak=5 cok=20f ck=6.25p rk=160k ct1=1.5p rt1=700k nt=0 na=0 nak=0
+ itr=2n atr=4 ftr=100meg itrmax=40u trn1=0.2 ctd=1p rtd=30k
.ends
