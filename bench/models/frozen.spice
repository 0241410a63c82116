* front end with its switch network frozen in one state by dc levels on the phase inputs, for
* .ac and .noise. The ota outputs yp yn and the loaded outputs fp fn are separate ports, and so
* are the charge loop's output yc and the core's cmdset input fc, so that a loop-gain bench can
* inject between them. A noise bench joins each pair.
.subckt frozen yp yn fp fn yc fc inp inn ph1n2 ph1n ph1 ph2 vdd
vvcm vcms 0 0.9
rvcm vcms vcm 100
cvcm vcm 0 100p
vvref vrefs 0 0.9
rvref vrefs vref 100
cvref vref 0 100p
ibias vdd ibias 5u
xpclk ibclk ibclk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ph2 stands in for smp, which falls only 10 ns before it
xota inp inn yp yn cmfb cmref ibias ibclk ibccm tail vdd 0 ota
xccm tail yc ibccm ph1n2 ph2 vdd 0 ccm
xcmfb fp fn vcm cmref cmfb ph1 ph2 vdd 0 cmfb
xcore inp inn mass fp fn vcm vref fc ph1n2 ph1n ph1 ph2 ph1n2 ph1n ph1 ph2 vdd 0 core
xload fp fn vcm ph1 ph1 vdd 0 phase1_load
xtinj inp inn vref 0 0 ph1 ph2 ph1 ph2 vdd 0 tinj
xnext fp fn ph2 vcm vdd 0 nextstage

* sensor at rest
vdc dc 0 0
xsensor mass inp inn dc sensor

* dc only, open above a few hertz: the sense nodes at the ota's virtual ground and the cmfb node
* at its settled charge, as the clocked circuit leaves them. Never use these in a transient, where
* the huge inductors leak tens of nA into the nodes.
ldcp inp yn 1e15
ldcn inn yp 1e15
bcm cmset 0 v = v(cmref) + 0.5*(v(yp) + v(yn)) - v(vcm)
ldcm cmset cmfb 1e15

* The charge loop's amplifier input floats in phase 2, its autozero switch open. This dc path
* to its output puts it at the autozero point, where the clocked loop leaves it.
ldaz xccm.amp yc 1e15
.ends frozen
