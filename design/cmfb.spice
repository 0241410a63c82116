* switched-capacitor common-mode feedback

.subckt cmfb outp outn vcm cmref cmfb ph1a ph2a vdd vss

* sense capacitors, 102 fF each, so 0.2 fC of net switch charge moves the output common mode by 1 mV
xcsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* refresh capacitors, equal to the sense ones so the error halves every period
xcrp rpt rpb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrn rnt rnb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* minimum transmission gates, nwell at vdd. Against 100 fF they settle in well under a phase even at
* ss_cold, and their small channel charge keeps the injected step on cmfb small.

* phase 1, refresh capacitors across the sense capacitors
xd1 ph1a d1 d1b vdd vss lsc_drv
xn1 outp d1 rpt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp1 outp d1b rpt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xd2 ph1a d2 d2b vdd vss lsc_drv
xn2 cmfb d2 rpb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp2 cmfb d2b rpb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xd3 ph1a d3 d3b vdd vss lsc_drv
xn3 outn d3 rnt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp3 outn d3b rnt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xd4 ph1a d4 d4b vdd vss lsc_drv
xn4 cmfb d4 rnb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp4 cmfb d4b rnb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* phase 2, refresh capacitors sample vcm against cmref
xd5 ph2a d5 d5b vdd vss lsc_drv
xn5 vcm d5 rpt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp5 vcm d5b rpt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xd6 ph2a d6 d6b vdd vss lsc_drv
xn6 cmref d6 rpb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp6 cmref d6b rpb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xd7 ph2a d7 d7b vdd vss lsc_drv
xn7 vcm d7 rnt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp7 vcm d7b rnt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
xd8 ph2a d8 d8b vdd vss lsc_drv
xn8 cmref d8 rnb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp8 cmref d8b rnb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

.ends cmfb
