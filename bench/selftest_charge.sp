daric selftest charge: one test step into a sense node held at 0.9 V, three test capacitors

.include ../design/lsc_drv.spice
.include ../design/tinj.spice

* bottom plate for the MOS test capacitors, 2/20 of vref in phase 1 and 1/20 in phase 2 from a
* divider like tinj's, so that the pfet's well stays 0.8 V under its gate and in accumulation
.subckt lowstep vref ph1 ph2 bot vdd vss
xru0 vref d1 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru1 d1 d2 vss sky130_fd_pr__res_high_po w=0.69 l=12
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
xru17 d17 d18 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru18 d18 d19 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru19 d19 vss vss sky130_fd_pr__res_high_po w=0.69 l=12

* an nfet alone passes 90 mV
xdr ph1 sr srb vdd vss lsc_drv
xnr bot sr d18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt ph2 st stb vdd vss lsc_drv
xnt bot st d19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lowstep

vdd vdd 0 {vdd}
vref vref 0 0.9
vhi hi 0 {vdd}

* one release on both buses: Phi1n2, Phi1 20 ns later, then Phi2. The T switches would open
* with Phi1n at 2.01 us, where the count starts.
vph1n2 ph1n2 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
vph1 ph1 0 pwl(0 {vdd} 2.02u {vdd} 2.0202u 0)
vph2 ph2 0 pwl(0 0 2.03u 0 2.0302u {vdd} 6u {vdd} 6.0002u 0)

* a, T network of the Ci units in tinj, + side selected
vsa sa 0 0.9
vsan san 0 0.9
xa sa san vref hi hi ph1 ph2 ph1 ph2 ph1n2 ph1n2 vdd 0 tinj

* b, accumulation pfet, gate on the sense node and well on the stepped plate
vsb sb 0 0.9
xstepb vref ph1 ph2 botb vdd 0 lowstep
xmosb botb sb botb botb sky130_fd_pr__pfet_01v8 w=1.6 l=1.6 ad=0.46 as=0.46 pd=3.78 ps=3.78 ; 20 fF at 7.8 fF/um2 in accumulation

* c, the same pfet beside the smallest MIM plate
vsc sc 0 0.9
xstepc vref ph1 ph2 botc vdd 0 lowstep
xmosc botc sc botc botc sky130_fd_pr__pfet_01v8 w=1.5 l=1.47 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 17.1 fF
xmimc botc sc sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 2.6 fF, +31 % and -25 % over the cap corner

* charge meters. meas integ of the source currents read 4 to 7 times the step charge, so each
* current charges 10 fF, which ngspice integrates as it does the circuit.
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
.save v(qa) v(qb) v(qc)
.control
set num_threads=1
tran 1n 6.2u 0 5n

* from the opening of the T switches to the end of phase 2
meas tran qa1 find v(qa) at=2.01u
meas tran qa2 find v(qa) at=5.99u
meas tran qb1 find v(qb) at=2.01u
meas tran qb2 find v(qb) at=5.99u
meas tran qc1 find v(qc) at=2.01u
meas tran qc2 find v(qc) at=5.99u
let ratio_t = (qa2 - qa1) * 10e-15 / (1e-15 * 0.9)
let ratio_mos = (qb2 - qb1) * 10e-15 / (1e-15 * 0.9)
let ratio_blend = (qc2 - qc1) * 10e-15 / (1e-15 * 0.9)
echo "ratio_t = $&ratio_t"
echo "ratio_mos = $&ratio_mos"
echo "ratio_blend = $&ratio_blend"
.endc
.end
