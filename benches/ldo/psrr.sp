LDO supply rejection, VOUT over a VIN ripple

* supply with the ripple, reference and load
Vin vin 0 dc {vdd} ac 1
Vref vref 0 0.5
Iload vout 0 {iload}
Cload vout 0 100p

Xibias vin ibias ibias_source

Xdut vin 0 vref ibias vout vout ldo

.control
ac dec 20 100 10meg
meas ac psrr_10k_db find vdb(vout) at=10k
meas ac psrr_1m_db find vdb(vout) at=1meg
let rejection_db = vdb(vout)
wrdata psrr.dat rejection_db
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_1m_db = $&psrr_1m_db"
.endc
.end
