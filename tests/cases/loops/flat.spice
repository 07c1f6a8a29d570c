* Flat loop gain of 0.5, which never reaches 0 dB
.subckt ldo vin vss vref ibias vout vsense
Rsense vsense vss 480k
Rbias ibias vss 10k
Edrive drive vss vsense vref -0.5
Rout drive vout 1
.ends
