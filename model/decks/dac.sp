Feedback DAC elements, each on its own virtual grounds

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* every element's bits through 1 kOhm, all clear at first
vbit bitsrc 0 0
vbitb bitbsrc 0 {vdd}

* elements in the order of the DAC: HI x4, !LO x4, T0 to T6, each with its own
* virtual grounds held at VCM by sense sources
rb0 bitsrc b0 1k
rbb0 bitbsrc bb0 1k
xhi0 vref 0 vgp0 vgn0 b0 bb0 dac_unit
vsp0 vgp0 0 {vref/2}
vsn0 vgn0 0 {vref/2}
rb1 bitsrc b1 1k
rbb1 bitbsrc bb1 1k
xhi1 vref 0 vgp1 vgn1 b1 bb1 dac_unit
vsp1 vgp1 0 {vref/2}
vsn1 vgn1 0 {vref/2}
rb2 bitsrc b2 1k
rbb2 bitbsrc bb2 1k
xhi2 vref 0 vgp2 vgn2 b2 bb2 dac_unit
vsp2 vgp2 0 {vref/2}
vsn2 vgn2 0 {vref/2}
rb3 bitsrc b3 1k
rbb3 bitbsrc bb3 1k
xhi3 vref 0 vgp3 vgn3 b3 bb3 dac_unit
vsp3 vgp3 0 {vref/2}
vsn3 vgn3 0 {vref/2}
rb4 bitsrc b4 1k
rbb4 bitbsrc bb4 1k
xlo0 vref 0 vgp4 vgn4 b4 bb4 dac_unit
vsp4 vgp4 0 {vref/2}
vsn4 vgn4 0 {vref/2}
rb5 bitsrc b5 1k
rbb5 bitbsrc bb5 1k
xlo1 vref 0 vgp5 vgn5 b5 bb5 dac_unit
vsp5 vgp5 0 {vref/2}
vsn5 vgn5 0 {vref/2}
rb6 bitsrc b6 1k
rbb6 bitbsrc bb6 1k
xlo2 vref 0 vgp6 vgn6 b6 bb6 dac_unit
vsp6 vgp6 0 {vref/2}
vsn6 vgn6 0 {vref/2}
rb7 bitsrc b7 1k
rbb7 bitbsrc bb7 1k
xlo3 vref 0 vgp7 vgn7 b7 bb7 dac_unit
vsp7 vgp7 0 {vref/2}
vsn7 vgn7 0 {vref/2}
rb8 bitsrc b8 1k
rbb8 bitbsrc bb8 1k
xt0 vref 0 vgp8 vgn8 b8 bb8 dac_unit
vsp8 vgp8 0 {vref/2}
vsn8 vgn8 0 {vref/2}
rb9 bitsrc b9 1k
rbb9 bitbsrc bb9 1k
xt1 vref 0 vgp9 vgn9 b9 bb9 dac_unit
vsp9 vgp9 0 {vref/2}
vsn9 vgn9 0 {vref/2}
rb10 bitsrc b10 1k
rbb10 bitbsrc bb10 1k
xt2 vref 0 vgp10 vgn10 b10 bb10 dac_unit
vsp10 vgp10 0 {vref/2}
vsn10 vgn10 0 {vref/2}
rb11 bitsrc b11 1k
rbb11 bitbsrc bb11 1k
xt3 vref 0 vgp11 vgn11 b11 bb11 dac_unit
vsp11 vgp11 0 {vref/2}
vsn11 vgn11 0 {vref/2}
rb12 bitsrc b12 1k
rbb12 bitbsrc bb12 1k
xt4 vref 0 vgp12 vgn12 b12 bb12 dac_unit
vsp12 vgp12 0 {vref/2}
vsn12 vgn12 0 {vref/2}
rb13 bitsrc b13 1k
rbb13 bitbsrc bb13 1k
xt5 vref 0 vgp13 vgn13 b13 bb13 dac_unit
vsp13 vgp13 0 {vref/2}
vsn13 vgn13 0 {vref/2}
rb14 bitsrc b14 1k
rbb14 bitbsrc bb14 1k
xt6 vref 0 vgp14 vgn14 b14 bb14 dac_unit
vsp14 vgp14 0 {vref/2}
vsn14 vgn14 0 {vref/2}

.control
set num_threads=1

* Take the differential-mode current that each element pushes into its virtual grounds,
* (I into VGP - I into VGN)/2, with every bit clear and then set. A sense source takes the
* current that its node receives, so i(vsp) is the current pushed into VGP.
op
let clear = vector(15)
let index = 0
while index < 15
  let clear[index] = (i(vsp$&index) - i(vsn$&index))/2
  let index = index + 1
end
alter vbit dc = $&vdd
alter vbitb dc = 0
op
let set = vector(15)
let index = 0
while index < 15
  let set[index] = (i(vsp$&index) - i(vsn$&index))/2
  let index = index + 1
end
let clear = op1.clear

* weights, positive as a set element pulls current out of VGP, and the offset of the DAC
let index = 0
while index < 15
  let dac_unit_$&index = (clear[index] - set[index])/2
  print dac_unit_$&index
  let index = index + 1
end
let dac_offset = mean(set + clear)*15/2
print dac_offset
.endc
.end
