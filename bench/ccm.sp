daric ccm: common-mode step of the sense nodes and offset with unequal pads

.include ../design/daric_top.spice
.include ../design/daric_fe.spice
.include ../design/wireload.spice
.include ../design/ota.spice
.include ../design/ccm.spice
.include ../design/cmfb.spice
.include ../design/core.spice
.include ../design/phase1_load.spice
.include ../design/lsc_drv.spice
.include ../design/clkgen.spice
.include ../design/tinj.spice
.include models/sensor.spice
.include models/nextstage.spice
.include models/environment.spice

* three settling conversions, then 0 and +3 fF
vten ten_s 0 0
xbuf_en ten_s 0 0 vdd vdd tst_en sky130_fd_sc_hd__buf_2
xbuf_pol ten_s 0 0 vdd vdd tst_pol sky130_fd_sc_hd__buf_2
vdc dc 0 pwl(0 0 50.9u 0 51u 3)
xsensor mass inp inn dc sensor

xdut inp inn mass outp outn smp vref vcm ibias mclk tst_en tst_pol vdd 0 daric_top
xnext outp outn smp vcm vdd 0 nextstage

.option method=gear
.save v(outp) v(outn) v(smp) v(vhalf) v(inp) v(inn) v(xdut.ph1na_c) v(xdut.xfe.cmdset)
.control
set num_threads=1

* The second run has the pads at 1.1 and 0.9 pF and stops after its zero-input conversion.
echo "daric_record_begin ccm 9"
echo "daric_cm_begin ccm 9"
let run = 0
let index = 0
while run < 2
  if run = 0
    tran 10n 60.2u 0 50n
    let count = 5
  else
    alter @c.xsensor.cpp[capacitance] = 1.1p
    alter @c.xsensor.cpn[capacitance] = 0.9p
    tran 10n 50.2u 0 50n
    let count = 4
  end
  let vod = v(outp) - v(outn)

  * The reference is read 3 ns before ph1na falls at the core, because time points near that
  * edge can be 2 ns apart and the T switch's release step lands between them.
  let k = 0
  while k < count
    let td = 19.5e-6 + k * 10e-6
    let tdref = 14.5e-6 + k * 10e-6
    unlet vk trelease pbefore nbefore pafter nafter
    meas tran vk find vod when v(smp)=v(vhalf) fall=1 td=$&td
    meas tran pafter find v(inp) when v(smp)=v(vhalf) fall=1 td=$&td
    meas tran nafter find v(inn) when v(smp)=v(vhalf) fall=1 td=$&td
    meas tran trelease when v(xdut.ph1na_c)=v(vhalf) fall=1 td=$&tdref
    let tref = trelease - 3e-9
    meas tran pbefore find v(inp) at=$&tref
    meas tran nbefore find v(inn) at=$&tref
    let mv = vk * 1000
    let cm = (pbefore + nbefore) * 500
    let step = (pafter + nafter - pbefore - nbefore) * 500

    if run = 0 & k < 3
      echo "daric_record ccm $&index settle 0 $&mv"
    end
    if run = 0 & k = 3
      echo "daric_record ccm $&index zero 0 $&mv"
      meas tran cmdset_v find v(xdut.xfe.cmdset) when v(smp)=v(vhalf) fall=1 td=$&td
    end
    if run = 0 & k = 4
      echo "daric_record ccm $&index step 3 $&mv"
    end
    if run = 1 & k < 3
      echo "daric_record ccm $&index pad_settle 0 $&mv"
    end
    if run = 1 & k = 3
      echo "daric_record ccm $&index pad_zero 0 $&mv"
    end
    echo "daric_cm ccm $&index $&cm $&step"
    let index = index + 1
    let k = k + 1
  end
  let run = run + 1
end
echo "daric_record_end ccm"
echo "daric_cm_end ccm"
.endc
.end
