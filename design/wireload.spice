* estimated wiring of daric_top outside the drawn core, whose own lines come from its extraction
* phase buses: clkgen to the core edge, about 400 um of met2 at 0.12 fF/um and a few ohms per square
.subckt wireload ph1n2a ph1na ph1a ph2a ph1n2b ph1nb ph1b ph2b
+ ph1n2a_c ph1na_c ph1a_c ph2a_c ph1n2b_c ph1nb_c ph1b_c ph2b_c
+ inp inn outp outn smp smp_c vss
xbus1 ph1n2a ph1n2a_c vss bus_line
xbus2 ph1na ph1na_c vss bus_line
xbus3 ph1a ph1a_c vss bus_line
xbus4 ph2a ph2a_c vss bus_line
xbus5 ph1n2b ph1n2b_c vss bus_line
xbus6 ph1nb ph1nb_c vss bus_line
xbus7 ph1b ph1b_c vss bus_line
xbus8 ph2b ph2b_c vss bus_line

* strobe to the common-mode charge loop, along the buses
xbus9 smp smp_c vss bus_line

* sense nodes: core to ota gate and injector, about 80 um each
csense_p inp vss 10f
csense_n inn vss 10f

* outputs: ota to core, cmfb and the pad ring side
cout_p outp vss 20f
cout_n outn vss 20f
csmp smp vss 30f
.ends wireload

* one bus line as two pi sections, 48 fF and 60 ohm in all
.subckt bus_line a b vss
ca a vss 12f
r1 a m 30
cm m vss 24f
r2 m b 30
cb b vss 12f
.ends bus_line
