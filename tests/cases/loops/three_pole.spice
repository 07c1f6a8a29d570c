* Three-pole loop, DC gain 2 with three poles at 1 MHz
.subckt ldo vin vss vref ibias vout vsense
Rsense vsense vss 480k
Rbias ibias vss 10k

* inverting first pole
Gfirst first vss vsense vref 2m
Rfirst first vss 1k
Cfirst first vss {1/(6.2831853*1e6*1e3)}

* second and third poles
Gsecond vss second first vss 1m
Rsecond second vss 1k
Csecond second vss {1/(6.2831853*1e6*1e3)}
Gthird vss third second vss 1m
Rthird third vss 1k
Cthird third vss {1/(6.2831853*1e6*1e3)}

* output
Edrive drive vss third vss 1
Rout drive vout 1
.ends
