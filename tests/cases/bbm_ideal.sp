* ZEBIN test stub: bbm's blocks as ideal delays

* Test stubs for benches/bbm.sp (test inputs, not the IP; ideal elements on purpose): zebin_esd,
* zebin_lvsh and zebin_tsw with the ports of design/, their gates as ideal delays (XSPICE).
* zebin_lvsh: ON rises {dr} after IN crosses VCORE/2 and falls {dfa} after it before {tmid}, {dfb}
* after; ONB falls {dnbf} after IN rises and rises {dnbr} after IN falls; each edge a linear ramp of
* {tr} from 0 to VDD. zebin_tsw: its shunt gate SH is VDD - ON, its falling edge {dsfa} ({dsfb}
* after tmid) behind ON's rising edge and its rising edge {dsra} ({dsrb}) behind ON's falling edge.
* {stuck} = 1 holds ON low from {tstuck} on (no channel closes again), 2 holds it high (no channel
* opens again).

* Pin side: the secondary resistor alone.
.subckt zebin_esd PAD NODE VDD VSS
R1 PAD NODE 3k
.ends zebin_esd

.subckt zebin_lvsh IN ON ONB VCORE VDD VSS
AIN [IN] [DIN] bbm_in
.model bbm_in adc_bridge in_low={vcore/2} in_high={vcore/2} rise_delay=1p fall_delay=1p
AONA DIN DONA bbm_on_a
.model bbm_on_a d_buffer rise_delay={dr} fall_delay={dfa}
AONB DIN DONB bbm_on_b
.model bbm_on_b d_buffer rise_delay={dr} fall_delay={dfb}
ANB DIN DNB bbm_nb
.model bbm_nb d_inverter rise_delay={dnbr} fall_delay={dnbf}
AOUT [DONA DONB DNB] [ONA ONBB NB] bbm_out
.model bbm_out dac_bridge out_low=0 out_high={vdd} t_rise={tr} t_fall={tr}
BON ON VSS V = ({stuck} == 1 && time > {tstuck}) ? 0 : (({stuck} == 2 && time > {tstuck}) ? {vdd} : (time < {tmid} ? v(ONA) : v(ONBB)))
BONB ONB VSS V = ({stuck} == 1 && time > {tstuck}) ? {vdd} : (({stuck} == 2 && time > {tstuck}) ? 0 : v(NB))
.ends zebin_lvsh

.subckt zebin_tsw NODE BUS ON ONB VDD VSS
* SH = VDD - ON delayed by matched lossless lines: its falling edge is ON's rising edge {dsfa}
* later, its rising edge ON's falling edge {dsra} later ({dsfb}, {dsrb} after tmid). Of two delayed
* copies, the later edge each way is the lesser copy rising and the greater falling.
TFA ON VSS FA VSS Z0=1k TD={dsfa}
RFA FA VSS 1k
TRA ON VSS RA VSS Z0=1k TD={dsra}
RRA RA VSS 1k
TFB ON VSS FB VSS Z0=1k TD={dsfb}
RFB FB VSS 1k
TRB ON VSS RB VSS Z0=1k TD={dsrb}
RRB RB VSS 1k
BXA XA VSS V = {dsfa} >= {dsra} ? min(v(FA), v(RA)) : max(v(FA), v(RA))
BXB XB VSS V = {dsfb} >= {dsrb} ? min(v(FB), v(RB)) : max(v(FB), v(RB))
BSH SH VSS V = {vdd} - (time < {tmid} ? v(XA) : v(XB))
* Closed: 2 kOhm from NODE to BUS, weighted by ON.
BSW NODE BUS I = (v(NODE) - v(BUS))*v(ON)/({vdd}*2k)
* Open: 1 GOhm, so that BUS has a DC path.
RSW NODE BUS 1G
.ends zebin_tsw
