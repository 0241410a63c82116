.subckt daric_top inp inn mass outp outn smp vref vcm ibias mclk tst_en tst_pol vdd vss
xfe inp inn mass outp outn vref vcm ibias ibclk tst_en tst_pol smp_c
+ ph1n2a_c ph1na_c ph1a_c ph2a_c ph1n2b_c ph1nb_c ph1b_c ph2b_c vdd vss daric_fe

* clkgen bias comes from the ota mirror, so the ibias pin has one diode
xclk mclk ibclk ph1n2a ph1na ph1a ph2a ph1n2b ph1nb ph1b ph2b smp vdd vss clkgen

xwire ph1n2a ph1na ph1a ph2a ph1n2b ph1nb ph1b ph2b
+ ph1n2a_c ph1na_c ph1a_c ph2a_c ph1n2b_c ph1nb_c ph1b_c ph2b_c
+ inp inn outp outn smp smp_c vss wireload
.ends daric_top
