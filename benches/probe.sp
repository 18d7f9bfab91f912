probe deck
.include $ROOT/analog/amarail.spice
.csparam vddd_cs = {vddd}
vdda vdda 0 {vdd}
x1 vdda 0 amarail
.control
op
print i(vdda)
echo "vddd_seen = $&vddd_cs"
.endc
.end
