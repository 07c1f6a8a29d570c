* LDO loop macromodel: ideal transconductors with their output resistance and capacitance
* around the kit pass device. One subcircuit holds every element that the three strategies
* use, and each strategy file sets its parameters.
*
* Every transconductor works in weak inversion, so gm = I/(n Ut) with the bias I that its
* branch copies from IBIAS (node kb holds IBIAS over 1 uA) and Ut at the simulation
* temperature. Output conductances are I/VA. The load-adaptive branches add the pass current
* over a replica ratio, low-pass filtered at the replica mirror's bandwidth. The divider and Rk
* are scaled by the global parameter rscale, which the study sets from the corner's IBIAS.

.subckt ldo_macro vin vss vref ibias vout vsense
+ i1=3u va1=30 c1=50f i1ab=0
+ i2=3u va2=5 c2=20f kn2=1 k2=4
+ cm=1p
+ if=1u cf=1p
+ ik1=1u ik2=1u vak=5 cok=20f ck=1p rk=100k
+ ct1=0 rt1=1meg nt=0 it0=1n
+ na=0 nak=0 fa=1meg
+ itr=0.5u atr=5 itrmax=40u ctr=1p rtr=1g ftr=20meg trn1=0
+ ctd=0 rtd=0

* IBIAS over 1 uA, and n Ut, each held as a current into 1 ohm
Vib ibias ibn 0
Rib ibn vss 100k
Bkb vss kb i = i(Vib)/1u
Rkb kb vss 1
Bnut vss nut i = 1.3*8.617e-5*(temper + 273.15)
Rnut nut vss 1

* pass device, its current sensed for the adaptive branches
Xmpo drain n2 vin vin sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 m=80
Vsense_pass drain vout 0
Bip vss ipass i = i(Vsense_pass)
Rip_load ipass vss 1
Rip ipass ipf {1/(6.2831853*fa*1p)}
Cip ipf vss 1p

* feedback divider, 280 kohm over 200 kohm at 27 C, scaled by rscale
* Plain resistors are used because behavioural sources on VSENSE stop the pole-zero analysis.
Rf1 vsense vfb {280k*rscale}
Rf2 vfb vss {200k*rscale}

* first stage (gmI) into n1, its tail raised by the pass current over na when na > 0
Bbias1 vss ib1 i = {i1}*v(kb) + ({na} > 0 ? v(ipf)/{na + 1e-30} : 0)
Rbias1 ib1 vss 1
* A class-AB input stage (i1ab above the tail current) keeps its gm but slews up to i1ab.
B1 vss n1 i = {i1ab} > 0 ? {i1ab}*v(kb)*tanh(v(ib1)/({i1ab}*v(kb))*sinh((v(vref) - v(vfb))/(2*v(nut)))) : v(ib1)*tanh((v(vref) - v(vfb))/(2*v(nut)))
* The output conductance follows a raised bias above about 0.2 Hz and keeps the fixed one at DC,
* so that the operating point does not depend on the replica.
B1o n1 vss i = v(ib1)/{va1}*(v(n1) - v(n1slow)) + {i1}/{va1}*v(n1slow)
Rslow1 n1 n1slow 1g
Cslow1 n1slow vss 1n
C1 n1 vss {c1}

* n1 and n2 stay between the rails as transistor stages would
Bclamp1 n1 vss i = 1m*(max(v(n1) - v(vin), 0) - max(-v(n1), 0))

* embedded zero Ct1 with Mt1 as Rt1, from n1 to ground
* Mt1 is biased from the pass current over nt when nt > 0, and is a fixed rt1 otherwise.
Ct1 n1 nt1 {ct1 + 1e-18}
Bt1 nt1 vss i = v(nt1)*({nt} > 0 ? ({it0} + v(ipf)/{nt + 1e-30})/v(nut) : 1/{rt1})

* second stage (gmII) into n2, its output current limited to k2 times its bias
* Its output resistance returns to n2ref, which sits at VIN and carries the share kn2 of a VIN
* ripple above about 0.2 Hz.
B2 n2 vss i = {k2*i2}*v(kb)*tanh((v(n1)/v(nut) + (v(n2) - v(n2ref))/{va2})/{k2})
Rvin_slow vin vin_slow 1g
Cvin_slow vin_slow vss 1n
Bn2ref vss n2ref i = v(vin_slow) + {kn2}*(v(vin) - v(vin_slow))
Rn2ref n2ref vss 1
C2 n2 vss {c2}
Rn2 n2 vin 1t
Bclamp2 n2 vss i = 1m*(max(v(n2) - v(vin), 0) - max(-v(n2), 0))

* fast path Cm from VOUT to n2
Cm vout n2 {cm + 1e-18}

* feedforward MF, an NMOS sink on VOUT whose gate follows n2 through Cf
Cf n2 gf {cf}
Rgf gf vss 1g
Bmf vout vss i = {if}*v(kb)*exp(min(max(v(gf)/v(nut), -20), 3))

* EAF branch: MK1, a PMOS with its source at VIN, follows n2 through its own coupling capacitor
* into nk, MK2 loads nk, and Ck in series with Rk closes the loop back to n1
Cgk n2 gk 1p
Rgk gk vin 1g
Bbiask vss ibk i = v(kb) + ({nak} > 0 ? v(ipf)/{nak + 1e-30}/1u : 0)
Rbiask ibk vss 1
Bk1 vss nk i = {ik1}*v(ibk)/v(nut)*(v(gk) - v(vin))
Bk2 nk vss i = {ik2}*v(ibk)/v(nut)*(v(nk) - v(nkslow)) + {ik2}/{vak}*v(nk)
Rkslow nk nkslow 1g
Ckslow nkslow vss 1n
Cok nk vss {cok}
Rnk nk vss 1g
Rk nk nck {rk*rscale}
Ck nck n1 {ck + 1e-18}

* Transient path. VOUT through Ctr, and its rate of change through Ctd, drive a gain stage and a
* class-AB pair that idles at itr a side and gives at most itrmax, the share trn1 into n1 and the
* rest into n2.
Ctr vout gtr {ctr}
Rgtr gtr vss {rtr}
Ctd vout ntd {ctd}
Vtd ntd vss 0
Btra vss tra i = {atr}*(v(gtr) + {rtd}*i(Vtd))
Rtra_load tra vss 1
Rtra tra trb {1/(6.2831853*ftr*1p)}
Ctra trb vss 1p
Btr vss n2 i = (1 - {trn1})*{itrmax}*tanh(2*{itr}*sinh(min(max(v(trb)/v(nut), -30), 30))/{itrmax})
Btr1 vss n1 i = -{trn1}*{itrmax}*tanh(2*{itr}*sinh(min(max(v(trb)/v(nut), -30), 30))/{itrmax})
.ends
