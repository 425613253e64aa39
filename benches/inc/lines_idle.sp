* Test lines of the column held low: PED and every code line at 0 V (normal mode).
VPED ped 0 0
VC00 c0_0 0 0
VC10 c1_0 0 0
VC20 c2_0 0 0
VC01 c0_1 0 0
VC11 c1_1 0 0
VC21 c2_1 0 0
VC02 c0_2 0 0
VC12 c1_2 0 0
VC22 c2_2 0 0
VC03 c0_3 0 0
VC13 c1_3 0 0
VC23 c2_3 0 0
VC04 c0_4 0 0
VC14 c1_4 0 0
VC24 c2_4 0 0
VC05 c0_5 0 0
VC15 c1_5 0 0
VC25 c2_5 0 0
VC06 c0_6 0 0
VC16 c1_6 0 0
VC26 c2_6 0 0
VC07 c0_7 0 0
VC17 c1_7 0 0
VC27 c2_7 0 0
