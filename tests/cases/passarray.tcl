# mat::passarray sweep
case mat::passarray -name mpo -dev pfet_01v8 -w 5 -nf 40 -imax 5m

# The LDO's pass device
case mat::passarray -name mpo_ldo -dev pfet_01v8 -w 7 -nf 80 -l 0.18 -imax 5m

# Smallest finger that holds both straps, in the fewest fingers that hold both stripes
case mat::passarray -name pass_min -dev pfet_01v8 -w 1.04 -nf 3 -imax 10u

# Just inside the 1.31 mA that the straps of this geometry carry
case mat::passarray -name pass_edge -dev pfet_01v8 -w 2 -nf 16 -l 0.18 -imax 1.3m

# Odd finger count, NMOS and lvt flavours
case mat::passarray -name pass_odd -dev pfet_01v8 -w 2 -nf 7 -imax 0.5m
case mat::passarray -name pass_n -dev nfet_01v8 -w 3 -nf 12 -imax 1m

# Long NMOS fingers, which the generator writes in whole lambdas
case mat::passarray -name pass_n_long -dev nfet_01v8 -w 10 -nf 30 -l 0.5 -imax 3m
case mat::passarray -name pass_lvt -dev pfet_01v8_lvt -w 4 -nf 16 -l 0.35 -imax 2m
