* placeholder
.subckt summing_stage a b
r1 a b 1k
.ends
