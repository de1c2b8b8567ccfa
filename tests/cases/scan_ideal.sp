* ZEBIN test stub: scan with ideal gates and a set error

* Test stub for benches/scan.sp (a test input, not the IP; ideal elements on purpose).
* zebin: gate ONk follows SWk (threshold VCORE/2) through an ideal delay (XSPICE): it rises {dr}
* after SWk and falls {dfa} after it before {tsplit}, {dfb} after; each edge 0.2 ns. {dead} = k holds
* ONk low (channel k never closes; -1: none). BUS is the closed channel's pin; OUT is BUS, held
* within the buffer's range 0.2 V to VDD-0.2 V, plus an error of {ea} volts before tsplit and {eb}
* after it. The pins draw no current, so each pin is its bench source. A dead gate sits at {deadv}
* volts (0, or a leakage level below 0).
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
AIN [SW0 SW1 SW2 SW3] [D0 D1 D2 D3] scan_in
.model scan_in adc_bridge in_low={vcore/2} in_high={vcore/2} rise_delay=1p fall_delay=1p
AA0 D0 EA0 scan_dly_a
AA1 D1 EA1 scan_dly_a
AA2 D2 EA2 scan_dly_a
AA3 D3 EA3 scan_dly_a
AB0 D0 EB0 scan_dly_b
AB1 D1 EB1 scan_dly_b
AB2 D2 EB2 scan_dly_b
AB3 D3 EB3 scan_dly_b
.model scan_dly_a d_buffer rise_delay={dr} fall_delay={dfa}
.model scan_dly_b d_buffer rise_delay={dr} fall_delay={dfb}
AOUT [EA0 EA1 EA2 EA3 EB0 EB1 EB2 EB3] [OA0 OA1 OA2 OA3 OB0 OB1 OB2 OB3] scan_out
.model scan_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
BON0 ON0 VSS V = {dead} == 0 ? {deadv} : (time < {tsplit} ? v(OA0) : v(OB0))
BON1 ON1 VSS V = {dead} == 1 ? {deadv} : (time < {tsplit} ? v(OA1) : v(OB1))
BON2 ON2 VSS V = {dead} == 2 ? {deadv} : (time < {tsplit} ? v(OA2) : v(OB2))
BON3 ON3 VSS V = {dead} == 3 ? {deadv} : (time < {tsplit} ? v(OA3) : v(OB3))
BBUS BUS VSS V = (v(PAD0)*v(ON0) + v(PAD1)*v(ON1) + v(PAD2)*v(ON2) + v(PAD3)*v(ON3))/{vdd}
VE E VSS PWL(0 {ea} {tsplit} {ea} {tsplit + 10n} {eb})
BOUT OUT VSS V = min(max(v(BUS), 0.2), {vdd} - 0.2) + v(E)
.ends zebin
