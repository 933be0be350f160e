* 3-bit flash quantizer

.subckt flash VDD VSS VREF CLK RESP RESN VCM TP2 TN2 F0 F1 F2 F3 F4 F5 F6 F0B F1B F2B F3B F4B F5B F6B

* reference ladder, 20 mV a step
xladder VREF VSS VCM TP1 TP2 TP3 TN1 TN2 TN3 ladder

* comparators, threshold k at (k - 3) x 40 mV differential
* Negative thresholds swap the taps, so every tap carries exactly two reference gates.
x0 VDD VSS CLK RESP RESN TN3 TP3 F0 F0B comp_sa
x1 VDD VSS CLK RESP RESN TN2 TP2 F1 F1B comp_sa
x2 VDD VSS CLK RESP RESN TN1 TP1 F2 F2B comp_sa
x3 VDD VSS CLK RESP RESN VCM VCM F3 F3B comp_sa
x4 VDD VSS CLK RESP RESN TP1 TN1 F4 F4B comp_sa
x5 VDD VSS CLK RESP RESN TP2 TN2 F5 F5B comp_sa
x6 VDD VSS CLK RESP RESN TP3 TN3 F6 F6B comp_sa

* wire-load estimates, residue and clock runs past seven comparators
cwresp RESP VSS 4f
cwresn RESN VSS 4f
cwclk CLK VSS 6f

.ends flash
