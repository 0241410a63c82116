* 5 pF on each output in phase 1 only, for the margin of the unity loop through the T switch.
* It stays a schematic beside the drawn core.
.subckt phase1_load outp outn vcm ph1a ph1b vdd vss

* + half output, bus a
xdla ph1a lda ldab vdd vss lsc_drv wn=4 wp=8
xnla outn lda lon vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; well below the T switch's 2.3 pF pole
xpla outn ldab lon lon sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; nwell on the capacitor side
xcla lon vcm sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 ; 5 pF

* - half output, bus b
xdlb ph1b ldb ldbb vdd vss lsc_drv wn=4 wp=8
xnlb outp ldb lop vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplb outp ldbb lop lop sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xclb lop vcm sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.ends phase1_load
