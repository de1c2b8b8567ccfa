* ZEBIN test stub: the reference as ideal sources
* Test stub of zebin_bias (a test input, not the IP; ideal sources on purpose), for the gm and pm
* cases. Same ports and the same inner node N2 as design/zebin_bias.sp, so the benches' .nodeset
* and their VBN checks resolve. VBN is {vref}: 0.9 V started, 0 V not.
.subckt zebin_bias VDD VSS VBN VBNC VBP VBPC VBNF VBNP
VVBN VBN VSS {vref}
VN2 N2 VSS 0.75
VVBNC VBNC VSS 1.3
VVBP VBP VSS 2.4
VVBPC VBPC VSS 2.0
VVBNF VBNF VSS 0.9
VVBNP VBNP VSS 1.1
.ends zebin_bias
