* Step study case deck
.options trtol=7
V1 in 0 PULSE(0 1 1n 0.2n 0.2n 10n 20n)
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1
set xtrtol=7
tran 0.1n 1.5u
let trial = 1
repeat 2
  tran 0.1n 1u
end
.endc
.control
shell echo second
.endc
.end
