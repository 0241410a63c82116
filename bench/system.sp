daric system: supply ramp, start-up, test charges and the stepped half-bridge

.include ../design/daric_top.spice
.include ../design/daric_fe.spice
.include ../design/wireload.spice
.include ../design/ota.spice
.include ../design/cmfb.spice
.include ../design/core.spice
.include ../design/phase1_load.spice
.include ../design/lsc_drv.spice
.include ../design/clkgen.spice
.include ../design/tinj.spice
.include models/sensor.spice
.include models/nextstage.spice

.include models/environment.spice

* test charge: +1 fF in conversions 5 and 6, -1 fF in 7 and 8, set 1 us into phase 1
vten ten_s 0 pwl(0 0 61u 0 61.1u {vdd} 101u {vdd} 101.1u 0)
vtpol tpol_s 0 pwl(0 0 81u 0 81.1u {vdd} 101u {vdd} 101.1u 0)
xbuf_en ten_s 0 0 vdd vdd tst_en sky130_fd_sc_hd__buf_2
xbuf_pol tpol_s 0 0 vdd vdd tst_pol sky130_fd_sc_hd__buf_2

* half-bridge: 12 fF through start-up, so that an unsettled output shows, zero for the test charges,
* then -15 to +15 fF in 3 fF steps from conversion 9, each set 1 us into phase 1
vdc dc 0 pwl(0 12 60.9u 12 61u 0 100.9u 0 101u -15 110.9u -15 111u -12 120.9u -12 121u -9 130.9u -9 131u -6
+ 140.9u -6 141u -3 150.9u -3 151u 0 160.9u 0 161u 3 170.9u 3 171u 6 180.9u 6 181u 9
+ 190.9u 9 191u 12 200.9u 12 201u 15)
xsensor mass inp inn dc sensor

xdut inp inn mass outp outn smp vref vcm ibias mclk tst_en tst_pol vdd 0 daric_top
xnext outp outn smp vcm vdd 0 nextstage

.option method=gear
.save v(outp) v(outn) v(smp) v(vhalf) i(vvdd)
.control
set num_threads=1
tran 10n 210.2u 0 50n
let vod = v(outp) - v(outn)

* each conversion is read where smp falls, when the next stage takes its sample
echo "daric_record_begin system 20"
let k = 0
while k < 20
  let td = 19.5e-6 + k * 10e-6
  unlet vk
  meas tran vk find vod when v(smp)=v(vhalf) fall=1 td=$&td
  let mv = vk * 1000
  if k < 5
    echo "daric_record system $&k startup 12 $&mv"
  end
  if k >= 5 & k < 7
    echo "daric_record system $&k test 1 $&mv"
  end
  if k >= 7 & k < 9
    echo "daric_record system $&k test -1 $&mv"
  end
  if k >= 9
    let input = -15 + 3 * (k - 9)
    echo "daric_record system $&k step $&input $&mv"
  end
  let k = k + 1
end
echo "daric_record_end system"

meas tran iavg avg i(vvdd) from=190u to=210u
let idd = -iavg * 1e6
echo "idd_ua = $&idd"
.endc
.end
