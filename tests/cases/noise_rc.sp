* ZEBIN test stub: follower as an RC lag with a noise source set by the common mode
* Test stub of zebin_buf for benches/noise.sp (a test input, not the IP; ideal elements on purpose),
* to go with noise_bias.sp or noise_bias_norppd.sp (instance XBIAS, so XB.VBN, XB.XBIAS.N2 and
* XB.XBIAS.XRB resolve).
* OUT = P through an ideal buffer; P is the end of R1 {r1} from INP, with C1 {c1} to VSS, so with the
* bench's 10 kOhm the lag's corner is fc = 1/(2 pi (10k + r1) c1). Resistor RN {rn} alone on node NN
* puts sqrt(4kT rn) on NN, and BINJ injects (k0 + k1 v(INP)) v(NN) into P: the common mode sets that
* source's gain and nothing else (NN is 0 V at DC). Output noise density, then:
* 4kT (10k + r1 + rn k^2 (10k + r1)^2) / (1 + (f/fc)^2).
* GRB couples the reference resistor's noise (at VBNP) into P at 1e-9 S: non-zero, and some 1e-9 of
* the answer's power.
.subckt zebin_buf INP INM OUT VDD VSS
XBIAS VDD VSS VBN VBNC VBP VBPC VBNF VBNP zebin_bias
R1 INP P {r1}
C1 P VSS {c1}
RN NN VSS {rn}
BINJ VSS P I = ({k0} + {k1}*v(INP))*v(NN)
GRB VSS P VBNP VSS 1e-9
EOUT OUT VSS P VSS 1
.ends zebin_buf
