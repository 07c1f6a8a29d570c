v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor-less LDO with enhanced active feedback compensation, names as in the paper (M1 to M12, MK1, MK2, Ck, Rk, Cm, MF, Ct1, Mt1, MPO)} 0 -1520 0 0 0.5 0.5 {}
T {Bias from IBIAS, 0.25 uA for each unit of W 1 um and L 4 um} 0 -1410 0 0 0.35 0.35 {}
T {Start-up, MSU bypasses MB1C while vcn is low} 1500 -1410 0 0 0.35 0.35 {}
T {First stage, folded cascode into n1} 0 -1090 0 0 0.35 0.35 {}
T {Embedded zero Ct1 with Mt1 as Rt1} 0 -570 0 0 0.35 0.35 {}
T {Second stage into n2} 0 -250 0 0 0.35 0.35 {}
T {Pass device, fast path Cm and feedforward MF} 0 70 0 0 0.35 0.35 {}
T {EAF branch, where MK1 senses n2 through Rs and Ck with Rk returns to n1} 0 390 0 0 0.35 0.35 {}
T {Feedback divider Rf1 over Rf2, 7 and 5 segments} 0 910 0 0 0.35 0.35 {}
T {Hold-off switch, on until IBIAS flows} 0 1430 0 0 0.35 0.35 {}
T {Transient path from VOUT through Ctra and Ctrb to the pull-down MTN and the pull-up MTP on n2} 0 1750 0 0 0.35 0.35 {}
N 80 -1350 80 -1370 {lab=IBIAS}
N 40 -1320 20 -1320 {lab=IBIAS}
N 80 -1290 80 -1270 {lab=VSS}
N 80 -1320 100 -1320 {lab=VSS}
N 320 -1350 320 -1370 {lab=pbc}
N 280 -1320 260 -1320 {lab=IBIAS}
N 320 -1290 320 -1270 {lab=VSS}
N 320 -1320 340 -1320 {lab=VSS}
N 560 -1350 560 -1370 {lab=pb}
N 520 -1320 500 -1320 {lab=vcn}
N 560 -1290 560 -1270 {lab=pbc}
N 560 -1320 580 -1320 {lab=VSS}
N 800 -1290 800 -1270 {lab=pb}
N 760 -1320 740 -1320 {lab=pb}
N 800 -1350 800 -1370 {lab=VIN}
N 800 -1320 820 -1320 {lab=VIN}
N 1040 -1290 1040 -1270 {lab=vcn}
N 1000 -1320 980 -1320 {lab=pb}
N 1040 -1350 1040 -1370 {lab=VIN}
N 1040 -1320 1060 -1320 {lab=VIN}
N 1280 -1350 1280 -1370 {lab=vcn}
N 1240 -1320 1220 -1320 {lab=vcn}
N 1280 -1290 1280 -1270 {lab=VSS}
N 1280 -1320 1300 -1320 {lab=VSS}
N 1560 -1350 1560 -1370 {lab=pb}
N 1520 -1320 1500 -1320 {lab=su}
N 1560 -1290 1560 -1270 {lab=pbc}
N 1560 -1320 1580 -1320 {lab=VSS}
N 1800 -1350 1800 -1370 {lab=su}
N 1760 -1320 1740 -1320 {lab=vcn}
N 1800 -1290 1800 -1270 {lab=VSS}
N 1800 -1320 1820 -1320 {lab=VSS}
N 2040 -1350 2040 -1370 {lab=VIN}
N 2000 -1320 1980 -1320 {lab=vcn}
N 2040 -1290 2040 -1270 {lab=su}
N 2040 -1320 2060 -1320 {lab=VIN}
N 80 -970 80 -950 {lab=cs}
N 40 -1000 20 -1000 {lab=pb}
N 80 -1030 80 -1050 {lab=VIN}
N 80 -1000 100 -1000 {lab=VIN}
N 320 -970 320 -950 {lab=fa}
N 280 -1000 260 -1000 {lab=VREF}
N 320 -1030 320 -1050 {lab=cs}
N 320 -1000 340 -1000 {lab=cs}
N 560 -970 560 -950 {lab=fb}
N 520 -1000 500 -1000 {lab=vfb}
N 560 -1030 560 -1050 {lab=cs}
N 560 -1000 580 -1000 {lab=cs}
N 800 -970 800 -950 {lab=da}
N 760 -1000 740 -1000 {lab=da}
N 800 -1030 800 -1050 {lab=VIN}
N 800 -1000 820 -1000 {lab=VIN}
N 1040 -970 1040 -950 {lab=n1}
N 1000 -1000 980 -1000 {lab=da}
N 1040 -1030 1040 -1050 {lab=VIN}
N 1040 -1000 1060 -1000 {lab=VIN}
N 1280 -1030 1280 -1050 {lab=da}
N 1240 -1000 1220 -1000 {lab=vcn}
N 1280 -970 1280 -950 {lab=fa}
N 1280 -1000 1300 -1000 {lab=VSS}
N 80 -830 80 -850 {lab=n1}
N 40 -800 20 -800 {lab=vcn}
N 80 -770 80 -750 {lab=fb}
N 80 -800 100 -800 {lab=VSS}
N 320 -830 320 -850 {lab=fa}
N 280 -800 260 -800 {lab=IBIAS}
N 320 -770 320 -750 {lab=VSS}
N 320 -800 340 -800 {lab=VSS}
N 560 -830 560 -850 {lab=fb}
N 520 -800 500 -800 {lab=IBIAS}
N 560 -770 560 -750 {lab=VSS}
N 560 -800 580 -800 {lab=VSS}
N 60 -510 60 -530 {lab=n1}
N 60 -450 60 -430 {lab=nt1}
N 320 -510 320 -530 {lab=nt1}
N 280 -480 260 -480 {lab=vcn}
N 320 -450 320 -430 {lab=VSS}
N 320 -480 340 -480 {lab=VSS}
N 80 -190 80 -210 {lab=d9}
N 40 -160 20 -160 {lab=n1}
N 80 -130 80 -110 {lab=VSS}
N 80 -160 100 -160 {lab=VSS}
N 320 -190 320 -210 {lab=n2}
N 280 -160 260 -160 {lab=vcn}
N 320 -130 320 -110 {lab=d9}
N 320 -160 340 -160 {lab=VSS}
N 540 -190 540 -210 {lab=VIN}
N 540 -130 540 -110 {lab=n2}
N 520 -160 500 -160 {lab=VSS}
N 800 -130 800 -110 {lab=n2}
N 760 -160 740 -160 {lab=pb}
N 800 -190 800 -210 {lab=VIN}
N 800 -160 820 -160 {lab=VIN}
N 80 190 80 210 {lab=VOUT}
N 40 160 20 160 {lab=n2}
N 80 130 80 110 {lab=VIN}
N 80 160 100 160 {lab=VIN}
N 300 130 300 110 {lab=n2}
N 300 190 300 210 {lab=VOUT}
N 560 130 560 110 {lab=VOUT}
N 520 160 500 160 {lab=n1}
N 560 190 560 210 {lab=VSS}
N 560 160 580 160 {lab=VSS}
N 80 510 80 530 {lab=x}
N 40 480 20 480 {lab=pb}
N 80 450 80 430 {lab=VIN}
N 80 480 100 480 {lab=VIN}
N 300 450 300 430 {lab=x}
N 300 510 300 530 {lab=n2}
N 280 480 260 480 {lab=VSS}
N 560 510 560 530 {lab=nk}
N 520 480 500 480 {lab=pk}
N 560 450 560 430 {lab=x}
N 560 480 580 480 {lab=VIN}
N 800 510 800 530 {lab=pk}
N 760 480 740 480 {lab=pk}
N 800 450 800 430 {lab=VIN}
N 800 480 820 480 {lab=VIN}
N 1040 450 1040 430 {lab=pk}
N 1000 480 980 480 {lab=vcn}
N 1040 510 1040 530 {lab=pkc}
N 1040 480 1060 480 {lab=VSS}
N 1280 450 1280 430 {lab=pkc}
N 1240 480 1220 480 {lab=IBIAS}
N 1280 510 1280 530 {lab=VSS}
N 1280 480 1300 480 {lab=VSS}
N 60 650 60 630 {lab=nk}
N 60 710 60 730 {lab=VSS}
N 40 680 20 680 {lab=VSS}
N 300 650 300 630 {lab=nk}
N 300 710 300 730 {lab=nck}
N 280 680 260 680 {lab=VSS}
N 540 650 540 630 {lab=n1}
N 540 710 540 730 {lab=nck}
N 60 970 60 950 {lab=VSENSE}
N 60 1030 60 1050 {lab=f1}
N 40 1000 20 1000 {lab=VSS}
N 300 970 300 950 {lab=f1}
N 300 1030 300 1050 {lab=f2}
N 280 1000 260 1000 {lab=VSS}
N 540 970 540 950 {lab=f2}
N 540 1030 540 1050 {lab=f3}
N 520 1000 500 1000 {lab=VSS}
N 780 970 780 950 {lab=f3}
N 780 1030 780 1050 {lab=f4}
N 760 1000 740 1000 {lab=VSS}
N 1020 970 1020 950 {lab=f4}
N 1020 1030 1020 1050 {lab=f5}
N 1000 1000 980 1000 {lab=VSS}
N 1260 970 1260 950 {lab=f5}
N 1260 1030 1260 1050 {lab=f6}
N 1240 1000 1220 1000 {lab=VSS}
N 60 1170 60 1150 {lab=f6}
N 60 1230 60 1250 {lab=vfb}
N 40 1200 20 1200 {lab=VSS}
N 300 1170 300 1150 {lab=vfb}
N 300 1230 300 1250 {lab=g1}
N 280 1200 260 1200 {lab=VSS}
N 540 1170 540 1150 {lab=g1}
N 540 1230 540 1250 {lab=g2}
N 520 1200 500 1200 {lab=VSS}
N 780 1170 780 1150 {lab=g2}
N 780 1230 780 1250 {lab=g3}
N 760 1200 740 1200 {lab=VSS}
N 1020 1170 1020 1150 {lab=g3}
N 1020 1230 1020 1250 {lab=g4}
N 1000 1200 980 1200 {lab=VSS}
N 1260 1170 1260 1150 {lab=g4}
N 1260 1230 1260 1250 {lab=VSS}
N 1240 1200 1220 1200 {lab=VSS}
N 80 1550 80 1570 {lab=a}
N 40 1520 20 1520 {lab=IBIAS}
N 80 1490 80 1470 {lab=VIN}
N 80 1520 100 1520 {lab=VIN}
N 320 1490 320 1470 {lab=a}
N 280 1520 260 1520 {lab=IBIAS}
N 320 1550 320 1570 {lab=VSS}
N 320 1520 340 1520 {lab=VSS}
N 560 1550 560 1570 {lab=hg}
N 520 1520 500 1520 {lab=a}
N 560 1490 560 1470 {lab=VIN}
N 560 1520 580 1520 {lab=VIN}
N 800 1490 800 1470 {lab=hg}
N 760 1520 740 1520 {lab=a}
N 800 1550 800 1570 {lab=VSS}
N 800 1520 820 1520 {lab=VSS}
N 1040 1550 1040 1570 {lab=n2}
N 1000 1520 980 1520 {lab=hg}
N 1040 1490 1040 1470 {lab=VIN}
N 1040 1520 1060 1520 {lab=VIN}
N 60 1810 60 1790 {lab=ga}
N 60 1870 60 1890 {lab=VOUT}
N 320 1870 320 1890 {lab=ga}
N 280 1840 260 1840 {lab=ga}
N 320 1810 320 1790 {lab=VIN}
N 320 1840 340 1840 {lab=VIN}
N 560 1810 560 1790 {lab=ga}
N 520 1840 500 1840 {lab=IBIAS}
N 560 1870 560 1890 {lab=VSS}
N 560 1840 580 1840 {lab=VSS}
N 800 1870 800 1890 {lab=hn}
N 760 1840 740 1840 {lab=ga}
N 800 1810 800 1790 {lab=VIN}
N 800 1840 820 1840 {lab=VIN}
N 1040 1810 1040 1790 {lab=hn}
N 1000 1840 980 1840 {lab=IBIAS}
N 1040 1870 1040 1890 {lab=VSS}
N 1040 1840 1060 1840 {lab=VSS}
N 1280 1810 1280 1790 {lab=n2}
N 1240 1840 1220 1840 {lab=hn}
N 1280 1870 1280 1890 {lab=tn}
N 1280 1840 1300 1840 {lab=VSS}
N 80 2010 80 1990 {lab=tn}
N 40 2040 20 2040 {lab=IBIAS}
N 80 2070 80 2090 {lab=VSS}
N 80 2040 100 2040 {lab=VSS}
N 300 2010 300 1990 {lab=gb}
N 300 2070 300 2090 {lab=VOUT}
N 560 2010 560 1990 {lab=gb}
N 520 2040 500 2040 {lab=gb}
N 560 2070 560 2090 {lab=VSS}
N 560 2040 580 2040 {lab=VSS}
N 800 2070 800 2090 {lab=gb}
N 760 2040 740 2040 {lab=pb}
N 800 2010 800 1990 {lab=VIN}
N 800 2040 820 2040 {lab=VIN}
N 1040 2010 1040 1990 {lab=hp}
N 1000 2040 980 2040 {lab=gb}
N 1040 2070 1040 2090 {lab=VSS}
N 1040 2040 1060 2040 {lab=VSS}
N 1280 2070 1280 2090 {lab=hp}
N 1240 2040 1220 2040 {lab=pb}
N 1280 2010 1280 1990 {lab=VIN}
N 1280 2040 1300 2040 {lab=VIN}
N 80 2270 80 2290 {lab=n2}
N 40 2240 20 2240 {lab=hp}
N 80 2210 80 2190 {lab=tp}
N 80 2240 100 2240 {lab=VIN}
N 320 2270 320 2290 {lab=tp}
N 280 2240 260 2240 {lab=pb}
N 320 2210 320 2190 {lab=VIN}
N 320 2240 340 2240 {lab=VIN}
C {iopin.sym} -300 -1400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -1360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -1320 0 0 {name=p3 lab=VREF}
C {ipin.sym} -300 -1280 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -300 -1240 0 0 {name=p5 lab=VOUT}
C {ipin.sym} -300 -1200 0 0 {name=p6 lab=VSENSE}
C {sky130_fd_pr/nfet_01v8.sym} 60 -1320 0 0 {name=MB0
L=4
W=1
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 80 -1370 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -1320 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 -1270 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -1320 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1320 0 0 {name=MB1
L=4
W=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -1370 0 0 {name=l5 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 260 -1320 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 -1270 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -1320 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1320 0 0 {name=MB1C
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 -1370 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 -1320 0 0 {name=l10 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 560 -1270 0 0 {name=l11 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 580 -1320 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 -1320 0 0 {name=MB2
L=4
W=1
nf=1
mult=2
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 -1270 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 -1320 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 -1370 0 0 {name=l15 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 -1320 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1320 0 0 {name=MB3
L=4
W=1
nf=1
mult=2
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1040 -1270 0 0 {name=l17 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 -1320 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 -1370 0 0 {name=l19 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1060 -1320 0 1 {name=l20 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1320 0 0 {name=M12
L=8
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 -1370 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 -1320 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1280 -1270 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -1320 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -1320 0 0 {name=MSU
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1560 -1370 0 0 {name=l231 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1500 -1320 0 0 {name=l232 sig_type=std_logic lab=su}
C {lab_pin.sym} 1560 -1270 0 0 {name=l233 sig_type=std_logic lab=pbc}
C {lab_pin.sym} 1580 -1320 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -1320 0 0 {name=MSD
L=4
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1800 -1370 0 0 {name=l235 sig_type=std_logic lab=su}
C {lab_pin.sym} 1740 -1320 0 0 {name=l236 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1800 -1270 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -1320 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -1320 0 0 {name=MSP
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 2040 -1370 0 0 {name=l239 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1980 -1320 0 0 {name=l240 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2040 -1270 0 0 {name=l241 sig_type=std_logic lab=su}
C {lab_pin.sym} 2060 -1320 0 1 {name=l242 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 60 -1000 0 0 {name=MT
L=4
W=1
nf=1
mult=3
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 80 -950 0 0 {name=l25 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 -1000 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 -1050 0 0 {name=l27 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 -1000 0 1 {name=l28 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1000 0 0 {name=M1
L=1
W=24
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 320 -950 0 0 {name=l29 sig_type=std_logic lab=fa}
C {lab_pin.sym} 260 -1000 0 0 {name=l30 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 -1050 0 0 {name=l31 sig_type=std_logic lab=cs}
C {lab_pin.sym} 340 -1000 0 1 {name=l32 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -1000 0 0 {name=M2
L=1
W=24
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 560 -950 0 0 {name=l33 sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 -1000 0 0 {name=l34 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 560 -1050 0 0 {name=l35 sig_type=std_logic lab=cs}
C {lab_pin.sym} 580 -1000 0 1 {name=l36 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_01v8.sym} 780 -1000 0 0 {name=M3
L=4
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 -950 0 0 {name=l37 sig_type=std_logic lab=da}
C {lab_pin.sym} 740 -1000 0 0 {name=l38 sig_type=std_logic lab=da}
C {lab_pin.sym} 800 -1050 0 0 {name=l39 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 -1000 0 1 {name=l40 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -1000 0 0 {name=M4
L=4
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1040 -950 0 0 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 -1000 0 0 {name=l42 sig_type=std_logic lab=da}
C {lab_pin.sym} 1040 -1050 0 0 {name=l43 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1060 -1000 0 1 {name=l44 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -1000 0 0 {name=M5
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 -1050 0 0 {name=l45 sig_type=std_logic lab=da}
C {lab_pin.sym} 1220 -1000 0 0 {name=l46 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1280 -950 0 0 {name=l47 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1300 -1000 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -800 0 0 {name=M6
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 80 -850 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 -800 0 0 {name=l50 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 80 -750 0 0 {name=l51 sig_type=std_logic lab=fb}
C {lab_pin.sym} 100 -800 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=M7
L=4
W=1
nf=1
mult=3
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -850 0 0 {name=l53 sig_type=std_logic lab=fa}
C {lab_pin.sym} 260 -800 0 0 {name=l54 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 -750 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -800 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 -800 0 0 {name=M8
L=4
W=1
nf=1
mult=3
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 -850 0 0 {name=l57 sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 -800 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 560 -750 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -800 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -480 0 0 {name=Ct1
model=cap_mim_m3_1
W=20
L=20
MF=33
spiceprefix=X}
C {lab_pin.sym} 60 -530 0 0 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 60 -430 0 0 {name=l62 sig_type=std_logic lab=nt1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=Mt1
L=3
W=0.46
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l63 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 260 -480 0 0 {name=l64 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 -430 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -480 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -160 0 0 {name=M9
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 80 -210 0 0 {name=l67 sig_type=std_logic lab=d9}
C {lab_pin.sym} 20 -160 0 0 {name=l68 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 -110 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -160 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M10
L=0.5
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l71 sig_type=std_logic lab=n2}
C {lab_pin.sym} 260 -160 0 0 {name=l72 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 320 -110 0 0 {name=l73 sig_type=std_logic lab=d9}
C {lab_pin.sym} 340 -160 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 -160 0 0 {name=R2
L=597
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 -210 0 0 {name=l75 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 540 -110 0 0 {name=l76 sig_type=std_logic lab=n2}
C {lab_pin.sym} 500 -160 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 -160 0 0 {name=M11
L=4
W=1
nf=1
mult=8
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 -110 0 0 {name=l78 sig_type=std_logic lab=n2}
C {lab_pin.sym} 740 -160 0 0 {name=l79 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 -210 0 0 {name=l80 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 -160 0 1 {name=l81 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 60 160 0 0 {name=MPO
L=0.18
W=7
nf=1
mult=80
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 80 210 0 0 {name=l82 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 160 0 0 {name=l83 sig_type=std_logic lab=n2}
C {lab_pin.sym} 80 110 0 0 {name=l84 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 160 0 1 {name=l85 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 160 0 0 {name=Cm
model=cap_mim_m3_1
W=17.75
L=17.75
MF=2
spiceprefix=X}
C {lab_pin.sym} 300 110 0 0 {name=l86 sig_type=std_logic lab=n2}
C {lab_pin.sym} 300 210 0 0 {name=l87 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 540 160 0 0 {name=MF
L=1
W=4.8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 110 0 0 {name=l88 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 500 160 0 0 {name=l89 sig_type=std_logic lab=n1}
C {lab_pin.sym} 560 210 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 160 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 480 0 0 {name=MK2
L=8
W=2
nf=1
mult=15
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 80 530 0 0 {name=l92 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 480 0 0 {name=l93 sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 430 0 0 {name=l94 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 480 0 1 {name=l95 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 480 0 0 {name=Rs
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 430 0 0 {name=l96 sig_type=std_logic lab=x}
C {lab_pin.sym} 300 530 0 0 {name=l97 sig_type=std_logic lab=n2}
C {lab_pin.sym} 260 480 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 480 0 0 {name=MK1
L=1
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 560 530 0 0 {name=l99 sig_type=std_logic lab=nk}
C {lab_pin.sym} 500 480 0 0 {name=l100 sig_type=std_logic lab=pk}
C {lab_pin.sym} 560 430 0 0 {name=l101 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 480 0 1 {name=l102 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 480 0 0 {name=MKB
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l103 sig_type=std_logic lab=pk}
C {lab_pin.sym} 740 480 0 0 {name=l104 sig_type=std_logic lab=pk}
C {lab_pin.sym} 800 430 0 0 {name=l105 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 480 0 1 {name=l106 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1020 480 0 0 {name=MB4C
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1040 430 0 0 {name=l107 sig_type=std_logic lab=pk}
C {lab_pin.sym} 980 480 0 0 {name=l108 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1040 530 0 0 {name=l109 sig_type=std_logic lab=pkc}
C {lab_pin.sym} 1060 480 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 480 0 0 {name=MB4
L=4
W=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l111 sig_type=std_logic lab=pkc}
C {lab_pin.sym} 1220 480 0 0 {name=l112 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1280 530 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 480 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 680 0 0 {name=Rok
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 60 630 0 0 {name=l115 sig_type=std_logic lab=nk}
C {lab_pin.sym} 60 730 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 680 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 680 0 0 {name=Rk
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 630 0 0 {name=l118 sig_type=std_logic lab=nk}
C {lab_pin.sym} 300 730 0 0 {name=l119 sig_type=std_logic lab=nck}
C {lab_pin.sym} 260 680 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 680 0 0 {name=Ck
model=cap_mim_m3_1
W=20
L=20
MF=14
spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l121 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 730 0 0 {name=l122 sig_type=std_logic lab=nck}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1000 0 0 {name=Rf1_0
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 60 950 0 0 {name=l123 sig_type=std_logic lab=VSENSE}
C {lab_pin.sym} 60 1050 0 0 {name=l124 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 1000 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1000 0 0 {name=Rf1_1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 950 0 0 {name=l126 sig_type=std_logic lab=f1}
C {lab_pin.sym} 300 1050 0 0 {name=l127 sig_type=std_logic lab=f2}
C {lab_pin.sym} 260 1000 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 1000 0 0 {name=Rf1_2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 950 0 0 {name=l129 sig_type=std_logic lab=f2}
C {lab_pin.sym} 540 1050 0 0 {name=l130 sig_type=std_logic lab=f3}
C {lab_pin.sym} 500 1000 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1000 0 0 {name=Rf1_3
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 950 0 0 {name=l132 sig_type=std_logic lab=f3}
C {lab_pin.sym} 780 1050 0 0 {name=l133 sig_type=std_logic lab=f4}
C {lab_pin.sym} 740 1000 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 1000 0 0 {name=Rf1_4
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1020 950 0 0 {name=l135 sig_type=std_logic lab=f4}
C {lab_pin.sym} 1020 1050 0 0 {name=l136 sig_type=std_logic lab=f5}
C {lab_pin.sym} 980 1000 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 1000 0 0 {name=Rf1_5
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 950 0 0 {name=l138 sig_type=std_logic lab=f5}
C {lab_pin.sym} 1260 1050 0 0 {name=l139 sig_type=std_logic lab=f6}
C {lab_pin.sym} 1220 1000 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 60 1200 0 0 {name=Rf1_6
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 60 1150 0 0 {name=l141 sig_type=std_logic lab=f6}
C {lab_pin.sym} 60 1250 0 0 {name=l142 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 20 1200 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1200 0 0 {name=Rf2_0
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 1150 0 0 {name=l144 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 300 1250 0 0 {name=l145 sig_type=std_logic lab=g1}
C {lab_pin.sym} 260 1200 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 1200 0 0 {name=Rf2_1
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 540 1150 0 0 {name=l147 sig_type=std_logic lab=g1}
C {lab_pin.sym} 540 1250 0 0 {name=l148 sig_type=std_logic lab=g2}
C {lab_pin.sym} 500 1200 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1200 0 0 {name=Rf2_2
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 1150 0 0 {name=l150 sig_type=std_logic lab=g2}
C {lab_pin.sym} 780 1250 0 0 {name=l151 sig_type=std_logic lab=g3}
C {lab_pin.sym} 740 1200 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 1200 0 0 {name=Rf2_3
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1020 1150 0 0 {name=l153 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1020 1250 0 0 {name=l154 sig_type=std_logic lab=g4}
C {lab_pin.sym} 980 1200 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1260 1200 0 0 {name=Rf2_4
L=40
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1260 1150 0 0 {name=l156 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1260 1250 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 1520 0 0 {name=MWA
L=20
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 80 1570 0 0 {name=l159 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 1520 0 0 {name=l160 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 1470 0 0 {name=l161 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 100 1520 0 1 {name=l162 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 1520 0 0 {name=MNA
L=4
W=1
nf=1
mult=4
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l163 sig_type=std_logic lab=a}
C {lab_pin.sym} 260 1520 0 0 {name=l164 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 1570 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1520 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 540 1520 0 0 {name=MIP
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 1570 0 0 {name=l167 sig_type=std_logic lab=hg}
C {lab_pin.sym} 500 1520 0 0 {name=l168 sig_type=std_logic lab=a}
C {lab_pin.sym} 560 1470 0 0 {name=l169 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 580 1520 0 1 {name=l170 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 780 1520 0 0 {name=MIN
L=0.5
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l171 sig_type=std_logic lab=hg}
C {lab_pin.sym} 740 1520 0 0 {name=l172 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 1570 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1520 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1520 0 0 {name=MHOLD
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l175 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 1520 0 0 {name=l176 sig_type=std_logic lab=hg}
C {lab_pin.sym} 1040 1470 0 0 {name=l177 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1060 1520 0 1 {name=l178 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1840 0 0 {name=Ctra
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {lab_pin.sym} 60 1790 0 0 {name=l179 sig_type=std_logic lab=ga}
C {lab_pin.sym} 60 1890 0 0 {name=l180 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 300 1840 0 0 {name=MAR
L=4
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 1890 0 0 {name=l181 sig_type=std_logic lab=ga}
C {lab_pin.sym} 260 1840 0 0 {name=l182 sig_type=std_logic lab=ga}
C {lab_pin.sym} 320 1790 0 0 {name=l183 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 340 1840 0 1 {name=l184 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 540 1840 0 0 {name=MSAR
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 1790 0 0 {name=l185 sig_type=std_logic lab=ga}
C {lab_pin.sym} 500 1840 0 0 {name=l186 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 560 1890 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1840 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 1840 0 0 {name=MA
L=4
W=1
nf=1
mult=3
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 1890 0 0 {name=l189 sig_type=std_logic lab=hn}
C {lab_pin.sym} 740 1840 0 0 {name=l190 sig_type=std_logic lab=ga}
C {lab_pin.sym} 800 1790 0 0 {name=l191 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 1840 0 1 {name=l192 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1840 0 0 {name=MSA
L=4
W=1
nf=1
mult=6
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 0 {name=l193 sig_type=std_logic lab=hn}
C {lab_pin.sym} 980 1840 0 0 {name=l194 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1040 1890 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1840 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1840 0 0 {name=MTN
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l197 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 1840 0 0 {name=l198 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1280 1890 0 0 {name=l199 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1300 1840 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 2040 0 0 {name=MTNL
L=0.5
W=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 80 1990 0 0 {name=l201 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 2040 0 0 {name=l202 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 80 2090 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 2040 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 2040 0 0 {name=Ctrb
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {lab_pin.sym} 300 1990 0 0 {name=l205 sig_type=std_logic lab=gb}
C {lab_pin.sym} 300 2090 0 0 {name=l206 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/nfet_01v8.sym} 540 2040 0 0 {name=MBR
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 560 1990 0 0 {name=l207 sig_type=std_logic lab=gb}
C {lab_pin.sym} 500 2040 0 0 {name=l208 sig_type=std_logic lab=gb}
C {lab_pin.sym} 560 2090 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2040 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 2040 0 0 {name=MSBR
L=4
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 800 2090 0 0 {name=l211 sig_type=std_logic lab=gb}
C {lab_pin.sym} 740 2040 0 0 {name=l212 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 1990 0 0 {name=l213 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 820 2040 0 1 {name=l214 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2040 0 0 {name=MB
L=4
W=1
nf=1
mult=3
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1040 1990 0 0 {name=l215 sig_type=std_logic lab=hp}
C {lab_pin.sym} 980 2040 0 0 {name=l216 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1040 2090 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2040 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2040 0 0 {name=MSB
L=4
W=1
nf=1
mult=6
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1280 2090 0 0 {name=l219 sig_type=std_logic lab=hp}
C {lab_pin.sym} 1220 2040 0 0 {name=l220 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 1990 0 0 {name=l221 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1300 2040 0 1 {name=l222 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 60 2240 0 0 {name=MTP
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 80 2290 0 0 {name=l223 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 2240 0 0 {name=l224 sig_type=std_logic lab=hp}
C {lab_pin.sym} 80 2190 0 0 {name=l225 sig_type=std_logic lab=tp}
C {lab_pin.sym} 100 2240 0 1 {name=l226 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 300 2240 0 0 {name=MTPL
L=0.5
W=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 2290 0 0 {name=l227 sig_type=std_logic lab=tp}
C {lab_pin.sym} 260 2240 0 0 {name=l228 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 2190 0 0 {name=l229 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 340 2240 0 1 {name=l230 sig_type=std_logic lab=VIN}
