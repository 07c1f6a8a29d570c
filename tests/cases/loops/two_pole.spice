* Two-pole loop, DC gain 1000 with poles at 1 kHz and 3 MHz
.subckt ldo vin vss vref ibias vout vsense
Rsense vsense vss 480k
Rbias ibias vss 10k

* inverting first pole
Gfirst first vss vsense vref 1m
Rfirst first vss 1meg
Cfirst first vss {1/(6.2831853*1e3*1e6)}

* second pole
Gsecond vss second first vss 1m
Rsecond second vss 1k
Csecond second vss {1/(6.2831853*3e6*1e3)}

* output
Edrive drive vss second vss 1
Rout drive vout 1
.ends
