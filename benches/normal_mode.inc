* Logic supply, bias current, control lines low and the stated load
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}
ibias 0 ibias {ibias}

* control lines held low through 1 kOhm
vlow low 0 0
rladder low ladder_en 1k
rtap0 low tap0 1k
rtap1 low tap1 1k
rtap2 low tap2 1k
rpinoff low pin_off 1k
rfb low fb_en 1k
rbusout low bus_out 1k
rbusin low bus_in 1k
rnonly low nonly 1k
rponly low ponly 1k

* 10 kOhm to mid-supply, 10 pF, 2 pF of test bus counted on OUT
rload out mid 10k
cload out 0 12p
ctbus tbus 0 2p

* The bus is shared on the chip, and its other users and the pad define its
* level while both of our bus gates are open. 1 GOhm stands in for them.
* Without it TBUS has no DC path and the operating point at ss_cold is lost.
rtbus tbus 0 1g

x1 vdda 0 vddd inp inn out ibias tbus ladder_en tap0 tap1 tap2 pin_off fb_en bus_out bus_in
+ nonly ponly amarail
