pin X input
pin XL input
pin NEG input
pin SHIFT input
pin ZERO input
pin PP output -function "!ZERO&(((SHIFT&XL)|(!SHIFT&X))^NEG)"
probe M_N SEL_N
