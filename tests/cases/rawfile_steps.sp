raw file case: two steps into an RC, run by tests/rawfile.tcl into build/tests/rawfile
vstep in 0 PWL(0 0 1u 0 1.001u 1 3u 1 3.001u -0.5)
rload in out 1k
cload out 0 1n
.tran 10n 5u 0 50n
.save v(in) v(out) i(vstep)
.end
