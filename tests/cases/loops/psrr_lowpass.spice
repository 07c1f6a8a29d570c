* VOUT of 1.2 V plus VIN through a gain of 0.1 and a 10 kHz low-pass
.subckt ldo vin vss vref ibias vout vsense
Rsense vsense vss 480k
Rbias ibias vss 10k

* ripple path
Gripple vss ripple vin vss 0.1m
Rripple ripple vss 1k
Cripple ripple vss {1/(6.2831853*1e4*1e3)}

* output
Vnominal nominal vss 1.2
Edrive drive nominal ripple vss 1
Rout drive vout 1
.ends
