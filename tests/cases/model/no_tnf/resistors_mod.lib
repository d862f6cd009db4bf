* Test case: a resistor model file cut down to the terms that the readout law reads
.subckt rppd 1 2 bn
NR1 1 bn 2 dt res_rppd L=1u W=1u
.model res_rppd r3_cmc
+rsh=260
+tc1=170e-6
+tc2=0.4e-6
+tc1rc=-950e-6
.ends rppd
