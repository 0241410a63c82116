* folded-cascode fully differential ota, nmos input pair

.subckt ota inp inn outp outn cmfb cmref ibias ibclk ibccm tail vdd vss

* reference diode, 4/1 unit at 5 uA, long for ratio accuracy
xnref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* tail 30 uA, saturated at 0.1 V, the least left below the pair
xntail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=6 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* one unit each for the two pmos bias branches
xnbp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xnbpc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* clock generator bias, 2.5 uA sunk
xnclk ibclk ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* common-mode charge loop bias, 2.5 uA sunk
xnccm ibccm ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* pmos reference, one unit of the sources, cascoded so it sees the sources' drain voltage
xpbp pbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* half a cascode at half its current
xpbpc vbp vbpc pbp vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* wide-swing cascode bias, weak diode leaves about 0.25 V across the sources
xpbcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad={1.6*0.29} as={1.6*0.29} pd={2*(1.6+0.29)} ps={2*(1.6+0.29)}

* 5 uA source and cascode, copies of the reference
xpbn pbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xpbnc vbnc vbpc pbn vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* nmos cascode bias, weak diode leaves about 0.25 V across the sinks
xnbnd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}

* 5 uA for cmref
xpbr pbr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xpbrc cmref vbpc pbr vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* half an output cascode at half its current
xnrc cmref vbnc nrs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* cmref diode, one sink half at its own current and drain voltage
xnr nrs cmref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* input pair, 15 uA each near weak inversion, gm/id about 20
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
* matched half, its own instance
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}

* pmos sources, 25 uA each, long for output resistance at 0.25 V of drain
xpsn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=5 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* matched half
xpsp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=5 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* pmos cascodes, 10 uA each, 0.1 V saturation and l=1 for gm*ro near 300
xpcn outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* matched half
xpcp outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* nmos cascodes, 10 uA each, l=1 for gm*ro near 150
xncn outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* matched half
xncp outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* nmos sinks, 5 uA each and l=2 for output resistance. Half of each sink sits on cmfb, which
* bounds the common-mode loop gain and keeps the cmfb node near cmref.
xnsnf sinkn cmref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xnsnc sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xnspf sinkp cmref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xnspc sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

.ends ota
