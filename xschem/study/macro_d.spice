* LDO loop macromodel of strategy (d): every element of the paper's circuit, with load tracking
* and a transient path added, under the five rules of the plan's fourth review.
*
* Transconductors work in weak inversion with gm = I/(n Ut) at the current their branch really
* carries. The second stage is M9 pulling n2 down against R2, two kit res_high_po segments to a
* node that carries the share kn2 of a VIN ripple, so gmII follows the load through the current
* in R2. MK1 senses n2 against VIN through the resistor Rs into its source, a node whose level
* moves by a few tens of millivolts over the load, so the EAF gain is a ratio of resistors and
* nk carries no VIN ripple. MF copies M9 from n1 onto VOUT. Rk is a kit res_high_po too, so both keep their temperature coefficients, while
* the divider is scaled by rscale as the study sets it from the corner's IBIAS.

.subckt ldo_macro_d vin vss vref ibias vout vsense
+ i1=0.4u ifold=0.6u kfs=0.5 va1=65 c1=250f na=0 fa=1meg
+ i2=1u vn1=0.6 ip2=0 kn2=1 c2=20f r2=597
+ cm=1p mf=0
+ ik1=0.7u nak=0 rs=2meg rok=400k vx=0.3 cx=20f cok=30f ck=12p rk=100
+ ct1=1p rt1=1meg nt=0 it0=1n
+ itr=2n atr=4 igs=2u cgs=100f itrmax=40u trn1=0.2 ctr=1p rtr=1g ctd=1p rtd=30k

* IBIAS over 1 uA, and n Ut, each held as a current into 1 ohm
Vib ibias ibn 0
Rib ibn vss 100k
Bkb vss kb i = i(Vib)/1u
Rkb kb vss 1
Bnut vss nut i = 1.3*8.617e-5*(temper + 273.15)
Rnut nut vss 1

* pass device, its current sensed for the replica branches
Xmpo drain n2 vin vin sky130_fd_pr__pfet_01v8 w=7 l=0.18 nf=1 m=80
Vsense_pass drain vout 0
Bip vss ipass i = i(Vsense_pass)
Rip_load ipass vss 1
Rip ipass ipf {1/(6.2831853*fa*1p)}
Cip ipf vss 1p

* feedback divider, 280 kohm over 200 kohm at 27 C, scaled by rscale
Rf1 vsense vfb {280k*rscale}
Rf2 vfb vss {200k*rscale}

* first stage, folded cascode into n1
* The tail rises by the pass current over na, and each folding sink by kfs of that rise, so
* the cascode branches carry fold = ifold - i1/2 (times IBIAS) whatever the load when kfs = 0.5.
Bboost vss boost i = {na} > 0 ? v(ipf)/{na + 1e-30} : 0
Rboost boost vss 1
Bbias1 vss ib1 i = {i1}*v(kb) + v(boost)
Rbias1 ib1 vss 1
Bfold vss fold i = {ifold}*v(kb) + {kfs}*v(boost) - v(ib1)/2
Rfold fold vss 1
B1 vss n1 i = v(ib1)*tanh((v(vref) - v(vfb))/(2*v(nut)))
B1o n1 vss i = max(v(fold), 1e-12)/{va1}*v(n1)
C1 n1 vss {c1}
Bclamp1 n1 vss i = 1m*(max(v(n1) - v(vin), 0) - max(-v(n1), 0))

* embedded zero Ct1 with Mt1 as Rt1, from n1 to ground
Ct1 n1 nt1 {ct1 + 1e-18}
Bt1 nt1 vss i = v(nt1)*({nt} > 0 ? ({it0} + v(ipf)/{nt + 1e-30})/v(nut) : 1/{rt1})

* second stage: M9, cascoded, pulls n2 down; R2 returns n2 to n2ref, which sits at VIN and
* carries the share kn2 of a VIN ripple above about 0.2 Hz
Bm9 n2 vss i = {i2}*exp(min((v(n1) - {vn1})/v(nut), 5))
Rvin_slow vin vin_slow 1g
Cvin_slow vin_slow vss 1n
Bn2ref vss n2ref i = v(vin_slow) + {kn2}*(v(vin) - v(vin_slow))
Rn2ref n2ref vss 1
Xr2 n2ref n2 vss sky130_fd_pr__res_high_po w=0.35 l={r2}
* M11, a PMOS source from VIN beside R2, keeps M9 on when n2 sits near VIN
Bm11 n2ref n2 i = {ip2}*v(kb)
C2 n2 vss {c2}
Bclamp2 n2 vss i = 1m*(max(v(n2) - v(vin), 0) - max(-v(n2), 0))

* fast path Cm from VOUT to n2
Cm vout n2 {cm + 1e-18}

* feedforward MF, a copy of M9 at the ratio mf sinking from VOUT
Bmf vout vss i = {mf}*{i2}*exp(min((v(n1) - {vn1})/v(nut), 5))

* EAF branch. Rs carries the difference between n2 and x, which MK1, a PMOS common-gate device,
* holds about vx below VIN. MK2 feeds x from VIN with ik1 (raised by the pass current over nak),
* and MK1 passes what Rs leaves into nk, loaded by Rok to ground. nk then follows n2 against
* VIN with the gain Rok/Rs, whatever the load, and Rk in series with Ck closes the loop to n1.
Bbiask vss ibk i = v(kb) + ({nak} > 0 ? v(ipf)/{nak + 1e-30}/1e-6 : 0)
Rbiask ibk vss 1
Bk2 vin x i = {ik1}*v(ibk)
Rs x n2 {rs*rscale}
Cx x vss {cx}
Bk1 x nk i = {ik1}*exp(min(max((v(x) - v(vin) + {vx})/v(nut), -40), 5))
Bclampx x vss i = 1m*max(v(x) - v(vin), 0)
Rok nk vss {rok*rscale}
Cok nk vss {cok}
Xrk nk nck vss sky130_fd_pr__res_high_po w=0.35 l={rk}
Ck nck n1 {ck + 1e-18}

* Transient path. VOUT through Ctr, and its rate of change through Ctd, drive a gain stage of
* gain atr that slews into the output pair's gates (cgs) on its own bias igs, and a class-AB
* pair that idles at itr a side and gives at most itrmax, the share trn1 into n1 and the rest
* into n2.
Ctr vout gtr {ctr}
Rgtr gtr vss {rtr}
Ctd vout ntd {ctd}
Vtd ntd vss 0
Btrg vss trb i = {igs}*v(kb)*tanh(({atr}*(v(gtr) + {rtd}*i(Vtd)) - v(trb))/(2*{atr}*v(nut)))
Ctrb trb vss {cgs}
Btr vss n2 i = (1 - {trn1})*{itrmax}*tanh(2*{itr}*sinh(min(max(v(trb)/v(nut), -30), 30))/{itrmax})
Btr1 vss n1 i = -{trn1}*{itrmax}*tanh(2*{itr}*sinh(min(max(v(trb)/v(nut), -30), 30))/{itrmax})
.ends
