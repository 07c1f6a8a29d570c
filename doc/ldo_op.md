# Operating point of the transistor-level LDO

This report is written by `make ldo-op` (`tclsh tools/ldo_op.tcl`) from `build/ldo/ldo.spice` and the psrr bench `build/ldo/tb/psrr.spice`, so edits to it are lost at the next run.

Every corner of `signoff/ldo.limits.toml` runs the psrr bench at 0 and 5 mA, with VOUT closed onto VSENSE and IBIAS from the bench's own source. An op gives what ngspice reports for every MOS, and one ac point at 10 kHz gives the share of the VIN ripple that reaches n2, |v(n2)|/|v(VIN)|. Targets are those of strategy (d) at IBIAS 1 uA from `doc/ldo_loop_study.md`, where its macromodel had one.

The region comes from the magnitudes of vgs, vth, vds and vdsat that ngspice reports. A device whose vgs lies more than 400 mV below vth is off. Otherwise it is in triode when vds is below vdsat, in weak inversion when vgs is below vth, and in saturation when neither holds. The margin is that wide because MPO at zero load still carries 6.69 uA with its gate 360 mV short of threshold (ff_hot). Saturation and weak inversion both count as saturated. The devices that must stay saturated at every corner and load are M1, M2, MT, M3, M4, M5, M6, M7, M8, M9, M10, M11, MF, MK1, MK2. MPO is not on that list, because it may enter triode at dropout.

## Device groups

| group | devices |
| --- | --- |
| first stage | M1, M2, MT, M3, M4, M5, M6, M7, M8 |
| Ct1 with Mt1 | Mt1 |
| second stage | M9, M10, M11 |
| pass device and MF | MPO, MF |
| EAF branch | MK2, MK1, MKB, MB4, MB4C |
| bias | MB0, MB1, MB1C, MB2, MB3, M12 |
| bias start-up | MSU, MSD, MSP |
| hold-off | MWA, MNA, MIP, MIN, MHOLD |
| transient path | MAR, MSAR, MA, MSA, MTN, MTNL, MBR, MSBR, MB, MSB, MTP, MTPL |

## Devices at tt

The overdrive is |vgs| - |vth| and the headroom |vds| - |vdsat|. Devices on the saturation list carry an asterisk, and one out of saturation is set in bold.

### Zero load

| group | device | region | overdrive (mV) | headroom (mV) | id | target id | gm | target gm | gds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first stage | M1* | weak inversion | -117 | 590 | 358 nA |  | 6.63 uS | 3.72 uS | 142 nS |
| first stage | M2* | weak inversion | -117 | 590 | 358 nA |  | 6.63 uS | 3.72 uS | 142 nS |
| first stage | MT* | saturation | 144 | 785 | 717 nA | 250 nA | 7.38 uS |  | 7.97 nS |
| first stage | M3* | saturation | 115 | 990 | 366 nA |  | 4.21 uS |  | 3.01 nS |
| first stage | M4* | saturation | 115 | 1013 | 366 nA |  | 4.21 uS |  | 2.98 nS |
| first stage | M5* | weak inversion | -60 | 402 | 366 nA | 475 nA | 8.23 uS |  | 73.2 nS |
| first stage | M6* | weak inversion | -60 | 379 | 366 nA | 475 nA | 8.24 uS |  | 75.2 nS |
| first stage | M7* | saturation | 89 | 116 | 725 nA |  | 12.2 uS |  | 124 nS |
| first stage | M8* | saturation | 89 | 116 | 725 nA |  | 12.1 uS |  | 124 nS |
| Ct1 with Mt1 | Mt1 | triode | 298 | -260 | 0 A |  | 0 S |  | 9.58 uS |
| second stage | M9* | saturation | 52 | 124 | 3.13 uA | 3.18 uA | 55.1 uS | 94.6 uS | 965 nS |
| second stage | M10* | weak inversion | -40 | 976 | 3.13 uA | 3.18 uA | 69 uS |  | 536 nS |
| second stage | M11* | saturation | 144 | 398 | 1.9 uA | 2 uA | 19.6 uS |  | 27.2 nS |
| pass device and MF | MPO | weak inversion | -277 | 552 | 6.71 uA |  | 104 uS | 97.9 uS | 5.67 uS |
| pass device and MF | MF* | saturation | 56 | 1114 | 4.26 uA | 3.82 uA | 73.5 uS | 113 uS | 398 nS |
| EAF branch | MK2* | saturation | 98 | 141 | 2.15 uA | 1.6 uA | 26.4 uS |  | 118 nS |
| EAF branch | MK1* | saturation | 94 | 1202 | 1.86 uA | 1.35 uA | 22.3 uS | 40.2 uS | 301 nS |
| EAF branch | MKB | saturation | 462 | 506 | 479 nA |  | 2.34 uS |  | 16.4 nS |
| EAF branch | MB4 | saturation | 89 | 77 | 479 nA |  | 8 uS |  | 143 nS |
| EAF branch | MB4C | weak inversion | -17 | 680 | 479 nA |  | 9.77 uS |  | 87.2 nS |
| bias | MB0 | saturation | 88 | 535 | 1 uA |  | 16.7 uS |  | 60.6 nS |
| bias | MB1 | saturation | 89 | 75 | 479 nA |  | 7.99 uS |  | 148 nS |
| bias | MB1C | weak inversion | -16 | 446 | 479 nA |  | 9.76 uS |  | 102 nS |
| bias | MB2 | saturation | 144 | 955 | 479 nA |  | 4.93 uS |  | 5.17 nS |
| bias | MB3 | saturation | 144 | 798 | 478 nA |  | 4.92 uS |  | 5.3 nS |
| bias | M12 | saturation | 307 | 573 | 478 nA |  | 3.01 uS |  | 8.08 nS |
| bias start-up | MSU | off | -506 | 467 | 0.198 fA |  | 5.29 fS |  | 0.0514 fS |
| bias start-up | MSD | triode | 304 | -268 | 7.22 nA |  | 25.5 nS |  | 6.59 uS |
| bias start-up | MSP | saturation | 71 | 1696 | 7.22 nA |  | 100 nS |  | 236 pS |
| hold-off | MWA | saturation | 277 | 1553 | 53.2 nA |  | 353 nS |  | 765 pS |
| hold-off | MNA | triode | 89 | -98 | 53.2 nA |  | 595 nS |  | 16.6 uS |
| hold-off | MIP | triode | 915 | -797 | 1.92 pA |  | 1.84 pS |  | 52.2 uS |
| hold-off | MIN | off | -604 | 1759 | 118 fA |  | 2.94 pS |  | 22.9 fS |
| hold-off | MHOLD | off | -921 | 516 | 0.0251 fA |  | 0.744 fS |  | 0.00397 fS |
| transient path | MAR | saturation | 148 | 956 | 251 nA |  | 2.54 uS |  | 2.66 nS |
| transient path | MSAR | saturation | 88 | 579 | 251 nA |  | 4.18 uS |  | 14.9 nS |
| transient path | MA | saturation | 148 | 1600 | 757 nA |  | 7.64 uS |  | 7.7 nS |
| transient path | MSA | triode | 89 | -65 | 757 nA |  | 9.52 uS |  | 16.2 uS |
| transient path | MTN | off | -733 | 1199 | 352 fA |  | 9.07 pS |  | 365 fS |
| transient path | MTNL | triode | 12 | -68 | 352 fA |  | 5.29 pS |  | 350 uS |
| transient path | MBR | saturation | 86 | 535 | 240 nA |  | 4.04 uS |  | 14.7 nS |
| transient path | MSBR | saturation | 144 | 1006 | 240 nA |  | 2.46 uS |  | 2.57 nS |
| transient path | MB | saturation | 86 | 1645 | 763 nA |  | 12.6 uS |  | 38.7 nS |
| transient path | MSB | triode | 144 | -104 | 764 nA |  | 5.47 uS |  | 10.6 uS |
| transient path | MTP | off | -876 | 514 | 0.446 fA |  | 13.5 fS |  | 0.153 fS |
| transient path | MTPL | triode | 118 | -150 | 0.457 fA |  | 3.18 fS |  | 366 uS |

VOUT is 1.200 V and x sits 269 mV below VIN. R2 carries 938 nA with 0.558 V across it, so it is 595 kohm against a target of 595 kohm.

### At 5 mA

| group | device | region | overdrive (mV) | headroom (mV) | id | target id | gm | target gm | gds |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first stage | M1* | weak inversion | -117 | 590 | 358 nA |  | 6.63 uS | 3.72 uS | 142 nS |
| first stage | M2* | weak inversion | -117 | 590 | 358 nA |  | 6.63 uS | 3.72 uS | 142 nS |
| first stage | MT* | saturation | 144 | 785 | 717 nA | 250 nA | 7.38 uS |  | 7.97 nS |
| first stage | M3* | saturation | 115 | 990 | 366 nA |  | 4.21 uS |  | 3.01 nS |
| first stage | M4* | saturation | 115 | 992 | 366 nA |  | 4.21 uS |  | 3.01 nS |
| first stage | M5* | weak inversion | -60 | 402 | 366 nA | 475 nA | 8.24 uS |  | 73.2 nS |
| first stage | M6* | weak inversion | -60 | 400 | 366 nA | 475 nA | 8.24 uS |  | 73.4 nS |
| first stage | M7* | saturation | 89 | 116 | 725 nA |  | 12.2 uS |  | 124 nS |
| first stage | M8* | saturation | 89 | 116 | 725 nA |  | 12.2 uS |  | 124 nS |
| Ct1 with Mt1 | Mt1 | triode | 298 | -260 | 0 A |  | 0 S |  | 9.58 uS |
| second stage | M9* | saturation | 73 | 96 | 4.42 uA | 4.47 uA | 71.1 uS | 133 uS | 1.73 uS |
| second stage | M10* | weak inversion | -21 | 504 | 4.42 uA | 4.47 uA | 94.9 uS |  | 912 nS |
| second stage | M11* | saturation | 144 | 881 | 1.91 uA | 2 uA | 19.7 uS |  | 20.9 nS |
| pass device and MF | MPO | saturation | 202 | 373 | 5.01 mA |  | 40.2 mS | 40.3 mS | 2.48 mS |
| pass device and MF | MF* | saturation | 77 | 1102 | 6.01 uA | 5.36 uA | 95.4 uS | 159 uS | 508 nS |
| EAF branch | MK2* | saturation | 98 | 161 | 2.15 uA | 1.6 uA | 26.5 uS |  | 88.8 nS |
| EAF branch | MK1* | saturation | 70 | 1249 | 1.39 uA | 881 nA | 18 uS | 26.2 uS | 247 nS |
| EAF branch | MKB | saturation | 462 | 506 | 479 nA |  | 2.34 uS |  | 16.4 nS |
| EAF branch | MB4 | saturation | 89 | 77 | 479 nA |  | 8 uS |  | 143 nS |
| EAF branch | MB4C | weak inversion | -17 | 680 | 479 nA |  | 9.77 uS |  | 87.2 nS |
| bias | MB0 | saturation | 88 | 535 | 1 uA |  | 16.7 uS |  | 60.6 nS |
| bias | MB1 | saturation | 89 | 75 | 479 nA |  | 7.99 uS |  | 148 nS |
| bias | MB1C | weak inversion | -16 | 446 | 479 nA |  | 9.76 uS |  | 102 nS |
| bias | MB2 | saturation | 144 | 955 | 479 nA |  | 4.93 uS |  | 5.17 nS |
| bias | MB3 | saturation | 144 | 798 | 478 nA |  | 4.92 uS |  | 5.3 nS |
| bias | M12 | saturation | 307 | 573 | 478 nA |  | 3.01 uS |  | 8.08 nS |
| bias start-up | MSU | off | -506 | 467 | 0.198 fA |  | 5.29 fS |  | 0.0514 fS |
| bias start-up | MSD | triode | 304 | -268 | 7.22 nA |  | 25.5 nS |  | 6.59 uS |
| bias start-up | MSP | saturation | 71 | 1696 | 7.22 nA |  | 100 nS |  | 236 pS |
| hold-off | MWA | saturation | 277 | 1553 | 53.2 nA |  | 353 nS |  | 765 pS |
| hold-off | MNA | triode | 89 | -98 | 53.2 nA |  | 595 nS |  | 16.6 uS |
| hold-off | MIP | triode | 915 | -797 | 1.92 pA |  | 1.84 pS |  | 52.2 uS |
| hold-off | MIN | off | -604 | 1759 | 118 fA |  | 2.94 pS |  | 22.9 fS |
| hold-off | MHOLD | off | -920 | 1000 | 0.0269 fA |  | 0.797 fS |  | 0.00354 fS |
| transient path | MAR | saturation | 148 | 956 | 251 nA |  | 2.54 uS |  | 2.66 nS |
| transient path | MSAR | saturation | 88 | 579 | 251 nA |  | 4.18 uS |  | 14.9 nS |
| transient path | MA | saturation | 148 | 1600 | 757 nA |  | 7.64 uS |  | 7.7 nS |
| transient path | MSA | triode | 89 | -65 | 757 nA |  | 9.52 uS |  | 16.2 uS |
| transient path | MTN | off | -733 | 715 | 199 fA |  | 5.2 pS |  | 269 fS |
| transient path | MTNL | triode | 12 | -68 | 199 fA |  | 3 pS |  | 350 uS |
| transient path | MBR | saturation | 86 | 535 | 240 nA |  | 4.04 uS |  | 14.7 nS |
| transient path | MSBR | saturation | 144 | 1006 | 240 nA |  | 2.46 uS |  | 2.57 nS |
| transient path | MB | saturation | 86 | 1645 | 763 nA |  | 12.6 uS |  | 38.7 nS |
| transient path | MSB | triode | 144 | -104 | 764 nA |  | 5.47 uS |  | 10.6 uS |
| transient path | MTP | off | -875 | 997 | 0.52 fA |  | 15.7 fS |  | 0.156 fS |
| transient path | MTPL | triode | 118 | -150 | 0.526 fA |  | 3.66 fS |  | 366 uS |

VOUT is 1.200 V and x sits 288 mV below VIN. R2 carries 1.75 uA with 1.042 V across it, so it is 595 kohm against a target of 595 kohm.

## Corners

Node levels are in volts. The share is |v(n2)|/|v(VIN)| at 10 kHz. The folding current is that of M5 and of M6 at 5 mA. gm(MK1) is the gm of MK1 alone, and its ratio is the larger of its two values over the smaller, which must not exceed 2.0.

| corner | n1 at 0 | n1 at 5 mA | n2 at 0 | n2 at 5 mA | nk at 0 | nk at 5 mA | share at 0 | share at 5 mA | M5 at 5 mA | M6 at 5 mA | gm(MK1) at 0 | gm(MK1) at 5 mA | ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.646 | 0.667 | 1.242 | 0.758 | 0.205 | 0.154 | 1.057 | 1.062 | 366 nA | 366 nA | 22.3 uS | 18 uS | 1.24 |
| ss_cold | 0.705 | 0.719 | 0.793 | 0.394 | 0.091 | 0.050 | 1.046 | 1.058 | 267 nA | 266 nA | 13.1 uS | 7.7 uS | 1.70 |
| ss_hot | 0.602 | 0.631 | 1.246 | 0.653 | 0.355 | 0.291 | 1.044 | 1.072 | 419 nA | 419 nA | 26.1 uS | 22.8 uS | 1.15 |
| ff_cold | 0.680 | 0.695 | 1.256 | 0.875 | 0.131 | 0.091 | 1.081 | 1.081 | 364 nA | 364 nA | 20.4 uS | 15.3 uS | 1.33 |
| ff_hot | 0.575 | 0.608 | 1.723 | 1.136 | 0.384 | 0.321 | 1.083 | 1.084 | 543 nA | 544 nA | 30.5 uS | 27.1 uS | 1.12 |
| sf_cold | 0.660 | 0.674 | 0.763 | 0.367 | 0.100 | 0.059 | 1.060 | 1.073 | 267 nA | 266 nA | 14 uS | 8.79 uS | 1.59 |
| fs_cold | 0.711 | 0.726 | 0.913 | 0.511 | 0.095 | 0.054 | 1.059 | 1.072 | 266 nA | 265 nA | 12.6 uS | 7.8 uS | 1.62 |
| sf_hot | 0.574 | 0.603 | 1.576 | 1.004 | 0.377 | 0.316 | 1.053 | 1.059 | 545 nA | 546 nA | 33.2 uS | 29.5 uS | 1.13 |
| fs_hot | 0.621 | 0.655 | 1.726 | 1.142 | 0.369 | 0.307 | 1.054 | 1.058 | 543 nA | 544 nA | 29.4 uS | 26.1 uS | 1.13 |

| figure | lowest | highest |
| --- | --- | --- |
| n1 (V) | 0.574, sf_hot at zero load | 0.726, fs_cold at 5 mA |
| n2 (V) | 0.367, sf_cold at 5 mA | 1.726, fs_hot at zero load |
| nk (V) | 0.050, ss_cold at 5 mA | 0.384, ff_hot at zero load |
| share of the VIN ripple on n2 | 1.044, ss_hot at zero load | 1.084, ff_hot at 5 mA |
| M5 at 5 mA | 266 nA, fs_cold | 545 nA, sf_hot |
| M6 at 5 mA | 265 nA, fs_cold | 546 nA, sf_hot |
| gm(MK1) ratio | 1.124, ff_hot | 1.705, ss_cold |

The smallest share of the VIN ripple on n2 is 1.044, at ss_hot at zero load. The largest gm(MK1) ratio is 1.70, at ss_cold.

### Headroom over the corners

The smallest |vds| - |vdsat| of each device on the saturation list over every corner and both loads.

| device | smallest headroom (mV) | where |
| --- | --- | --- |
| M1 | 154 | fs_hot at zero load |
| M2 | 156 | fs_hot at 5 mA |
| MT | 365 | sf_cold at zero load |
| M3 | 799 | fs_hot at zero load |
| M4 | 767 | fs_cold at 5 mA |
| M5 | 172 | sf_cold at 5 mA |
| M6 | 190 | sf_hot at zero load |
| M7 | 73 | sf_cold at 5 mA |
| M8 | 76 | sf_cold at zero load |
| M9 | 39 | sf_cold at 5 mA |
| M10 | 202 | ss_cold at 5 mA |
| M11 | 4 | fs_hot at zero load |
| MF | 1068 | sf_hot at 5 mA |
| MK1 | 749 | ss_hot at zero load |
| MK2 | 124 | sf_cold at zero load |

## Misses

Every device of the saturation list is saturated at every corner and load, and no gm(MK1) ratio exceeds 2.0.
