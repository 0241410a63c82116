switch on-resistance of the core's switch kinds across the signal range

vdd vdd 0 {vdd}
vin a 0 0.9
vcm vcm 0 0.9
* 1 mV across every switch
vd1 b1 a 1m
vd2 b2 a 1m
vd3 b3 a 1m

* T switch path: pmos alone on the sense node, then a tg, both wells on vcm
xt1 b1 0 m1 vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=41.16 ps=81.16
xt2 m1 vdd a 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt3 m1 0 a vcm sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tg 1/2 with its well on the fixed side, as the vcm switches
xv1 b2 vdd a 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xv2 b2 0 a a sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P to output tg 4/8, well on P
xp1 b3 vdd a 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 b3 0 a b3 sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* levels: low 0.675 V, mid 0.9 V, high 1.125 V
.control
set num_threads=1
alter vin dc = 0.675
op
let t_kohm = 1e-3 / abs(i(vd1)) / 1e3
let tg_kohm = 1e-3 / abs(i(vd2)) / 1e3
let p_kohm = 1e-3 / abs(i(vd3)) / 1e3
echo "ron_t_low_kohm = $&t_kohm"
echo "ron_tg12_low_kohm = $&tg_kohm"
echo "ron_p_low_kohm = $&p_kohm"

alter vin dc = 0.9
op
let t_kohm = 1e-3 / abs(i(vd1)) / 1e3
let tg_kohm = 1e-3 / abs(i(vd2)) / 1e3
let p_kohm = 1e-3 / abs(i(vd3)) / 1e3
echo "ron_t_mid_kohm = $&t_kohm"
echo "ron_tg12_mid_kohm = $&tg_kohm"
echo "ron_p_mid_kohm = $&p_kohm"

alter vin dc = 1.125
op
let t_kohm = 1e-3 / abs(i(vd1)) / 1e3
let tg_kohm = 1e-3 / abs(i(vd2)) / 1e3
let p_kohm = 1e-3 / abs(i(vd3)) / 1e3
echo "ron_t_high_kohm = $&t_kohm"
echo "ron_tg12_high_kohm = $&tg_kohm"
echo "ron_p_high_kohm = $&p_kohm"
.endc
.end
