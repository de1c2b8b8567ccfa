* ZEBIN test stub: buffer as a two-pole amplifier
* Test stub of zebin_buf for benches/pm.sp (a test input, not the IP; ideal elements on purpose),
* to go with bias_ideal.sp (instance XBIAS, so XB.VBN and XB.XBIAS.N2 resolve).
* OUT = A(s) (INP - INM), A(s) = a0/((1 + s/(2 pi f1))(1 + s/(2 pi f2))) (global parameters),
* from ideal amplifiers and two RC poles. OUT comes through 1 Ohm: with the 5 pF load a pole at
* 32 GHz, far above the bench's 1 GHz sweep.
* In unity gain the loop gain is A(s): |A| = 1 at fu, phase margin 180 - atan(fu/f1) - atan(fu/f2).
* a0 < 0 is positive feedback. The buffer draws a bias current {ibias} from VDD.
.subckt zebin_buf INP INM OUT VDD VSS
XBIAS VDD VSS VBN VBNC VBP VBPC VBNF VBNP zebin_bias
IBIAS VDD VSS {ibias}
E1 N1 VSS INP INM {a0}
R1 N1 P1 1k
C1 P1 VSS {1/(6.283185307179586*1k*f1)}
E2 N2 VSS P1 VSS 1
R2 N2 P2 1k
C2 P2 VSS {1/(6.283185307179586*1k*f2)}
EOUT NO VSS P2 VSS 1
ROUT NO OUT 1
.ends zebin_buf
