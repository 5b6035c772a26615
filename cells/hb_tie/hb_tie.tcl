pin HI output -function 1
pin LO output -function 0
