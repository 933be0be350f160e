* Feedback DAC
.subckt dac VDD VSS VREF VGP VGN HI HIB LO LOB T0 T1 T2 T3 T4 T5 T6 T0B T1B T2B T3B T4B T5B T6B

* 1.5-bit code, four elements a level
xhi0 VREF VSS VGP VGN HI HIB dac_unit
xhi1 VREF VSS VGP VGN HI HIB dac_unit
xhi2 VREF VSS VGP VGN HI HIB dac_unit
xhi3 VREF VSS VGP VGN HI HIB dac_unit
xlo0 VREF VSS VGP VGN LOB LO dac_unit
xlo1 VREF VSS VGP VGN LOB LO dac_unit
xlo2 VREF VSS VGP VGN LOB LO dac_unit
xlo3 VREF VSS VGP VGN LOB LO dac_unit

* flash code, one element a comparator
xt0 VREF VSS VGP VGN T0 T0B dac_unit
xt1 VREF VSS VGP VGN T1 T1B dac_unit
xt2 VREF VSS VGP VGN T2 T2B dac_unit
xt3 VREF VSS VGP VGN T3 T3B dac_unit
xt4 VREF VSS VGP VGN T4 T4B dac_unit
xt5 VREF VSS VGP VGN T5 T5B dac_unit
xt6 VREF VSS VGP VGN T6 T6B dac_unit
.ends dac
