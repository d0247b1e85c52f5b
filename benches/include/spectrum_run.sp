* 8192-cycle record after 64 settling cycles, for the second-order spectrum decks
.include modulator_bench.sp
.include spectrum_tail.sp
