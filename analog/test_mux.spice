* placeholder
.subckt test_mux a b
r1 a b 1k
.ends
