daric noise: switch network frozen in phase 1 and phase 2, spectra for the sampled-noise estimate

.include ../design/lsc_drv.spice
.include ../design/ota.spice
.include ../design/ccm.spice
.include ../design/cmfb.spice
.include ../design/core.spice
.include ../design/phase1_load.spice
.include ../design/tinj.spice
.include models/sensor.spice
.include models/nextstage.spice
.include models/frozen.spice
* floating nodes of the frozen network get a dc level through 1e16 ohm without being loaded
.option rshunt=1e16

vdd vdd 0 {vdd} ac 0
vhi hi 0 {vdd}

* phase 1: ota in unity gain through the t switches
xphi1 o1p o1n o1p o1n c1 c1 s1p s1n hi hi hi 0 vdd frozen
* phase 2: integrating, next stage on
xphi2 o2p o2n o2p o2n c2 c2 s2p s2n 0 0 0 hi vdd frozen
* hold: t switches just opened, for the sense-node capacitance
xhold o3p o3n o3p o3n c3 c3 s3p s3n 0 0 hi 0 vdd frozen

* differential test currents for the capacitance and the phase-2 transfer
i2p 0 s2p dc 0 ac 0.5
i2n s2n 0 dc 0 ac 0.5
i3p 0 s3p dc 0 ac 0.5
i3n s3n 0 dc 0 ac 0.5

.control
set num_threads=1
set wr_singlescale

* noise first: an ac analysis before it leaves the operating point unconverged
* each noise run leaves its spectrum in one plot and its totals in the next
noise v(s1p,s1n) vdd dec 20 1 10g
setplot noise1
wrdata noise_phi1.txt onoise_spectrum
noise v(o2p,o2n) vdd dec 20 1 10g
setplot noise3
wrdata noise_phi2.txt onoise_spectrum

* c_s from the hold copy: half the differential current into each node
ac lin 1 100k 100k
let c_s = 1 / (2 * pi * 100e3 * mag(v(s3p) - v(s3n)))
let c_s_pf = c_s * 1e12
echo "c_s_pf = $&c_s_pf"

* phase-2 transfer: outp - outn = 2 q / Ci for a charge q into each sense node
ac lin 1 1k 1k
let ci = 1 / (2 * pi * 1e3 * mag(v(o2p) - v(o2n)))
let gain_mv_ff = 0.9 / (ci * 1e15) * 1e3
echo "gain_mv_ff = $&gain_mv_ff"
.endc
.end
