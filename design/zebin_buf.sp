* zebin_buf: the rail-to-rail unity-gain buffer's level: reference, input stage with maximum-current
* selection, summing stage and output stage. INM is a port so that the pm bench can break the loop;
* the top level ties it to OUT. Sign chain: INP up -> IA up, IB down -> X down -> OUT up.
.subckt zebin_buf INP INM OUT VDD VSS
XBIAS VDD VSS VBN VBNC VBP VBPC VBNF VBNP zebin_bias
XCORE INP INM IA IB VDD VSS VBN VBNC VBP VBPC VBNP zebin_core
XFOLD IA IB X VDD VSS VBNF VBPC zebin_fold
XOUT X OUT VDD VSS VBP zebin_out
* Estimated wire loads, to go when the buffer is drawn: X runs from the summing stage to the output
* device and Cc (~100 um of Metal2), IA and IB from the core to the summing stage (~80 um each).
Cw_x X VSS 10f
Cw_ia IA VSS 8f
Cw_ib IB VSS 8f
.ends zebin_buf
