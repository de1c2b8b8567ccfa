* ZEBIN test stub: the reference as ideal sources, with its rppd
* Test stub of zebin_bias for benches/noise.sp (a test input, not the IP; ideal sources on purpose).
* Same ports and inner nodes N2 and XRB as design/zebin_bias.sp; VBN is {vref} (0.9 V started, 0 V
* not). XRB, the kit's rppd, carries 5 uA, and its noise appears on VBNP.
.subckt zebin_bias VDD VSS VBN VBNC VBP VBPC VBNF VBNP
VVBN VBN VSS {vref}
VN2 N2 VSS 0.75
IRB VSS VBNP 5u
XRB VBNP VSS VSS rppd w=1u l=60u
.ends zebin_bias
