pin A input
pin B input
pin Z output -function "A^B"
pin ZN output -function "!(A^B)"
probe XOR XNOR
