Stability measurement of loops with positive feedback

* Loops x and y: a gain of +1000 behind 1 kOhm, a probe, a load of 100 kOhm
* and CL, then a buffered pole at 15.9 Hz (1 kOhm, 10 uF) back to the gain's input.
* CL is 8 nF at one point and 2 nF at the other, in opposite orders for x and y.
eax ex 0 gx 0 1000
rox ex upx 1k
vpx downx upx dc 0 ac 0
ipx 0 upx dc 0 ac 0
rlx downx 0 100k
clx downx 0 8n
ebx bx 0 downx 0 1
r1x bx mx 1k
c1x mx 0 10u
egx gx 0 mx 0 1

eay ey 0 gy 0 1000
roy ey upy 1k
vpy downy upy dc 0 ac 0
ipy 0 upy dc 0 ac 0
rly downy 0 100k
cly downy 0 2n
eby by 0 downy 0 1
r1y by my 1k
c1y my 0 10u
egy gy 0 my 0 1

* Loop z: gain +1e7 through three poles at 0.1 Hz and two zeros at 10 Hz, so the phase
* starts below -180 degrees at 1 Hz and the margin needs the wrap.
eaz ez 0 gz 0 1e7
roz ez upz 1k
vpz downz upz dc 0 ac 0
ipz 0 upz dc 0 ac 0
rlz downz 0 1meg
ebz b1z 0 downz 0 1
rp1z b1z p1z 1k
cp1z p1z 0 1.59155m
eb2z b2z 0 p1z 0 1
rp2z b2z p2z 1k
cp2z p2z 0 1.59155m
eb3z b3z 0 p2z 0 1
rp3z b3z p3z 1k
cp3z p3z 0 1.59155m
eb4z b4z 0 p3z 0 1
* lead networks (1 + s/z)/(1 + s/p): 10 kOhm || 15.9155 nF in series, 100 Ohm to ground
rs1z b4z l1z 10k
cs1z b4z l1z 1.59155u
rg1z l1z 0 100
eb5z b5z 0 l1z 0 101
rs2z b5z l2z 10k
cs2z b5z l2z 1.59155u
rg2z l2z 0 100
egz gz 0 l2z 0 101

.control
set num_threads=1
set loops = ( x y z )
set points = ( first second )
set linear = 1

* first point
foreach loop x y z
  alter @vp{$loop}[acmag] = 1
  ac dec 50 1 100meg
  alter @vp{$loop}[acmag] = 0
  let up = v(up{$loop})
  let down = v(down{$loop})
  alter @ip{$loop}[acmag] = 1
  ac dec 50 1 100meg
  alter @ip{$loop}[acmag] = 0
  let probe = i(vp{$loop})
end

* second point, the loads swapped
alter clx 2n
alter cly 8n
foreach loop x y z
  alter @vp{$loop}[acmag] = 1
  ac dec 50 1 100meg
  alter @vp{$loop}[acmag] = 0
  let up = v(up{$loop})
  let down = v(down{$loop})
  alter @ip{$loop}[acmag] = 1
  ac dec 50 1 100meg
  alter @ip{$loop}[acmag] = 0
  let probe = i(vp{$loop})
end
.endc
.include ../../benches/measure_stability.inc
.end
