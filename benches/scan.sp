ZEBIN scan: channels visited by the control logic

* time the dwells
* Clocks count from te0, the first clock edge after rst_n rises. A request takes SETTLE + 3 = 103
* clocks: dwell k closes its switch at clock 103k-100, rdy at 103k, opens at 103k+2. Pin 0 moves to
* 0 V in dwell 5 (channel 2), pin 3 to VDD in dwell 7 (channel 0); the last rdy is at clock 1030.
.param tck=20n
.param trst=2u
.param te0={trst + 10.25n}
.param t_p0={te0 + 465*tck}
.param t_p3={te0 + 670*tck}
.csparam tstop={te0 + 1040*tck}
.csparam von={vdd/2}
.csparam vlo={vcore/2}

* ramp the supplies
Vvdd VDD 0 PWL(0 0 1u {vdd})
Vvcore VCORE 0 PWL(0 0 1u {vcore})

* drive the pins through 10 kOhm
* Pins 0-3 sit at 0.2, 1.2, 2.1 V and VDD-0.2 V; pin 0 then goes to 0 V and pin 3 to VDD, each while
* another channel is connected.
Vsrc0 src0 0 PWL(0 0 1u 0.2 {t_p0} 0.2 {t_p0 + 100n} 0)
Vsrc1 src1 0 PWL(0 0 1u 1.2)
Vsrc2 src2 0 PWL(0 0 1u 2.1)
Vsrc3 src3 0 PWL(0 0 1u {vdd - 0.2} {t_p3} {vdd - 0.2} {t_p3 + 100n} {vdd})
Rsrc0 src0 PAD0 10k
Rsrc1 src1 PAD1 10k
Rsrc2 src2 PAD2 10k
Rsrc3 src3 PAD3 10k

* load the pins with the kit's pad model
XBP0 PAD0 bondpad
XBP1 PAD1 bondpad
XBP2 PAD2 bondpad
XBP3 PAD3 bondpad
XDP0 VDD PAD0 0 diodevdd_2kv
XDP1 VDD PAD1 0 diodevdd_2kv
XDP2 VDD PAD2 0 diodevdd_2kv
XDP3 VDD PAD3 0 diodevdd_2kv
XDN0 VDD PAD0 0 diodevss_2kv
XDN1 VDD PAD1 0 diodevss_2kv
XDN2 VDD PAD2 0 diodevss_2kv
XDN3 VDD PAD3 0 diodevss_2kv

* load each pin with its pad, package and board, 5 pF
* The kit's bond pad model is empty; a channel change draws its charge from this capacitance.
XCP0 PAD0 0 cap_cmim w=57.7u l=57.7u
XCP1 PAD1 0 cap_cmim w=57.7u l=57.7u
XCP2 PAD2 0 cap_cmim w=57.7u l=57.7u
XCP3 PAD3 0 cap_cmim w=57.7u l=57.7u

* place the circuit, OUT into 5 pF
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* clock and reset the logic
* Clock 50 MHz and rst_n (low until 2 us) are 0/VCORE sources with 0.5 ns edges.
Vclk clk 0 PULSE(0 {vcore} 10n 0.5n 0.5n 9.5n {tck})
Vrst rst_n 0 PWL(0 0 {trst} 0 {trst + 0.5n} {vcore})

* run zebin_ctrl with the bench's sequencer in Icarus
* The d_cosim delay of 0.5 ns stands for clock to output; make the model with scripts/build_cosim.sh.
Ain [clk rst_n] [d_clk d_rst_n] to_logic
.model to_logic adc_bridge in_low={vcore/2} in_high={vcore/2} rise_delay=1p fall_delay=1p
Alogic [d_clk d_rst_n] [d_sw3 d_sw2 d_sw1 d_sw0 d_rdy] scan_logic
.model scan_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/scan_cosim.vvp"] delay=0.5n
Aout [d_sw3 d_sw2 d_sw1 d_sw0 d_rdy] [swd3 swd2 swd1 swd0 rdy] from_logic
.model from_logic dac_bridge out_low=0 out_high={vcore} t_rise=0.2n t_fall=0.2n

* drive SWk through 1 kOhm, standing for the logic's output driver
Rsw0 swd0 SW0 1k
Rsw1 swd1 SW1 1k
Rsw2 swd2 SW2 1k
Rsw3 swd3 SW3 1k

.option method=gear reltol=1e-4

.control
save v(OUT) v(src0) v(src1) v(src2) v(src3) v(rdy) v(x1.on0) v(x1.on1) v(x1.on2) v(x1.on3) v(x1.bus)
* step at most 5 ns
* Against 1 ns steps at tt: err_mv alike to 1e-6 mV, bbm_ns 0.15 ns shorter, a fifth less time.
tran 5n $&tstop

* find the ten rising edges of rdy, one a dwell
meas tran t_rdy1 when v(rdy)=$&vlo rise=1
meas tran t_rdy2 when v(rdy)=$&vlo rise=2
meas tran t_rdy3 when v(rdy)=$&vlo rise=3
meas tran t_rdy4 when v(rdy)=$&vlo rise=4
meas tran t_rdy5 when v(rdy)=$&vlo rise=5
meas tran t_rdy6 when v(rdy)=$&vlo rise=6
meas tran t_rdy7 when v(rdy)=$&vlo rise=7
meas tran t_rdy8 when v(rdy)=$&vlo rise=8
meas tran t_rdy9 when v(rdy)=$&vlo rise=9
meas tran t_rdy10 when v(rdy)=$&vlo rise=10

* check that the expected channel is the one closed at each: its gate high, the others low
let on_all = v(x1.on0) + v(x1.on1) + v(x1.on2) + v(x1.on3)
meas tran on_1 find v(x1.on0) at=$&t_rdy1
meas tran on_2 find v(x1.on3) at=$&t_rdy2
meas tran on_3 find v(x1.on0) at=$&t_rdy3
meas tran on_4 find v(x1.on1) at=$&t_rdy4
meas tran on_5 find v(x1.on2) at=$&t_rdy5
meas tran on_6 find v(x1.on3) at=$&t_rdy6
meas tran on_7 find v(x1.on0) at=$&t_rdy7
meas tran on_8 find v(x1.on2) at=$&t_rdy8
meas tran on_9 find v(x1.on3) at=$&t_rdy9
meas tran on_10 find v(x1.on1) at=$&t_rdy10
meas tran all_1 find on_all at=$&t_rdy1
meas tran all_2 find on_all at=$&t_rdy2
meas tran all_3 find on_all at=$&t_rdy3
meas tran all_4 find on_all at=$&t_rdy4
meas tran all_5 find on_all at=$&t_rdy5
meas tran all_6 find on_all at=$&t_rdy6
meas tran all_7 find on_all at=$&t_rdy7
meas tran all_8 find on_all at=$&t_rdy8
meas tran all_9 find on_all at=$&t_rdy9
meas tran all_10 find on_all at=$&t_rdy10
* Fill the vectors by index: compose's value list reads 'a -b' as a difference, so a negative
* value would merge into its neighbour.
let on_sel = vector(10)
let on_sum = vector(10)
let on_sel[0] = on_1
let on_sum[0] = all_1
let on_sel[1] = on_2
let on_sum[1] = all_2
let on_sel[2] = on_3
let on_sum[2] = all_3
let on_sel[3] = on_4
let on_sum[3] = all_4
let on_sel[4] = on_5
let on_sum[4] = all_5
let on_sel[5] = on_6
let on_sum[5] = all_6
let on_sel[6] = on_7
let on_sum[6] = all_7
let on_sel[7] = on_8
let on_sum[7] = all_8
let on_sel[8] = on_9
let on_sum[8] = all_9
let on_sel[9] = on_10
let on_sum[9] = all_10
let wrong = vecmax((on_sel lt von) + ((on_sum - on_sel) gt von))

* read OUT against the selected pin's source at each rdy
* Skip dwells 7 (pin 0 at 0 V) and 9 (pin 3 at VDD): the buffer's range is 0.2 V to VDD-0.2 V.
let dif0 = v(OUT) - v(src0)
let dif1 = v(OUT) - v(src1)
let dif2 = v(OUT) - v(src2)
let dif3 = v(OUT) - v(src3)
meas tran err_1 find dif0 at=$&t_rdy1
meas tran err_2 find dif3 at=$&t_rdy2
meas tran err_3 find dif0 at=$&t_rdy3
meas tran err_4 find dif1 at=$&t_rdy4
meas tran err_5 find dif2 at=$&t_rdy5
meas tran err_6 find dif3 at=$&t_rdy6
meas tran err_8 find dif2 at=$&t_rdy8
meas tran err_10 find dif1 at=$&t_rdy10
let errs = vector(8)
let errs[0] = err_1
let errs[1] = err_2
let errs[2] = err_3
let errs[3] = err_4
let errs[4] = err_5
let errs[5] = err_6
let errs[6] = err_8
let errs[7] = err_10

* time break before make at each change
* After dwell k's rdy, take the old gate's fall and the new gate's rise through VDD/2.
meas tran off_1 when v(x1.on0)=$&von fall=1 td=$&t_rdy1
meas tran on_next_1 when v(x1.on3)=$&von rise=1 td=$&t_rdy1
meas tran off_2 when v(x1.on3)=$&von fall=1 td=$&t_rdy2
meas tran on_next_2 when v(x1.on0)=$&von rise=1 td=$&t_rdy2
meas tran off_3 when v(x1.on0)=$&von fall=1 td=$&t_rdy3
meas tran on_next_3 when v(x1.on1)=$&von rise=1 td=$&t_rdy3
meas tran off_4 when v(x1.on1)=$&von fall=1 td=$&t_rdy4
meas tran on_next_4 when v(x1.on2)=$&von rise=1 td=$&t_rdy4
meas tran off_5 when v(x1.on2)=$&von fall=1 td=$&t_rdy5
meas tran on_next_5 when v(x1.on3)=$&von rise=1 td=$&t_rdy5
meas tran off_6 when v(x1.on3)=$&von fall=1 td=$&t_rdy6
meas tran on_next_6 when v(x1.on0)=$&von rise=1 td=$&t_rdy6
meas tran off_7 when v(x1.on0)=$&von fall=1 td=$&t_rdy7
meas tran on_next_7 when v(x1.on2)=$&von rise=1 td=$&t_rdy7
meas tran off_8 when v(x1.on2)=$&von fall=1 td=$&t_rdy8
meas tran on_next_8 when v(x1.on3)=$&von rise=1 td=$&t_rdy8
meas tran off_9 when v(x1.on3)=$&von fall=1 td=$&t_rdy9
meas tran on_next_9 when v(x1.on1)=$&von rise=1 td=$&t_rdy9
compose t_off values $&off_1 $&off_2 $&off_3 $&off_4 $&off_5 $&off_6 $&off_7 $&off_8 $&off_9
compose t_on values $&on_next_1 $&on_next_2 $&on_next_3 $&on_next_4 $&on_next_5 $&on_next_6 $&on_next_7 $&on_next_8 $&on_next_9

* print the worst error and the least gap
if wrong gt 0
  echo "Error: scan: at a rising edge of rdy the expected channel was not the one closed"
else
  let err_mv = 1000 * vecmax(abs(errs))
  let bbm_ns = 1e9 * vecmin(t_on - t_off)
  print err_mv
  print bbm_ns
end
.endc
.end
