* ZEBIN HBM bench supply that cannot sink

* feed the board from a supply that cannot sink
* The bench diode Dsup (is 1 mA) drops 5 mV at the idle 0.2 mA and sinks at most its 1 mA of
* saturation current, so the pulse's charge goes into the board's capacitor and the rail clamp, as
* from a board regulator. Its saturation current is held at every temperature (eg 0, xti 0): with
* the default law it fell at -40 C until the diode dropped 0.22 V. Vsupi reads the supply's current.
* VSS is the bench ground and the HBM return.
Vsup vref 0 {vdd}
Dsup vref vsup dsup
.model dsup d(is=1m n=1 eg=0 xti=0)
Vsupi vsup vbrd 0

* decouple the board with 100 nF
* An 0402 ceramic capacitor: 20 mOhm and 0.5 nH in series.
Cbrd vbrd cbrd1 100n
Rbrd cbrd1 cbrd2 20m
Lbrd cbrd2 0 0.5n

* reach VDD through the board, the package, the bond wire and the pad
Rsup vbrd vsupl 1
Lsup vsupl VDD 5n

* power the part: channel 0 on, the pins at VDD/2
.param vcore_b={vcore} vsw0={vcore} vpin={vdd/2}

* start the reference in the operating point
* Without it the operating point failed at ss ("timestep too small", node vdd); the pulse's figure
* does not depend on it, and a reference that did not start would still clamp.
.nodeset v(x1.xb.xbias.n2)=0.75 v(x1.xb.vbn)=0.9

* save the supply's current for the stress reader's run
.save i(Vsupi)
