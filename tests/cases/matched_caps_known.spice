* matched_caps known answer: INP/INM and DNP/DNM with hand-summed wiring
.subckt zebin_core INP INM IA IB VDD VSS VBN VBNC VBP VBPC VBNP
X0 dnp INP tn VSS sg13_hv_nmos w=10u l=2u
X1 dnm INM tn VSS sg13_hv_nmos w=10u l=2u
X2 dpp INP tp tp sg13_hv_pmos w=10u l=1u
X3 dpm INM tp tp sg13_hv_pmos w=10u l=1u
X4 dap ga VSS VSS sg13_hv_nmos w=3u l=8u
X5 dbp gb VSS VSS sg13_hv_nmos w=3u l=8u
X6 dan ga VSS VSS sg13_hv_nmos w=3u l=8u
X7 dbn gb VSS VSS sg13_hv_nmos w=3u l=8u
X8 IA ga VSS VSS sg13_hv_nmos w=3u l=8u
X9 IB gb VSS VSS sg13_hv_nmos w=3u l=8u
X10 VDD cla dap VSS sg13_hv_nmos w=2u l=1u
X11 VDD clb dbp VSS sg13_hv_nmos w=2u l=1u
Cw0 INP VSS 10f
Cw1 INM VSS 1.0e-14
Cw2 INP INM 2f
Cw3 INP dnp 3f
Cw4 INM dnm 3f
Cw5 dnp VSS 20f
Cw6 dnm VSS 10f
Cw7 INP dnm 6f
Cw8 INM dnp 0.5f
Cw9 VSS dnp 1.0f
.ends zebin_core
