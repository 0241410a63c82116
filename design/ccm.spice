* common-mode charge loop: holds the sense nodes' phase-2 common mode at its value just before
* the T switches open, by setting the level that cmd falls to in phase 2

.subckt ccm tail cmdset ibias ph1n2 smp vdd vss

* bias, 2.5 uA a branch, at the current densities of the ota's own bias
xpref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} ; 2.5 uA sunk by the ota's mirror
xpbn vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xnbnd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)} ; weak diode, about 0.25 V across the amplifier's input device
xnbp vbpc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.8 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xpbpd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad={0.8*0.29} as={0.8*0.29} pd={2*(0.8+0.29)} ps={2*(0.8+0.29)} ; weak diode, about 0.25 V across the load source

* cascoded common-source amplifier, gain about 11000, so that the integrator's leak stays far
* below the row
xnamp nc amp vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xncas cmdset vbnc nc vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xpld pl ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xpcas cmdset vbpc pl vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* sampling and integrating capacitors
* The tail of the ota's input pair follows the sense nodes' common mode, so the loop reads it
* without a device on the sense nodes. c1 / c2 sets the loop gain within phase 2 near 35. Charge
* q that a switch leaves on amp or hold moves the settled common mode by q / c1, so c1 is large.
xc1a tail amp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 ; eight Ci unit plates, 1.92 pF
xc1b tail amp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xc1c tail amp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xc1d tail amp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xc1e tail amp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xc1f tail amp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xc1g tail amp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xc1h tail amp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xc2 amp hold sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; 9 fF, holds the loop's state between phases 2

* cmd meets cmdset from vdd at Phi2. About 3.2 pF here, four times what cmd sees through the
* CCM plates, takes that charge at once and lands cmd near its phase-2 level, where the
* amplifier's output alone would leave the sense nodes 0.2 V high for a few hundred ns. It also
* steers the integrate switch's charge away from hold.
xpbig vss cmdset vss vss sky130_fd_pr__pfet_01v8 w=20 l=19 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)} ; accumulation capacitor, full oxide capacitance over the whole range of cmdset

* autozero until Phi1n2 falls, which stores the amplifier's offset and the reference common mode
* on c1 in one step. nmos alone, because amp sits near 0.65 V where a pmos would add only its
* overlap charge. The half-size dummy takes back its channel charge and is driven through one more
* inverter, so that it turns on only after the switch is off. A kick on amp reaches the sense
* nodes through c1 and the ota's tail while the T switches are still closed.
xdaz ph1n2 az azb vdd vss lsc_drv
xnaz amp az cmdset vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)} ; l=0.3 keeps its leakage onto amp at ff_hot far below a pA
xnazi azd az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xpazi azd az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xndz amp azd amp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}

* integrate while smp is high, within phase 2 with cmd on cmdset in the core. smp falls where the
* next stage samples, 10 ns before Phi2, so the state is taken before the cmd gate's own charge
* moves the sense nodes as phase 2 ends.
xdin smp int intb vdd vss lsc_drv
xnint hold int cmdset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xpint hold intb cmdset vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad={2.5*0.29} as={2.5*0.29} pd={2*(2.5+0.29)} ps={2*(2.5+0.29)} ; wider than the nmos, so that their charges cancel near 0.9 V

* hold dummy
* Once the integrate switch is off, the rest of its gate swings reach hold through the overlap of
* both devices, and how much of each swing is left depends on the level at which they open.
* cmdset spans 0.36 to 1.33 V over supply, MIM corner and rest capacitance, and the settled step
* rose to 0.45 mV at the top of that range. The dummy turns on one inverter after the pmos
* switch's gate and takes back channel charge only where a pmos conducts, at the top of the range.
xnintbd intbd intb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xpintbd intbd intb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xphd hold intbd hold vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)} ; step within 0.29 mV over that range, against 0.45 mV without it

.ends ccm
