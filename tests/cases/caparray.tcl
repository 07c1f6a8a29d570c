# mat::caparray sweep
case mat::caparray -name ck -dev cap_mim_m3_1 -units {2 1} -dummies ring

# Smallest legal array: the kit's smallest unit, the fewest units that can
# share a centroid, and no dummies
case mat::caparray -name cap_min -dev cap_mim_m3_1 -units {1 2} -w 2 -l 2 -dummies none

# The LDO's three capacitors in one array, about 4.2 pF in all
case mat::caparray -name cap_ldo -dev cap_mim_m3_1 -units {10 6 4} -w 10 -l 10 -dummies ring

# Odd counts on triples of cells, with and without dummies
case mat::caparray -name cap_odd -dev cap_mim_m3_1 -units {3 5 7} -dummies ring
case mat::caparray -name cap_odd_bare -dev cap_mim_m3_1 -units {3 5} -dummies none

# The metal4 to metal5 device
case mat::caparray -name cap_m32 -dev cap_mim_m3_2 -units {4 4} -dummies ring
case mat::caparray -name cap_m32_odd -dev sky130_fd_pr__cap_mim_m3_2 -units {1 3 5} -w 3 -l 4 -dummies none

# Non-square units, down to the kit's narrowest side at its longest
case mat::caparray -name cap_rect -dev cap_mim_m3_1 -units {4 2 2} -w 8 -l 4 -dummies ring
case mat::caparray -name cap_long -dev cap_mim_m3_2 -units {2 2} -w 30 -l 2 -dummies none
