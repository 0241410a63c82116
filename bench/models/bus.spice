* split clock bus, one line per phase and bus
* bus_b takes the lengths of its delay and slew resistors; a trim sets their
* bodies with alter @r.<instance>.xrdelay.rbody[resistance] and .xrslew.

.subckt bus_b in out vdd vss ldelay=6.3 lslew=9.55

* input buffer, so the line does not load the clock driver
xnb1 b1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1 b1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay section, about 250 ps of rc at nominal
xrdelay b2 rc vss sky130_fd_pr__res_high_po w=0.35 l={ldelay}
xcdelay rc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xnr1 r1 rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr1 r1 rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr2 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slew section, the wide inverter keeps its own resistance small against the line's
xns1 s1 r2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps1 s1 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xps2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrslew s2 out vss sky130_fd_pr__res_high_po w=2.85 l={lslew}
xcslew out vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

.ends bus_b

* nominal line, bus a
.subckt bus_a in out vdd vss
xline in out vdd vss bus_b
.ends bus_a
