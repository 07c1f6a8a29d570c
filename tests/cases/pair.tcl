# mat::pair sweep
case mat::pair -name inp -dev nfet_01v8 -w 2 -l 1 -nf 4 -pattern ABBA -dummies 1
case mat::pair -name pair_abab -dev nfet_01v8 -w 2 -l 1 -nf 4 -pattern ABAB -dummies 1
case mat::pair -name pair_aabb -dev nfet_01v8 -w 1 -l 0.5 -nf 4 -pattern AABB -dummies 1
case mat::pair -name pair_abbaabba -dev nfet_01v8 -w 1 -l 0.5 -nf 8 -pattern ABBAABBA -dummies 1
case mat::pair -name pair_odd -dev nfet_01v8 -w 1 -l 0.5 -nf 6 -pattern ABBA -dummies 1

# Smallest legal W and L of each flavour
case mat::pair -name pair_min_n -dev nfet_01v8 -w 0.42 -l 0.15 -nf 2 -pattern ABBA -dummies 1
case mat::pair -name pair_min_nlvt -dev nfet_01v8_lvt -w 0.42 -l 0.15 -nf 2 -pattern ABBA -dummies 1
case mat::pair -name pair_min_p -dev pfet_01v8 -w 0.42 -l 0.15 -nf 2 -pattern ABBA -dummies 1
case mat::pair -name pair_min_plvt -dev pfet_01v8_lvt -w 0.42 -l 0.35 -nf 1 -pattern AB -dummies 1

# Both polarities and threshold flavours
case mat::pair -name pair_p -dev pfet_01v8 -w 2 -l 0.5 -nf 4 -pattern ABBA -dummies 1
case mat::pair -name pair_hvt -dev pfet_01v8_hvt -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 1

# The LDO input pair: lvt PMOS in weak inversion, two dummies
case mat::pair -name pair_ldo_in -dev pfet_01v8_lvt -w 4 -l 1 -nf 4 -pattern ABBA -dummies 2

# The widest finger that the tap row keeps within the latch-up distance
case mat::pair -name pair_wide -dev pfet_01v8 -w 11.2 -l 0.5 -nf 2 -pattern ABBA -dummies 1

# Dummy counts
case mat::pair -name pair_nodum -dev nfet_01v8 -w 1 -l 0.5 -nf 2 -pattern ABBA -dummies 0
case mat::pair -name pair_twodum -dev nfet_01v8_lvt -w 1 -l 0.5 -nf 4 -pattern ABBA -dummies 2
