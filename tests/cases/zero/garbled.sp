garbled: a measure that finds nothing
V1 a 0 pwl(0 0 1u 1)
R1 a 0 1k
.control
tran 10n 1u
meas tran late find v(a) at=5u
print late
.endc
.end
