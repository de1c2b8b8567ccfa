ZEBIN bbm: break before make of two channels, 0 -> 1 and 1 -> 0

* time the two changes, one dead clock each, as zebin_ctrl does
.param tck=20n
.param ta=5u
.param tb=7u
.csparam ta_pre={ta - 10n}
.csparam ta_post={ta + 200n}
.csparam tb_pre={tb - 10n}
.csparam tb_post={tb + 200n}
.csparam von={vdd/2}
.csparam vonb={vdd-0.5}
* read the shunt's order at 0.5 V
* 0.5 V lies below the hv devices' thresholds at every corner (least 0.52 V, NMOS and PMOS, ff at
* 85 C, at 100 nA a square), so each reading errs on the safe side: TG1 counts as conducting from
* its first 0.5 V of gate drive with the pin at a rail, the shunt likewise.
.csparam vth=0.5

* ramp the supplies
Vvdd VDD 0 PWL(0 0 1u {vdd})
Vvcore VCORE 0 PWL(0 0 1u {vcore})

* drive SW0 and SW1 0/VCORE with 0.2 ns edges through the logic's 1 kOhm drivers
Vsw0 swd0 0 PWL(0 0 3u 0 {3u + 0.2n} {vcore} {ta} {vcore} {ta + 0.2n} 0 {tb + tck} 0 {tb + tck + 0.2n} {vcore})
Vsw1 swd1 0 PWL(0 0 {ta + tck} 0 {ta + tck + 0.2n} {vcore} {tb} {vcore} {tb + 0.2n} 0)
Rsw0 swd0 SW0 1k
Rsw1 swd1 SW1 1k

* hold pin 0 at 0.2 V and pin 1 at VDD-0.2 V through 10 kOhm and the kit's pad model
Vsrc0 src0 0 PWL(0 0 1u 0.2)
Vsrc1 src1 0 PWL(0 0 1u {vdd - 0.2})
Rsrc0 src0 PAD0 10k
Rsrc1 src1 PAD1 10k
XBP0 PAD0 bondpad
XBP1 PAD1 bondpad
XDP0 VDD PAD0 0 diodevdd_2kv
XDP1 VDD PAD1 0 diodevdd_2kv
XDN0 VDD PAD0 0 diodevss_2kv
XDN1 VDD PAD1 0 diodevss_2kv

* place two channels: esd, level shifter, T-switch
XE0 PAD0 NODE0 VDD 0 zebin_esd
XE1 PAD1 NODE1 VDD 0 zebin_esd
XL0 SW0 ON0 ONB0 VCORE VDD 0 zebin_lvsh
XL1 SW1 ON1 ONB1 VCORE VDD 0 zebin_lvsh
XS0 NODE0 BUS ON0 ONB0 VDD 0 zebin_tsw
XS1 NODE1 BUS ON1 ONB1 VDD 0 zebin_tsw

* load BUS with the buffer's input (0.5 pF) and the estimated BUS wire
XCB BUS 0 cap_cmim w=18.3u l=18.3u
Cw_bus BUS 0 20f

.option method=gear reltol=1e-4

.control
save v(ON0) v(ON1) v(ONB0) v(ONB1) v(xs0.sh) v(xs1.sh) v(BUS)
tran 0.05n 8u 0 0.5n

* check that each channel switched: old closed and new open 10 ns before a change, 200 ns after
* the other way round
meas tran a0_pre find v(ON0) at=$&ta_pre
meas tran a1_pre find v(ON1) at=$&ta_pre
meas tran a0_post find v(ON0) at=$&ta_post
meas tran a1_post find v(ON1) at=$&ta_post
meas tran b0_pre find v(ON0) at=$&tb_pre
meas tran b1_pre find v(ON1) at=$&tb_pre
meas tran b0_post find v(ON0) at=$&tb_post
meas tran b1_post find v(ON1) at=$&tb_post
let ok_a = (a0_pre gt von) * (a1_pre lt von) * (a0_post lt von) * (a1_post gt von)
let ok_b = (b1_pre gt von) * (b0_pre lt von) * (b1_post lt von) * (b0_post gt von)
if (ok_a eq 0) or (ok_b eq 0)
  echo "Error: bbm: a channel did not switch (ON0 $&a0_pre $&a0_post $&b0_pre $&b0_post, ON1 $&a1_pre $&a1_post $&b1_pre $&b1_post V)"
else
  * time change A, 0 -> 1: ON0 falls, ON1 rises
  meas tran a_off when v(ON0)=$&von fall=1 td=$&ta_pre
  meas tran a_on when v(ON1)=$&von rise=1 td=$&ta_pre
  meas tran a_onb_new when v(ONB1)=$&vonb fall=1 td=$&ta_pre
  meas tran a_sh_new when v(xs1.sh)=$&vth fall=1 td=$&ta_pre
  meas tran a_on_old when v(ON0)=$&vth fall=1 td=$&ta_pre
  meas tran a_sh_old when v(xs0.sh)=$&vth rise=1 td=$&ta_pre
  * time change B, 1 -> 0: ON1 falls, ON0 rises
  meas tran b_off when v(ON1)=$&von fall=1 td=$&tb_pre
  meas tran b_on when v(ON0)=$&von rise=1 td=$&tb_pre
  meas tran b_onb_new when v(ONB0)=$&vonb fall=1 td=$&tb_pre
  meas tran b_sh_new when v(xs0.sh)=$&vth fall=1 td=$&tb_pre
  meas tran b_on_old when v(ON1)=$&vth fall=1 td=$&tb_pre
  meas tran b_sh_old when v(xs1.sh)=$&vth rise=1 td=$&tb_pre
  * take the gap at VDD/2, and the shunt's margins: ONB at VDD-0.5 V less SH at 0.5 V on closing,
  * SH at 0.5 V less ON at 0.5 V on opening
  let bbm_a_ns = 1e9 * (a_on - a_off)
  let bbm_b_ns = 1e9 * (b_on - b_off)
  let bbm_ns = bbm_a_ns
  if bbm_b_ns lt bbm_ns
    let bbm_ns = bbm_b_ns
  end
  let shunt_open_ns = 1e9 * (a_onb_new - a_sh_new)
  let so_b = 1e9 * (b_onb_new - b_sh_new)
  if so_b lt shunt_open_ns
    let shunt_open_ns = so_b
  end
  let shunt_close_ns = 1e9 * (a_sh_old - a_on_old)
  let sc_b = 1e9 * (b_sh_old - b_on_old)
  if sc_b lt shunt_close_ns
    let shunt_close_ns = sc_b
  end
  let shunt_margin_ns = shunt_open_ns
  if shunt_close_ns lt shunt_margin_ns
    let shunt_margin_ns = shunt_close_ns
  end
  print bbm_ns
  print bbm_a_ns
  print bbm_b_ns
  print shunt_open_ns
  print shunt_close_ns
  print shunt_margin_ns
end
.endc
.end
