edge timing reference with known half-supply crossings
* a crosses 0.9 V rising at 2.000 ns and falling at 6.000 ns
va a 0 PWL(0 0 1.9n 0 2.1n 1.8 5.9n 1.8 6.1n 0)
* b follows a by 1.25 ns on both edges
vb b 0 PWL(0 0 3.15n 0 3.35n 1.8 7.15n 1.8 7.35n 0)
* c only falls, through 0.9 V at 4.500 ns
vc c 0 PWL(0 1.8 4.4n 1.8 4.6n 0)
* half is a divided by two
r1 a half 1k
r2 half 0 1k

.tran 10p 10n

.control
set num_threads=1
run
write edges_binary.raw v(a) v(b) v(c) v(half) i(va)
set filetype=ascii
write edges_ascii.raw v(a) v(b) v(c) v(half) i(va)

* two plots in one file, the DC sweep last
set filetype=binary
set appendwrite
write edges_two_plots.raw v(a) v(half)
dc va 0 1.8 0.6
write edges_two_plots.raw v(half)
set filetype=ascii
setplot tran1
write edges_two_plots_ascii.raw v(a) v(half)
setplot dc1
write edges_two_plots_ascii.raw v(half)
.endc

.end
