* ZEBIN buffer
.subckt zebin_buf INP INM OUT VDD VSS

* chain the stages
* INM is a port so that the pm bench can break the loop; the top level ties it to OUT.
* Sign chain: INP up, IA up and IB down, X down, OUT up (design review R1).
XBIAS VDD VSS VBN VBNC VBP VBPC VBNF VBNP zebin_bias
XCORE INP INM IA IB VDD VSS VBN VBNC VBP VBPC VBNP zebin_core
XFOLD IA IB X VDD VSS VBNF VBPC zebin_fold
XOUT X OUT VDD VSS VBP zebin_out

* estimate the wire loads
* Estimates, to go when the buffer is drawn: X runs ~100 um of Metal2 from the summing stage to the
* output device and Cc; IA and IB ~80 um each from the core to the summing stage.
Cw_x X VSS 10f
Cw_ia IA VSS 8f
Cw_ib IB VSS 8f
.ends zebin_buf
