* Temperature probe, resistor with tc1 and a BSIM4 transistor
.temp 25
.model nch nmos level=54 version=4.5
Vr r 0 1
R1 r 0 1k tc1=0.004
Vd d 0 1.0
Vg g 0 0.8
M1 d g 0 0 nch w=1u l=0.5u
.tran 1n 10n
.end
