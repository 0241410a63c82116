.subckt daric_fe inp inn mass outp outn vref vcm ibias ibclk tst_en tst_pol smp
+ ph1n2a ph1na ph1a ph2a ph1n2b ph1nb ph1b ph2b vdd vss
xcore inp inn mass outp outn vcm vref cmdset ph1n2a ph1na ph1a ph2a ph1n2b ph1nb ph1b ph2b vdd vss core
xload outp outn vcm ph1a ph1b vdd vss phase1_load
xota inp inn outp outn cmfb cmref ibias ibclk ibccm tail vdd vss ota
xccm tail cmdset ibccm ph1n2a smp vdd vss ccm
xcmfb outp outn vcm cmref cmfb ph1a ph2a vdd vss cmfb
xtinj inp inn vref tst_en tst_pol ph1a ph2a ph1b ph2b vdd vss tinj

* estimated wiring of the common-mode charge loop, met2 at 0.12 fF/um: tail from the ota, about
* 60 um, and cmdset to the core's edge, about 120 um
ctail_wire tail vss 7f
ccmdset_wire cmdset vss 15f
.ends daric_fe
