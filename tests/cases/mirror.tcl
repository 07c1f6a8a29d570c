# mat::mirror sweep
case mat::mirror -name ld -dev pfet_01v8 -ratio {1 4} -l 2 -centroid
case mat::mirror -name mir_row -dev pfet_01v8 -ratio {1 4} -l 2

# Smallest legal units, in one row and split on two rows
case mat::mirror -name mir_min -dev nfet_01v8 -ratio {1 1} -l 0.15 -w 0.42
case mat::mirror -name mir_min_split -dev nfet_01v8 -ratio {1 1} -l 0.15 -w 0.84 -centroid

# Even counts that need no split, both polarities and the lvt and hvt flavours
case mat::mirror -name mir_n -dev nfet_01v8 -ratio {2 2} -l 1 -w 2 -centroid
case mat::mirror -name mir_plvt -dev pfet_01v8_lvt -ratio {2 4} -l 0.35 -w 1 -centroid
case mat::mirror -name mir_hvt -dev pfet_01v8_hvt -ratio {1 2} -l 0.5 -w 1

# Three or more devices, as the LDO's bias mirrors from IBIAS
case mat::mirror -name mir_three -dev nfet_01v8 -ratio {1 2 3} -l 1 -w 1 -centroid
case mat::mirror -name mir_ldo_n -dev nfet_01v8_lvt -ratio {2 7 3 4} -l 4 -w 2 -centroid
case mat::mirror -name mir_ldo_p -dev pfet_01v8 -ratio {1 8} -l 2 -w 4 -centroid

# The widest unit that the taps keep within the latch-up distance
case mat::mirror -name mir_wide -dev pfet_01v8 -ratio {2 2} -l 0.5 -w 12.7 -centroid

# Odd counts whose half-width finger lands on the generator's 0.01 um step
case mat::mirror -name mir_half_step -dev nfet_01v8 -ratio {7 1} -l 2.06 -w 6.84 -centroid
