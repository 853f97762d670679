* RC step, 1 kOhm into 1 nF
Vstep in 0 PWL(0 0 10n 0 10.001n 1)
R1 in out 1k
C1 out 0 1n
.tran 10n 5u
.end
