ota and common-mode loop stability, Tian double injection, switches frozen in phase 1 and phase 2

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
* the x nodes float in phase 2, and 1e16 ohm to ground gives them a dc level without loading them
.option rshunt=1e16

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* phase 1 state
xl1 yp1 yn1 fp1 fn1 cms1 cms1 inp1 inn1 hi hi hi lo vdd frozen
vjp1 fp1 yp1 dc 0 ac 0
vjn1 fn1 yn1 dc 0 ac 0
ijp1 0 fp1 dc 0 ac 0
ijn1 0 fn1 dc 0 ac 0

* phase 2 state
xl2 yp2 yn2 fp2 fn2 yc2 fc2 inp2 inn2 lo lo lo hi vdd frozen
vjp2 fp2 yp2 dc 0 ac 0
vjn2 fn2 yn2 dc 0 ac 0
ijp2 0 fp2 dc 0 ac 0
ijn2 0 fn2 dc 0 ac 0

* The charge loop is closed in phase 2 alone, and is broken between its amplifier's output and
* the core's cmd gate.
vjc2 fc2 yc2 dc 0 ac 0
ijc2 0 fc2 dc 0 ac 0

.control
set num_threads=1
save yp1 yn1 fp1 fn1 yp2 yn2 fp2 fn2 yc2 fc2 inp2 inn2 vjp1#branch vjn1#branch vjp2#branch vjn2#branch
+ vjc2#branch

* differential, voltage injection
alter @vjp1[acmag] = 1
alter @vjn1[acmag] = 1
alter @vjn1[acphase] = 180
alter @vjp2[acmag] = 1
alter @vjn2[acmag] = 1
alter @vjn2[acphase] = 180
ac dec 40 10 1g
let tvd1 = -(v(yp1) - v(yn1)) / (v(fp1) - v(fn1))
let tvd2 = -(v(yp2) - v(yn2)) / (v(fp2) - v(fn2))
let a0 = abs((v(yp2) - v(yn2)) / (v(inp2) - v(inn2)))
let a0_db = db(a0[0])

* differential, current injection
alter @vjp1[acmag] = 0
alter @vjn1[acmag] = 0
alter @vjp2[acmag] = 0
alter @vjn2[acmag] = 0
alter @ijp1[acmag] = 1
alter @ijn1[acmag] = 1
alter @ijn1[acphase] = 180
alter @ijp2[acmag] = 1
alter @ijn2[acmag] = 1
alter @ijn2[acphase] = 180
ac dec 40 10 1g
let ird1 = i(vjp1) - i(vjn1)
let ird2 = i(vjp2) - i(vjn2)
let tid1 = ird1 / (2 - ird1)
let tid2 = ird2 / (2 - ird2)

* common mode, current injection
alter @ijn1[acphase] = 0
alter @ijn2[acphase] = 0
ac dec 40 10 1g
let irc1 = i(vjp1) + i(vjn1)
let irc2 = i(vjp2) + i(vjn2)
let tic1 = irc1 / (2 - irc1)
let tic2 = irc2 / (2 - irc2)

* common mode, voltage injection
alter @ijp1[acmag] = 0
alter @ijn1[acmag] = 0
alter @ijp2[acmag] = 0
alter @ijn2[acmag] = 0
alter @vjp1[acmag] = 1
alter @vjn1[acmag] = 1
alter @vjn1[acphase] = 0
alter @vjp2[acmag] = 1
alter @vjn2[acmag] = 1
alter @vjn2[acphase] = 0
ac dec 40 10 1g
let tvc1 = -(v(yp1) + v(yn1)) / (v(fp1) + v(fn1))
let tvc2 = -(v(yp2) + v(yn2)) / (v(fp2) + v(fn2))

* charge loop, voltage injection
alter @vjp1[acmag] = 0
alter @vjn1[acmag] = 0
alter @vjp2[acmag] = 0
alter @vjn2[acmag] = 0
alter @vjc2[acmag] = 1
ac dec 40 10 1g
let tvq2 = -v(yc2) / v(fc2)

* charge loop, current injection
alter @vjc2[acmag] = 0
alter @ijc2[acmag] = 1
ac dec 40 10 1g
let irq2 = i(vjc2)
let tiq2 = irq2 / (1 - irq2)

* combined loop gains, in the last plot
let td1 = (ac1.tvd1 * ac2.tid1 - 1) / (ac1.tvd1 + ac2.tid1 + 2)
let td2 = (ac1.tvd2 * ac2.tid2 - 1) / (ac1.tvd2 + ac2.tid2 + 2)
let tc1 = (ac4.tvc1 * ac3.tic1 - 1) / (ac4.tvc1 + ac3.tic1 + 2)
let tc2 = (ac4.tvc2 * ac3.tic2 - 1) / (ac4.tvc2 + ac3.tic2 + 2)
let tq2 = (ac5.tvq2 * tiq2 - 1) / (ac5.tvq2 + tiq2 + 2)

* loop gains for the datasheet's plot
wrdata loop_gain.txt td1 td2 tc1 tc2 tq2

* crossover and margin of each loop
foreach name td1 td2 tc1 tc2 tq2
  let mag = db($name)
  let phase = 180 / pi * cph($name)
  let phase = phase - 360 * floor((phase[0] + 180) / 360)
  meas ac crossing when mag = 0 fall = 1
  meas ac phase_at find phase at = crossing
  let pm_$name = 180 + phase_at
  let fc_$name = crossing
end

let pm_dm_deg = min(pm_td1, pm_td2)
let pm_cm_deg = min(pm_tc1, pm_tc2)
let a0_db = ac1.a0_db
let fc_dm1_hz = fc_td1
let fc_dm2_hz = fc_td2
let fc_cm1_hz = fc_tc1
let fc_cm2_hz = fc_tc2
let pm_dm1_deg = pm_td1
let pm_dm2_deg = pm_td2
let pm_cm1_deg = pm_tc1
let pm_cm2_deg = pm_tc2
let tau_dm2_ns = 1e9 / (2 * pi * fc_td2)
let pm_ccm_deg = pm_tq2
let fc_ccm_hz = fc_tq2
let a0_ccm_db = db(tq2[0])
print pm_dm_deg pm_cm_deg pm_ccm_deg a0_db
print pm_dm1_deg pm_dm2_deg pm_cm1_deg pm_cm2_deg
print fc_dm1_hz fc_dm2_hz fc_cm1_hz fc_cm2_hz tau_dm2_ns
print fc_ccm_hz a0_ccm_db
.endc
.end
