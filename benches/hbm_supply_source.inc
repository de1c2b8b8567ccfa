* ZEBIN HBM bench supply that cannot sink

* feed VDD from a supply that cannot sink
* The bench diode Dsup (is 1 mA) drops 5 mV at the idle 0.2 mA and sinks at most its 1 mA of
* saturation current, so the pulse's charge leaves through the rail clamp, as from a board
* regulator. Its saturation current is held at every temperature (eg 0, xti 0): with the default
* law it fell at -40 C until the diode dropped 0.22 V. Then the supply's pad, bond wire and
* board. VSS is the bench ground and the HBM return.
Vsup vref 0 {vdd}
Dsup vref vsup dsup
.model dsup d(is=1m n=1 eg=0 xti=0)
Vsupi vsup vsupm 0
Rsup vsupm vsupl 1
Lsup vsupl VDD 5n
