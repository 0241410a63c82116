nested clock generator with loaded lsc drivers on bus a

.include ../design/clkgen.spice
.include ../design/lsc_drv.spice

* supplies, clkgen on its own source for its current
vclk vclk 0 pwl 0 0 1u {vdd}
vdd vdd 0 pwl 0 0 1u {vdd}
vcm vcm 0 0.9
bhalf half 0 v = v(vdd) / 2

* bias sink and master clock, first phase 2 from 1.5 to 6.5 us
ibias ibias 0 2.5u
vmclk mclk_src 0 pulse {vdd} 0 1.5u 1n 1n 5u 10u
rmclk mclk_src mclk 1k

xclk mclk ibias ph1n2a ph1na ph1a ph2a ph1n2b ph1nb ph1b ph2b smp vclk 0 clkgen

* bus a lines and their drivers
xca1 ph1n2a 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xca2 ph1na 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xca3 ph1a 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xca4 ph2a 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xd1n2 ph1n2a g1n2 g1n2b vdd 0 lsc_drv
xd1n ph1na g1n g1nb vdd 0 lsc_drv wn=8 wp=16
xd1 ph1a g1 g1b vdd 0 lsc_drv
xd2 ph2a g2 g2b vdd 0 lsc_drv

* bus b lines, not measured
xcb1 ph1n2b 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb2 ph1nb 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb3 ph1b 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb4 ph2b 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xe1n2 ph1n2b e1n2 e1n2b vdd 0 lsc_drv
xe1n ph1nb e1n e1nb vdd 0 lsc_drv
xe1 ph1b e1 e1b vdd 0 lsc_drv
xe2 ph2b e2 e2b vdd 0 lsc_drv

* next stage strobe load, two tgs
xsn1 vcm smp vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 vcm smp vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the common-mode charge loop's integrate driver at the end of its 48 fF line
xcsmp smp 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xdsmp smp gs gsb vdd 0 lsc_drv

* switch gate loads as in the core
* p and x to vcm, two tgs
xt1n2n1 vcm g1n2 vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n2p1 vcm g1n2b vcm vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1n2n2 vcm g1n2 vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n2p2 vcm g1n2b vcm vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* t switches of both halves, four tgs on the centre driver
xt1nn1 vcm g1n vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1np1 vcm g1nb vcm vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt1nn2 vcm g1n vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1np2 vcm g1nb vcm vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt1nn3 vcm g1n vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1np3 vcm g1nb vcm vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xt1nn4 vcm g1n vcm 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt1np4 vcm g1nb vcm vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* mass to vss and the phase 1 load switch
xt1n1 vcm g1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1n2 vcm g1 vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1p2 vcm g1b vcm vcm sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* p to outn and mass to vref, two tgs
xt2n1 vcm g2 vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2p1 vcm g2b vcm vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2n2 vcm g2 vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2p2 vcm g2b vcm vcm sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The edges lie within 50 ns of each mclk edge. Sources that drive nothing put a time point
* every 0.1 ns into a 100 ns window after each, and the largest step is 20 ns elsewhere.
vfine1 fine1 0 pulse(0 1 1.5u 0.1n 0.1n 0.1n 0.4n 250)
rfine1 fine1 0 1meg
vfine2 fine2 0 pulse(0 1 6.5u 0.1n 0.1n 0.1n 0.4n 250)
rfine2 fine2 0 1meg

.tran 0.1n 7u 0 20n
.save v(g1n2) v(g1n) v(g1) v(g2) v(smp) v(half)
.option num_threads=1

.control
set num_threads=1
run

* release at the mclk fall
meas tran t_1n2 when v(g1n2)=v(half) fall=1 td=1.4u
meas tran t_1n when v(g1n)=v(half) fall=1 td=1.4u
meas tran t_1 when v(g1)=v(half) fall=1 td=1.4u
meas tran t_2r when v(g2)=v(half) rise=1 td=1.4u

* return at the mclk rise
meas tran t_smp when v(smp)=v(half) fall=1 td=6.4u
meas tran t_2f when v(g2)=v(half) fall=1 td=6.4u
meas tran t_1nr when v(g1n)=v(half) rise=1 td=6.4u

let step_n2_n_ns = (t_1n - t_1n2) * 1e9
let step_n_1_ns = (t_1 - t_1n) * 1e9
let step_1_2_ns = (t_2r - t_1) * 1e9
let nest_step_ns = min(vecmin(step_n2_n_ns), min(vecmin(step_n_1_ns), vecmin(step_1_2_ns)))
let gap_2_1_ns = (t_1nr - t_2f) * 1e9
let smp_lead_ns = (t_2f - t_smp) * 1e9
print nest_step_ns step_n2_n_ns step_n_1_ns step_1_2_ns gap_2_1_ns smp_lead_ns
.endc
.end
