# mat::resarray sweep
case mat::resarray -name rfb -dev res_xhigh_po -units {3 5} -dummies 1

# Smallest legal array: two one-segment resistors, split to the minimum length
case mat::resarray -name res_min -dev res_xhigh_po -units {1 1} -w 0.35 -l 1.02 -dummies 0

# The LDO feedback divider, 280 and 200 kohm, which gives VOUT = 2.4 VREF
case mat::resarray -name res_ldo_fb -dev res_xhigh_po -units {7 5} -w 0.35 -l 5.48 -dummies 2

# Even counts and a single odd count need no split
case mat::resarray -name res_even -dev res_xhigh_po -units {2 4} -w 0.69 -l 4 -dummies 1
case mat::resarray -name res_one_odd -dev res_xhigh_po -units {1 2} -w 1.41 -l 3 -dummies 1
case mat::resarray -name res_wide -dev res_xhigh_po -units {2 2} -w 5.73 -l 2 -dummies 1

# res_high_po, with the kit's full name in one case
case mat::resarray -name res_high -dev res_high_po -units {2 3} -w 0.35 -l 5 -dummies 1
case mat::resarray -name res_high_split -dev sky130_fd_pr__res_high_po -units {3 5} -w 2.85 -l 2 -dummies 1

# Three and four resistors in one row
case mat::resarray -name res_three -dev res_xhigh_po -units {1 2 4} -w 0.35 -l 4 -dummies 1
case mat::resarray -name res_four -dev res_high_po -units {2 3 5 1} -w 0.69 -l 2 -dummies 0
