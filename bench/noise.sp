daric noise: switch network frozen in phase 1 and phase 2, spectra for the sampled-noise estimate

.include ../design/lsc_drv.spice
.include ../design/ota.spice
.include ../design/cmfb.spice
.include ../design/core.spice
.include ../design/tinj.spice
.include models/sensor.spice
.include models/nextstage.spice
* floating nodes of the frozen network get a dc level through 1e16 ohm without being loaded
.option rshunt=1e16

* one frozen front end; a phase-1 input high holds the phase-1 switches closed
.subckt frozen inp inn outp outn ph1n2 ph1n ph1 ph2 vdd
vvcm vcms 0 0.9
rvcm vcms vcm 100
cvcm vcm 0 100p
vvref vrefs 0 0.9
rvref vrefs vref 100
cvref vref 0 100p
ibias vdd ibias 5u
xpclk ibclk ibclk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xota inp inn outp outn cmfb cmref ibias ibclk vdd 0 ota
xcmfb outp outn vcm cmref cmfb ph1 ph2 vdd 0 cmfb
xcore inp inn mass outp outn vcm vref ph1n2 ph1n ph1 ph2 ph1n2 ph1n ph1 ph2 vdd 0 core
xtinj inp inn vref 0 0 ph1 ph2 ph1 ph2 vdd 0 tinj
vdc dc 0 0
xsensor mass inp inn dc sensor
xnext outp outn ph2 vcm vdd 0 nextstage

* dc only, open above a few hertz: sense nodes at the ota's virtual ground and the cmfb node at
* its settled charge, as the clocked circuit leaves them; never used in a transient
ldcp inp outn 1e15
ldcn inn outp 1e15
bcm cmset 0 v = v(cmref) + 0.5*(v(outp) + v(outn)) - v(vcm)
ldcm cmset cmfb 1e15
.ends frozen

vdd vdd 0 {vdd} ac 0
vhi hi 0 {vdd}

* phase 1: ota in unity gain through the t switches
xphi1 s1p s1n o1p o1n hi hi hi 0 vdd frozen
* phase 2: integrating, next stage on
xphi2 s2p s2n o2p o2n 0 0 0 hi vdd frozen
* hold: t switches just opened, for the sense-node capacitance
xhold s3p s3n o3p o3n 0 0 hi 0 vdd frozen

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
