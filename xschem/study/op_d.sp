LDO study operating point of the strategy (d) macromodel

* supply, reference and load
Vin vin 0 {vdd}
Vref vref 0 0.5
Iload vout 0 {iload}
Cload vout 0 100p

Xibias vin ibias ibias_source

Xdut vin 0 vref ibias vout vout ldo

.control
op
let vout_v = v(vout)
let n1_v = v(xdut.xmacro.n1)
let n2_v = v(xdut.xmacro.n2)
let nk_v = v(xdut.xmacro.nk)
let x_v = v(xdut.xmacro.x)
let fold_a = v(xdut.xmacro.fold)
let ib1_a = v(xdut.xmacro.ib1)
let ibk = v(xdut.xmacro.ibk)
let kb = v(xdut.xmacro.kb)
let nut_v = v(xdut.xmacro.nut)
let ipass_a = v(xdut.xmacro.ipass)
let gmp_s = @m.xdut.xmacro.xmpo.msky130_fd_pr__pfet_01v8[gm]
let gds_s = @m.xdut.xmacro.xmpo.msky130_fd_pr__pfet_01v8[gds]
let cgg_f = @m.xdut.xmacro.xmpo.msky130_fd_pr__pfet_01v8[cgg]
echo "vout_v = $&vout_v"
echo "n1_v = $&n1_v"
echo "n2_v = $&n2_v"
echo "nk_v = $&nk_v"
echo "x_v = $&x_v"
echo "fold_a = $&fold_a"
echo "ib1_a = $&ib1_a"
echo "ibk = $&ibk"
echo "kb = $&kb"
echo "nut_v = $&nut_v"
echo "ipass_a = $&ipass_a"
echo "gmp_s = $&gmp_s"
echo "gds_s = $&gds_s"
echo "cgg_f = $&cgg_f"
.endc
.end
