switch on-resistance across the signal range

.param ntw=2 ntl=0.15 ptw=4 ptl=0.15
vdd vdd 0 {vdd}
vin in 0 0.9
iprobe in out 1u
xn in vdd out 0 sky130_fd_pr__nfet_01v8 w={ntw} l={ntl} ad={ntw*0.29} as={ntw*0.29} pd={2*ntw+0.58} ps={2*ntw+0.58}
xp in 0 out vdd sky130_fd_pr__pfet_01v8 w={ptw} l={ptl} ad={ptw*0.29} as={ptw*0.29} pd={2*ptw+0.58} ps={2*ptw+0.58}
.option num_threads=1

.control
set num_threads=1
foreach level 0.675 0.9 1.125
  alter vin dc = $level
  op
  let ron = (v(out) - v(in)) / 1e-6
  print ron
end
.endc
.end
