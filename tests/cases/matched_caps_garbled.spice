* matched_caps garbled: a capacitor value that is no number
.subckt zebin_core INP INM IA IB VDD VSS VBN VBNC VBP VBPC VBNP
Cw0 INP VSS 1x.5f
.ends zebin_core
