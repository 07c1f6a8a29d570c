* Loop gain of 0.5 at DC that rises through 0 dB on a 10 Hz zero and falls again
.subckt ldo vin vss vref ibias vout vsense
Rsense vsense vss 480k
Rbias ibias vss 10k
Einput input vss vsense vref -1

* zero at 10 Hz and pole at 100 Hz
* The capacitor's current is copied into the node, so that the node's own voltage does not
* load it.
Gmiddle vss middle input vss 0.5m
Czero input zero {0.5e-3/(6.2831853*10)}
Vzero zero vss 0
Fzero vss middle Vzero 1
Rmiddle middle vss 1k
Cmiddle middle vss {1/(6.2831853*100*1e3)}

* pole at 1 MHz
Gsecond vss second middle vss 1m
Rsecond second vss 1k
Csecond second vss {1/(6.2831853*1e6*1e3)}

* output
Edrive drive vss second vss 1
Rout drive vout 1
.ends
