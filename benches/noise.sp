Amarail input-referred noise at 10 kHz
.include $ROOT/analog/amarail.spice
.include $ROOT/benches/normal_mode.inc
vdda vdda 0 {vdd}

* The source resistor is noiseless here, so the figure is the amplifier's own.
vin src 0 dc {vdd/2} ac 1
rin src inp 1k noisy=0
vfb out inn 0

.control
set num_threads=1
noise v(out) vin dec 1 10k 10k
setplot noise1
let en_10k_nv = inoise_spectrum*1e9
echo "en_10k_nv = $&en_10k_nv"
.endc
.end
