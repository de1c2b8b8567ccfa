ZEBIN vcore_brownout: a channel on when VCORE is lost
.include $ROOT/design/zebin_buf.sp
.include $ROOT/design/zebin.sp

* ramp VDD, then VCORE; lose VCORE at 60 us, bring it back at 100 us
* The logic's outputs live on VCORE, so SW0 falls with it. Back from the brown-out the logic is in
* reset (SW0 low) until 130 us, when it asks for channel 0 again.
Vvdd VDD 0 PWL(0 0 20u {vdd})
Vvcore VCORE 0 PWL(0 0 20u 0 30u {vcore} 60u {vcore} 61u 0 100u 0 110u {vcore})
Vsw0 SW0 0 PWL(0 0 40u 0 40.2u {vcore} 60u {vcore} 61u 0 130u 0 130.2u {vcore})
Vsw1 SW1 0 0
Vsw2 SW2 0 0
Vsw3 SW3 0 0

* hold pin 0 at 0.2 V, the others at VDD-0.2 V, each through 10 kOhm
Vlo srclo 0 PWL(0 0 20u 0.2)
Vhi srchi 0 PWL(0 0 20u {vdd - 0.2})
Rsrc0 srclo PAD0 10k
Rsrc1 srchi PAD1 10k
Rsrc2 srchi PAD2 10k
Rsrc3 srchi PAD3 10k

* place the circuit, OUT into 5 pF
x1 PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD 0 VCORE zebin
XCL OUT 0 cap_cmim w=57.7u l=57.7u

.option method=gear reltol=1e-4

.control
save v(x1.on0) v(VCORE) v(VDD)
tran 10n 140u 0 100n
* check the channel before, during and after the brown-out
meas tran on_before find v(x1.on0) at=58u
meas tran on_reset find v(x1.on0) at=125u
meas tran on_after find v(x1.on0) at=139u
let vhalf = v(VDD)[length(v(VDD)) - 1] / 2
if (on_before lt vhalf) or (on_reset gt 0.1) or (on_after lt vhalf)
  echo "Error: vcore_brownout: channel 0 was not on at 58 us, off at 125 us and on at 139 us"
else
* time from VCORE starting to fall to ON falling through VDD/2
  meas tran t_off when v(x1.on0)=$&vhalf fall=1 from=60u to=100u
  let t_us = (t_off - 60u) * 1e6
  print t_us
* read VCORE where the channel opened
  meas tran vcore_at_off find v(VCORE) at=$&t_off
  print vcore_at_off
end
.endc
.end
