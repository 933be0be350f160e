Bias start-up on a supply ramp

* supply ramp from 0 to vdd in ramp_us
vramp ramp 0 {ramp_us}
vsup vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

* bias current through an ammeter
vmeas vdd vddb 0
xbias vddb 0 pb nb bias

* loads on PB: both OTAs in unity feedback and the four preamplifier units
vcm vcm 0 0.45
xota1 vdd 0 o1n o1p o1p o1n vcm pb ota1
xota2 vdd 0 o2n o2p o2p o2n vcm pb ota2
c1p o1p 0 2p
c1n o1n 0 2p
c2p o2p 0 2p
c2n o2n 0 2p
vpre pre 0 0.45
XPRE0 pre pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XPRE1 pre pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XPRE2 pre pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XPRE3 pre pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* run 300 us past the longest ramp
tran 20n 1300u
let tramp = v(ramp)[0]*1e-6
let ib = i(vmeas)
meas tran ib_final find ib at=1299u
let err = abs(ib/ib_final-1)

* last time the current was more than 5% off its final value
meas tran t_last when err=0.05 fall=last
let settle = (t_last-tramp)*1e6
let settle_us = (settle+abs(settle))/2
echo "final bias current $&ib_final A"
print settle_us
.endc
.end
