Bias start-up on a supply ramp and after a supply dip

* Ramp from 0 to vdd in ramp_us, settle 200 us, dip to 0.5 V for 10 us with edges as slow
* as the ramp, then 200 us more. The dip stops the bias, which must restart on its own.
.param t_ramp={ramp_us*1u}
.param t_dip={t_ramp+200u}
.param t_back={t_dip+2*t_ramp+10u}
.param t_end={t_back+200u}
vtramp tramp 0 {t_ramp}
vtdip tdip 0 {t_dip}
vtback tback 0 {t_back}
vtend tend 0 {t_end}
vsup vdd 0 pwl(0 0 {t_ramp} {vdd} {t_dip} {vdd} {t_dip+t_ramp} 0.5 {t_dip+t_ramp+10u} 0.5 {t_back} {vdd})

* The ammeter carries the bias cell's own supply current, 1 uA by design (0.5 uA in the
* PB diode branch and 0.5 uA in the NB branch), held within 0.5 to 2 uA.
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

* Windows for PB and NB. The bias draws 1 uA, 0.25 uA in each W=1 L=2 unit of its PB and NB
* diodes. Replica units on their own steady supply carry half and twice that (0.125 and 0.5 uA,
* the 0.5 to 2 uA window of the whole bias), and their gate voltages bound PB and NB at this
* corner. VDD - PB must lie within 1.007 to 1.116 V at tt, 1.127 to 1.221 V at ss_cold and
* 0.866 to 0.992 V at ff_hot, and NB within 0.570 to 0.644, 0.646 to 0.711 and 0.488 to 0.572 V.
vrep rep 0 {vdd}
XRPL vplo vplo rep rep sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
iplo vplo 0 0.125u
XRPH vphi vphi rep rep sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
iphi vphi 0 0.5u
XRNL vnlo vnlo 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
inlo rep vnlo 0.125u
XRNH vnhi vnhi 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
inhi rep vnhi 0.5u

.control
set num_threads=1

* run length from the deck's parameters
op
let t_stop = v(tend)

* ramp, dip and recovery
save v(vdd) v(pb) v(nb) i(vmeas) @m.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]
save v(tramp) v(tdip) v(tback) v(tend) v(rep) v(vplo) v(vphi) v(vnlo) v(vnhi)
tran 20n $&t_stop
let ib = i(vmeas)
let vsg_pb = v(vdd) - v(pb)
let vgs_nb = v(nb)
let leak = @m.xbias.xmsu.msky130_fd_pr__nfet_01v8[id]

* times and replica windows from the steady sources
let last = length(ib) - 1
let t_ramp = v(tramp)[0]
let t_dip = v(tdip)[0]
let t_back = v(tback)[0]
let t_end = v(tend)[0]
let vsg_lo = v(rep)[last] - v(vplo)[last]
let vsg_hi = v(rep)[last] - v(vphi)[last]
let vgs_lo = v(vnlo)[last]
let vgs_hi = v(vnhi)[last]
.endc
.include $ROOT/benches/measure_startup.inc
.end
