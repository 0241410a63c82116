* supply, references, bias and master clock as the chip's integrator provides them
* supply and references ramp together over 5 us
vvdd vdd 0 pwl(0 0 5u {vdd})
vref_src vref_s 0 pwl(0 0 5u 0.9)
rref vref_s vref 100
cref vref 0 100p
vcm_src vcm_s 0 pwl(0 0 5u 0.9)
rcm vcm_s vcm 100
ccm vcm 0 100p
iib vdd ibias 5u

* mid-supply reference for edge measurements
rhalf1 vdd vhalf 100k
rhalf2 vhalf 0 100k

* master clock: first phase 1 at 10 us, then 100 kHz
vmclk mclk_s 0 pulse(0 {vdd} 10u 1n 1n 4.999u 10u)
rmclk mclk_s mclk 1k
