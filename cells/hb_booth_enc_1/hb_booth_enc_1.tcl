pin B2 input
pin B1 input
pin B0 input
pin NEG output -function "B2"
pin SHIFT output -function "!(B1^B0)"
pin ZERO output -function "!(B2^B1)&!(B1^B0)"
probe SHIFT_N U_N
