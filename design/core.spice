.subckt core inp inn mass outp outn vcm vref cmdset ph1n2a ph1na ph1a ph2a ph1n2b ph1nb ph1b ph2b vdd vss

* T switches of both halves open on one edge
xdt ph1na tclose tcloseb vdd vss lsc_drv wn=8 wp=16

* + half, bus a
xcap pp xp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 ; 240 fF unit
xcbp xp inp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccp1 xp vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 ; Cc = 6 units, Ci = 30 fF
xccp2 xp vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccp3 xp vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccp4 xp vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccp5 xp vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccp6 xp vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccmp1 cmd inp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; 0.5 pF in two 250 fF plates, cancels the sensor's common charge
xccmp2 cmd inp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 ; two plates a side for the common-centroid quad

* T switch, closed in Phi1
* pmos alone on the sense node, where an nmos drain leaks 9.5 pA at ff_hot. it is drawn as two
* fingers around one shared drain because a field edge on the sense node leaks 10 pA at ff_hot.
* The pmos wells sit on vcm, where the held middle node rests in phase 2. On the middle node the
* falling gates pulled the well to 0.15 V through the gate-to-well capacitance at phase-1 start.
xptp1 inp tcloseb mp vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=41.16 ps=81.16
xntp2 mp tclose outn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 3 kohm at ss_cold, like the pmos alone
xptp2 mp tcloseb outn vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnmp mp tcloseb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the middle node, no speed needed
xpmp mp tclose vcm vcm sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P and X to vcm
xdpxp ph1n2a pxa pxab vdd vss lsc_drv
xnpvp pp pxa vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small for low charge injection, 90 ns at ss_cold
xppvp pp pxab vcm vcm sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxvp xp pxa vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxvp xp pxab vcm vcm sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P to the opposite output in Phi2
xdpop ph2a poa poab vdd vss lsc_drv
xnpop pp poa outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pole with Ca far above the Phi2 loop bandwidth
xppop pp poab outn pp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; nwell on P, which sits at the output level while closed

* - half, bus b
xcan pn xn sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcbn xn inn sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccn1 xn vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccn2 xn vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccn3 xn vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccn4 xn vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccn5 xn vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccn6 xn vcm sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xccmn1 cmd inn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xccmn2 cmd inn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* T switch, closed in Phi1
xptn1 inn tcloseb mn vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=41.16 ps=81.16
xntn2 mn tclose outp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xptn2 mn tcloseb outp vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnmn mn tcloseb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmn mn tclose vcm vcm sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P and X to vcm
xdpxn ph1n2b pxb pxbb vdd vss lsc_drv
xnpvn pn pxb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppvn pn pxbb vcm vcm sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxvn xn pxb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxvn xn pxbb vcm vcm sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P to the opposite output in Phi2
xdpon ph2b pob pobb vdd vss lsc_drv
xnpon pn pob outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppon pn pobb outp pn sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sensor common electrode
xdm1 ph1a ms1 ms1b vdd vss lsc_drv
xnms mass ms1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 pF to ground in a few ns
xdm2 ph2a ms2 ms2b vdd vss lsc_drv wn=2 wp=4
xnmr mass ms2 vref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 11 kohm at ss_cold with the tied pmos
xpmr mass ms2b vref vref sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; nwell on vref

* CCM common plate
* cmd starts phase 2 from vdd and falls to cmdset, the level that the common-mode charge loop
* sets, so that its step (0.64 to 1.24 V) lies within the loop amplifier's output range.
xdc1 ph1b cm1 cm1b vdd vss lsc_drv wn=2 wp=4
xpcr cmd cm1b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; l=0.25 so its leakage at ff_hot does not load the loop in phase 2
xdc2 ph2b cm2 cm2b vdd vss lsc_drv wn=2 wp=4
xncs cmd cm2 cmdset vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; inside the loop, pole with 1 pF far above its crossover
xpcs cmd cm2b cmdset cmd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; nwell on cmd, which is at or above cmdset
* Both gates take l=0.25, because at ff_hot an l=0.15 gate leaks microamps from cmd at vdd into
* cmdset while the loop amplifier autozeroes, which moves its trip point by tens of mV.

.ends core
