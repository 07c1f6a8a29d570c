* Loop with a positive local loop, a right-half-plane pole at +1e6 rad/s
.subckt ldo vin vss vref ibias vout vsense
Rsense vsense vss 480k
Rbias ibias vss 10k

* The positive transconductance outweighs the resistor by 1 mS, so the node sees -1 mS
* across 1 nF.
Gfirst first vss vsense vref 0.1m
Rfirst first vss 1k
Cfirst first vss 1n
Gpositive vss first first vss 2m

* output
Edrive drive vss first vss 1
Rout drive vout 1
.ends
