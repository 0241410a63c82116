daric leakage: open T switch into the sense node, core held in phase 2

.include ../design/lsc_drv.spice
.include ../design/core.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.9
vref vref 0 0.9
vcmdset cmdset 0 0.9
vhi hi 0 {vdd}

* sense nodes at the virtual ground, outputs at the ends of the swing
vsp inp 0 0.9
vsn inn 0 0.9
vop outp 0 1.125
von outn 0 0.675
xcore inp inn mass outp outn vcm vref cmdset 0 0 0 hi 0 0 0 hi vdd 0 core

.control
set num_threads=1
let worst = 0
* 0.9275 V bounds the sense node's level in phase 2, where the common-mode charge loop holds it at
* the output common mode of phase 1, up to about 20 mV above vcm
foreach sense 0.9 0.9275
  foreach swing 0.225 -0.225
    alter vsp dc = $sense
    alter vsn dc = $sense
    alter vop dc = 0.9 + $swing
    alter von dc = 0.9 - $swing
    op
    let worst = max(worst, max(abs(i(vsp)), abs(i(vsn))))
  end
end
let leak_pa = worst * 1e12
echo "leak_pa = $&leak_pa"
.endc
.end
