* ZEBIN test stub: follower with a high-passed copy of the supply
* Test stub of zebin_buf for benches/psrr.sp (a test input, not the IP; ideal elements on purpose),
* to go with bias_ideal.sp (instance XBIAS, so XB.VBN and XB.XBIAS.N2 resolve).
* OUT = INP + {vos} + PP, where PP is {a} VDD through a high-pass CA-RP of corner {fhp}:
* OUT's ripple over VDD's is a (f/fhp)/sqrt(1 + (f/fhp)^2), and the rejection is its inverse in dB.
.subckt zebin_buf INP INM OUT VDD VSS
XBIAS VDD VSS VBN VBNC VBP VBPC VBNF VBNP zebin_bias
EA A VSS VDD VSS {a}
CA A PP 1n
RP PP VSS {1/(6.283185307179586*1n*fhp)}
BOUT OUT VSS V = v(INP) + {vos} + v(PP)
.ends zebin_buf
