* Strategy (c): VOUT as the dominant pole at light load, a zero from Ct1 and Mt1 biased from the pass gate that follows the output pole, and a first stage whose bias rises with load
.subckt ldo vin vss vref ibias vout vsense
Xmacro vin vss vref ibias vout vsense ldo_macro
+ i1=0.375u va1=60 c1=30f i2=1u va2=0.05 c2=20f kn2=1 k2=4 cm=0
+ if=0.3u cf=1e-18 ik1=0 ik2=0 ck=0
+ ct1=7.5p nt=793 it0=8.55n na=8000
+ itr=2n atr=4 ftr=100meg itrmax=40u trn1=0.2 ctd=1p rtd=30k
.ends
