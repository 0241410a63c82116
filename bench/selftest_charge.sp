daric selftest charge: one test step into a sense node held at 0.9 V, the injector and three earlier test capacitors

.include ../design/lsc_drv.spice
.include ../design/tinj.spice

* 20 res_high_po units from vref, taps at 19/20, 2/20 and 1/20, as in tinj
.subckt ladder vref t19 t2 t1 vss
xru0 vref t19 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru1 t19 d2 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru2 d2 d3 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru3 d3 d4 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru4 d4 d5 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru5 d5 d6 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru6 d6 d7 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru7 d7 d8 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru8 d8 d9 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru9 d9 d10 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru10 d10 d11 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru11 d11 d12 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru12 d12 d13 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru13 d13 d14 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru14 d14 d15 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru15 d15 d16 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru16 d16 d17 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru17 d17 t2 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru18 t2 t1 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru19 t1 vss vss sky130_fd_pr__res_high_po w=0.69 l=12
.ends ladder

* T network of Ci units that tinj held before its single plate, + side only and always selected.
* The side selection is left out, so the plate's drivers take ph1 and ph2 directly.
.subckt tee sense vref ph1n2 ph1 ph2 vdd vss
xdiv vref tap unused2 unused1 vss ladder
xca bot mid sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 ; Ca, one unit
xcb mid sense sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 ; Cb, one unit
xcc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 ; Cc, ten units
xcc2 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcc3 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcc4 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcc5 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcc6 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcc7 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcc8 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcc9 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
xcc10 mid vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* middle node to vss through phase 1, released with Phi1n2
xdm ph1n2 mr mrb vdd vss lsc_drv
xnm mid mr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate on vref in phase 1 and on the tap in phase 2
xdr ph1 sr srb vdd vss lsc_drv
xnr bot sr vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr bot srb vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdt ph2 st stb vdd vss lsc_drv
xnt bot st tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt bot stb tap tap sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tee

* bottom plate for the MOS test capacitors, 2/20 of vref in phase 1 and 1/20 in phase 2, so
* that the pfet's well stays 0.8 V under its gate and in accumulation
.subckt lowstep vref ph1 ph2 bot vdd vss
xdiv vref unused19 t2 t1 vss ladder

* an nfet alone passes 90 mV
xdr ph1 sr srb vdd vss lsc_drv
xnr bot sr t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt ph2 st stb vdd vss lsc_drv
xnt bot st t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lowstep

* pfet in accumulation, gate on the sense node and well on the stepped plate
.subckt mosct sense vref ph1 ph2 vdd vss
xstep vref ph1 ph2 bot vdd vss lowstep
xmos bot sense bot bot sky130_fd_pr__pfet_01v8 w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78 ; 20 fF at 7.8 fF/um2 in accumulation
.ends mosct

* the same pfet beside the smallest MIM plate
.subckt blendct sense vref ph1 ph2 vdd vss
xstep vref ph1 ph2 bot vdd vss lowstep
xmos bot sense bot bot sky130_fd_pr__pfet_01v8 w=1.5 l=1.47 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 17.1 fF
xmim bot sense sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 2.6 fF, +31 % and -25 % over the cap corner
.ends blendct

vdd vdd 0 {vdd}
vref vref 0 0.9
vhi hi 0 {vdd}
vlo lo 0 0

* one release on both buses: Phi1n2, Phi1 20 ns later, then Phi2. The T switches would open
* with Phi1n at 2.01 us, where the count starts.
vph1n2 ph1n2 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
vph1 ph1 0 pwl(0 {vdd} 2.02u {vdd} 2.0202u 0)
vph2 ph2 0 pwl(0 0 2.03u 0 2.0302u {vdd} 6u {vdd} 6.0002u 0)

* l, tinj as designed, + side selected
vsl sl 0 0.9
vsln sln 0 0.9
xl sl sln vref hi hi ph1 ph2 ph1 ph2 vdd 0 tinj

* a, T network
vsa sa 0 0.9
xa sa vref ph1n2 ph1 ph2 vdd 0 tee

* b, accumulation pfet
vsb sb 0 0.9
xb sb vref ph1 ph2 vdd 0 mosct

* c, pfet and MIM plate
vsc sc 0 0.9
xc sc vref ph1 ph2 vdd 0 blendct

* copies held in phase 2 with their sense nodes driven, for the load that each puts on a sense
* node (the T network's middle node floats, as it does through phase 2)
vll ll 0 dc 0.9 ac 1
vlln lln 0 0.9
xll ll lln vref hi hi lo hi lo hi vdd 0 tinj
vla la 0 dc 0.9 ac 1
xla la vref lo lo hi vdd 0 tee
vlb lb 0 dc 0.9 ac 1
xlb lb vref lo hi vdd 0 mosct
vlc lc 0 dc 0.9 ac 1
xlc lc vref lo hi vdd 0 blendct

* charge meters. meas integ of the source currents read 4 to 7 times the step charge, so each
* current charges 10 fF, which ngspice integrates as it does the circuit.
fql ql 0 vsl 1
cql ql 0 10f
rql ql 0 1e14
fqa qa 0 vsa 1
cqa qa 0 10f
rqa qa 0 1e14
fqb qb 0 vsb 1
cqb qb 0 10f
rqb qb 0 1e14
fqc qc 0 vsc 1
cqc qc 0 10f
rqc qc 0 1e14

.option reltol=1e-4
.save v(ql) v(qa) v(qb) v(qc) i(vll) i(vla) i(vlb) i(vlc)
.control
set num_threads=1
tran 1n 6.2u 0 5n

* from the opening of the T switches to the end of phase 2
meas tran ql1 find v(ql) at=2.01u
meas tran ql2 find v(ql) at=5.99u
meas tran qa1 find v(qa) at=2.01u
meas tran qa2 find v(qa) at=5.99u
meas tran qb1 find v(qb) at=2.01u
meas tran qb2 find v(qb) at=5.99u
meas tran qc1 find v(qc) at=2.01u
meas tran qc2 find v(qc) at=5.99u
let ratio_light = (ql2 - ql1) * 10e-15 / (1e-15 * 0.9)
let ratio_t = (qa2 - qa1) * 10e-15 / (1e-15 * 0.9)
let ratio_mos = (qb2 - qb1) * 10e-15 / (1e-15 * 0.9)
let ratio_blend = (qc2 - qc1) * 10e-15 / (1e-15 * 0.9)
echo "ratio_light = $&ratio_light"
echo "ratio_t = $&ratio_t"
echo "ratio_mos = $&ratio_mos"
echo "ratio_blend = $&ratio_blend"

ac lin 1 100k 100k
let w = 2 * pi * 100e3
let load_light_ff = abs(imag(i(vll))) / w * 1e15
let load_t_ff = abs(imag(i(vla))) / w * 1e15
let load_mos_ff = abs(imag(i(vlb))) / w * 1e15
let load_blend_ff = abs(imag(i(vlc))) / w * 1e15
echo "load_light_ff = $&load_light_ff"
echo "load_t_ff = $&load_t_ff"
echo "load_mos_ff = $&load_mos_ff"
echo "load_blend_ff = $&load_blend_ff"
.endc
.end
