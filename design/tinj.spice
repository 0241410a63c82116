.subckt tinj inp inn vref tst_en tst_pol ph1a ph2a ph1b ph2b vdd vss

* tap at 19/20 of vref
xru0 vref tap vss sky130_fd_pr__res_high_po w=0.69 l=12 ; 20 units keep vref's load under 10 uA at res low
xru1 tap d1 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru2 d1 d2 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru3 d2 d3 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru4 d3 d4 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru5 d4 d5 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru6 d5 d6 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru7 d6 d7 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru8 d7 d8 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru9 d8 d9 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru10 d9 d10 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru11 d10 d11 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru12 d11 d12 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru13 d12 d13 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru14 d13 d14 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru15 d14 d15 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru16 d15 d16 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru17 d16 d17 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru18 d17 d18 vss sky130_fd_pr__res_high_po w=0.69 l=12
xru19 d18 vss vss sky130_fd_pr__res_high_po w=0.69 l=12

* side selection
xnpol polb tst_pol vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xppol polb tst_pol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnselpa selpb tst_en selps vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnselpb selps tst_pol vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpselpa selpb tst_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpselpb selpb tst_pol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnselna selnb tst_en selns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnselnb selns polb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpselna selnb tst_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpselnb selnb polb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* + side, bus a
* top plate on the sense node, so that the switch junctions load only the bottom plate
xctp botp inp sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 ; 20 fF
cwirep inp vss 2f ; met4 link to the sense trunk, about 20 um

* plate to the tap on ph2 when selected, to vref otherwise
xni1p p2invp ph2a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum logic
xpi1p p2invp ph2a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntappa gtapp p2invp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xntappb gtapp selpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xptappa gtapp p2invp tapps vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptappb tapps selpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkpa keeppb ph2a kps vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkpb kps selpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkpa keeppb ph2a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkpb keeppb selpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2p p1invp ph1a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi2p p1invp ph1a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrefpa grefp p1invp refps vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrefpb refps keeppb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprefpa grefp p1invp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprefpb grefp keeppb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdrp grefp srp srpb vdd vss lsc_drv
xnrp botp srp vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 20 fF plate, speed is no concern
xprp botp srpb vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nwell on vref
xdtp gtapp stp stpb vdd vss lsc_drv
xntp botp stp tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptp botp stpb tap tap sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nwell on the tap

* - side, bus b
xctn botn inn sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
cwiren inn vss 2f

* plate to the tap on ph2 when selected, to vref otherwise
xni1n p2invn ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi1n p2invn ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntapna gtapn p2invn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xntapnb gtapn selnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xptapna gtapn p2invn tapns vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptapnb tapns selnb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnkna keepnb ph2b kns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnknb kns selnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkna keepnb ph2b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpknb keepnb selnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2n p1invn ph1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi2n p1invn ph1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrefna grefn p1invn refns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrefnb refns keepnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprefna grefn p1invn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprefnb grefn keepnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdrn grefn srn srnb vdd vss lsc_drv
xnrn botn srn vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprn botn srnb vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtn gtapn stn stnb vdd vss lsc_drv
xntn botn stn tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptn botn stnb tap tap sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tinj
