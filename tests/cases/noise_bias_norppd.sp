* ZEBIN test stub: the reference as ideal sources, with a plain resistor
* Test stub of zebin_bias for benches/noise.sp (a test input, not the IP; ideal elements on
* purpose). As noise_bias.sp, but the reference resistor is a plain resistor RRB: the kit's rppd,
* and with it XB.XBIAS.XRB's noise, is missing.
.subckt zebin_bias VDD VSS VBN VBNC VBP VBPC VBNF VBNP
VVBN VBN VSS {vref}
VN2 N2 VSS 0.75
IRB VSS VBNP 5u
RRB VBNP VSS 16k
.ends zebin_bias
