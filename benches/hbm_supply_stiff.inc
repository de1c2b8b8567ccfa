* ZEBIN HBM bench supply through its pad, bond wire and board

* feed VDD through the supply's pad, bond wire and board
* VSS is the bench ground and the HBM return.
Vsup vsup 0 {vdd}
Rsup vsup vsupl 1
Lsup vsupl VDD 5n
