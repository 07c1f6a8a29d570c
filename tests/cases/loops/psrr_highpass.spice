* VOUT of 1.2 V plus VIN through a 10 MHz differentiator with a 1 GHz pole
.subckt ldo vin vss vref ibias vout vsense
Rsense vsense vss 480k
Rbias ibias vss 10k

* ripple path
Cdifferentiator vin zero {1/(6.2831853*1e7*1e3)}
Vzero zero vss 0
Fripple vss ripple Vzero 1
Rripple ripple vss 1k
Cripple ripple vss {1/(6.2831853*1e9*1e3)}

* output
Vnominal nominal vss 1.2
Edrive drive nominal ripple vss 1
Rout drive vout 1
.ends
