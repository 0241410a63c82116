.subckt clkgen mclk ibias ph1n2a ph1na ph1a ph2a ph1n2b ph1nb ph1b ph2b smp vdd vss

* bias
xpbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long channel, mirror reference
xpmirror vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy into the nmos diode
xnbias vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel, starving reference
xcbp ibias vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the gate against kick from the starved stages
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same for vbn

* master clock input
xnin1 mb mclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the 1 kohm source
xpin1 mb mclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, light load on the 1 kohm source
xnin2 t0 mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives stage 1 and three gates
xpin2 t0 mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives stage 1 and three gates

* delay stage 1
* The timing capacitors go to vss, so that the supply ramp finds every tap high and the
* phases start in phase 1 with ph2 low, whatever the bias is doing.
xps1 sp1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA, same as the diode
xpw1 d1 t0 sp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only, small to keep charge sharing low
xnw1 d1 t0 sn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only, small to keep charge sharing low
xns1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, same as the nmos diode
xcd1 d1 vss sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64 $ 10 ns with 2.5 uA to mid-supply
xnr1 t1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, short crossbar pulse on the slow ramp
xpr1 t1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, short crossbar pulse on the slow ramp

* delay stage 2
xps2 sp2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA, same as the diode
xpw2 d2 t1 sp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only, small to keep charge sharing low
xnw2 d2 t1 sn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only, small to keep charge sharing low
xns2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, same as the nmos diode
xcd2 d2 vss sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64 $ 10 ns with 2.5 uA to mid-supply
xnr2 t2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, short crossbar pulse on the slow ramp
xpr2 t2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, short crossbar pulse on the slow ramp

* delay stage 3
xps3 sp3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA, same as the diode
xpw3 d3 t2 sp3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only, small to keep charge sharing low
xnw3 d3 t2 sn3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch only, small to keep charge sharing low
xns3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, same as the nmos diode
xcd3 d3 vss sky130_fd_pr__cap_mim_m3_1 w=3.64 l=3.64 $ 10 ns with 2.5 uA to mid-supply
xnr3 t3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, short crossbar pulse on the slow ramp
xpr3 t3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, short crossbar pulse on the slow ramp

* phase logic
* Every phase 1 gate takes t2 and the ph2 gate takes t2 too, so the two families cannot
* overlap even if a delay stage is stuck.
xng1n2a q1n2 t0 g1n2_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, double width
xng1n2b g1n2_m t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, double width
xpg1n2a q1n2 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xpg1n2b q1n2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xng1na q1n t1 g1n_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, double width
xng1nb g1n_m t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, double width
xpg1na q1n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xpg1nb q1n t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xng1a q1 t2 g1_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, double width
xng1b g1_m vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, double width
xpg1a q1 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xpg1b q1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xnh1n2 p1n2 q1n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two bus drivers
xph1n2 p1n2 q1n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two bus drivers
xnh1n p1n q1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two bus drivers
xph1n p1n q1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two bus drivers
xnh1 p1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two bus drivers
xph1 p1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two bus drivers
xpg20 g2_m0 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pmos stack, wide for a rise like the nand
xpg21 g2_m1 t2 g2_m0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pmos stack, wide for a rise like the nand
xpg22 q2 t3 g2_m1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pmos stack, wide for a rise like the nand
xng20 q2 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xng21 q2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xng22 q2 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnh2a q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer, light load on the nor
xph2a q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ buffer, light load on the nor
xnh2b p2 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two bus drivers
xph2b p2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two bus drivers
xpgs0 gs_m0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pmos stack, wide for a rise like the nand
xpgs1 qs t3 gs_m0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pmos stack, wide for a rise like the nand
xngs0 qs t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xngs1 qs t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnhsa qsb qs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer, light load on the nor
xphsa qsb qs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ buffer, light load on the nor
xnhsb ps qsb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the strobe driver
xphsb ps qsb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the strobe driver

* bus drivers
xnph1n2a1 ph1n2a_i p1n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4 to the last stage
xpph1n2a1 ph1n2a_i p1n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4 to the last stage
xnph1n2a2 ph1n2a ph1n2a_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns edge into 0.3 pF
xpph1n2a2 ph1n2a ph1n2a_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns edge into 0.3 pF
xnph1n2b1 ph1n2b_i p1n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4 to the last stage
xpph1n2b1 ph1n2b_i p1n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4 to the last stage
xnph1n2b2 ph1n2b ph1n2b_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns edge into 0.3 pF
xpph1n2b2 ph1n2b ph1n2b_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns edge into 0.3 pF
xnph1na1 ph1na_i p1n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4 to the last stage
xpph1na1 ph1na_i p1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4 to the last stage
xnph1na2 ph1na ph1na_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns edge into 0.3 pF
xpph1na2 ph1na ph1na_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns edge into 0.3 pF
xnph1nb1 ph1nb_i p1n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4 to the last stage
xpph1nb1 ph1nb_i p1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4 to the last stage
xnph1nb2 ph1nb ph1nb_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns edge into 0.3 pF
xpph1nb2 ph1nb ph1nb_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns edge into 0.3 pF
xnph1a1 ph1a_i p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4 to the last stage
xpph1a1 ph1a_i p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4 to the last stage
xnph1a2 ph1a ph1a_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns edge into 0.3 pF
xpph1a2 ph1a ph1a_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns edge into 0.3 pF
xnph1b1 ph1b_i p1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4 to the last stage
xpph1b1 ph1b_i p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4 to the last stage
xnph1b2 ph1b ph1b_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns edge into 0.3 pF
xpph1b2 ph1b ph1b_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns edge into 0.3 pF
xnph2a1 ph2a_i p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4 to the last stage
xpph2a1 ph2a_i p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4 to the last stage
xnph2a2 ph2a ph2a_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns edge into 0.3 pF
xpph2a2 ph2a ph2a_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns edge into 0.3 pF
xnph2b1 ph2b_i p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4 to the last stage
xpph2b1 ph2b_i p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4 to the last stage
xnph2b2 ph2b ph2b_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 ns edge into 0.3 pF
xpph2b2 ph2b ph2b_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 ns edge into 0.3 pF

* sample strobe
xnsmp1 smp_i ps vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4 to the last stage
xpsmp1 smp_i ps vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4 to the last stage
xnsmp2 smp smp_i vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two next-stage tgs and their wire
xpsmp2 smp smp_i vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two next-stage tgs and their wire

.ends clkgen
