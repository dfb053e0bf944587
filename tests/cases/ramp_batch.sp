slow ramp for the batch raw file
* a rises from 0 to 1.8 V over 10 ns, so it crosses 0.9 V at 5.000 ns
va a 0 PWL(0 0 10n 1.8)
r1 a 0 1k

.tran 0.1n 10n

.control
set num_threads=1
.endc

.end
