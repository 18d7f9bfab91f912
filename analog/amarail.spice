* top placeholder
.subckt amarail a b
xb a b bias
.ends
