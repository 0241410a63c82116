* local slew-rate controlling switch driver, four inverters
* wn and wp size the last stage. The default serves a single small switch;
* the centre driver of the T switches takes wn=8 wp=16.

.subckt lsc_drv in out outb vdd vss wn=1 wp=2

* first stage, minimum so the bus sees about 2 fF
xn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* second stage, half the last one
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w={max(wn/2,0.42)} l=0.15 ad={max(wn/2,0.42)*0.29} as={max(wn/2,0.42)*0.29} pd={2*(max(wn/2,0.42)+0.29)} ps={2*(max(wn/2,0.42)+0.29)}
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w={max(wp/2,0.84)} l=0.15 ad={max(wp/2,0.84)*0.29} as={max(wp/2,0.84)*0.29} pd={2*(max(wp/2,0.84)+0.29)} ps={2*(max(wp/2,0.84)+0.29)}

* third stage drives the pmos gates, twice the nmos gate load, plus the last stage
xn3 outb s2 vss vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
xp3 outb s2 vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)}

* last stage drives the nmos gates
xn4 out outb vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp4 out outb vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}

.ends lsc_drv
