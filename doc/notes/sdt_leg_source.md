# Bias kick from the SDT legs' sources

The first SDT cell had its edge switch below the middle node and the legs below the switch, so every edge pulled the legs' sources from about 0.5 V to ground. The legs' gate-source charge went straight into the bias line, and the cells disturbed each other: the 200 ps step of the SAR core read 164 ps or 186 ps depending on which edge came first, with the bench's bias line undecoupled (hand run at tt).

The switch now sits between the middle node and the legs, and the legs' sources stay at ground, so the line sees only their drain overlap. The line also needs a large capacitor; the TDC benches use 2 pF. The residue still moves by about 3 ps across a bin from what is left of this coupling, which is one of the step errors of the error budget.
