* ZEBIN test stub: whole circuit with a set offset
* Test stub for benches/offset.sp (a test input, not the IP; ideal elements on purpose).
* zebin: pin 0 draws {iin} (into the bench's 10 kOhm, a drop of iin x 10 kOhm), and
* OUT = PAD0 + {vos}. OUT - source is vos - iin x 10 kOhm; a reading of the pad instead of the
* source, or with the sign swapped, misses it.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
XB PAD0 OUT OUT VDD VSS offset_shift_buf
.ends zebin
.subckt offset_shift_buf INP INM OUT VDD VSS
VVBN VBN VSS {vref}
IIN INP VSS {iin}
BOUT OUT VSS V = v(INP) + {vos}
.ends offset_shift_buf
