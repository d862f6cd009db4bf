* Test case: a bipolar model file cut down to the terms that the readout law reads
.subckt npn13G2 c b e bn
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ nf = 1.018
.ends npn13G2
