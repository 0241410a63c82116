charge loop amplifier in its autozero configuration, Tian double injection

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
* hold floats in phase 1 with the integrate switch open, and 1e16 ohm to ground gives it a dc
* level without loading it
.option rshunt=1e16

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* phase 1 with Phi1n2 high, the charge loop's own autozero switch held open by its gate at vss.
* A copy of that switch (w=0.84 l=0.3, gate at vdd) closes the amplifier from cmdset back to its
* input through the probe, because the switch inside ccm can't be broken for injection. The
* driver that the held gate loads draws a dc current and does not enter the loop.
xl3 yp3 yn3 yp3 yn3 cms3 cms3 inp3 inn3 hi hi hi lo vdd frozen
vazoff xl3.xccm.az 0 0
xnazc az3 hi cms3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
vjz3 xl3.xccm.amp az3 dc 0 ac 0
ijz3 0 xl3.xccm.amp dc 0 ac 0

.control
set num_threads=1
save az3 xl3.xccm.amp vjz3#branch

* voltage injection
alter @vjz3[acmag] = 1
ac dec 40 10 1g
let tvz = -v(az3) / v(xl3.xccm.amp)

* current injection
alter @vjz3[acmag] = 0
alter @ijz3[acmag] = 1
ac dec 40 10 1g
let irz = i(vjz3)
let tiz = irz / (1 - irz)

let tz = (ac1.tvz * tiz - 1) / (ac1.tvz + tiz + 2)
let mag = db(tz)
let phase = 180 / pi * cph(tz)
let phase = phase - 360 * floor((phase[0] + 180) / 360)
meas ac crossing when mag = 0 fall = 1
meas ac phase_at find phase at = crossing
let pm_ccm_az_deg = 180 + phase_at
let fc_ccm_az_hz = crossing
let a0_ccm_az_db = mag[0]
print pm_ccm_az_deg fc_ccm_az_hz a0_ccm_az_db
.endc
.end
