* whole-modulator testbench: source, clock, references and dout load
* The deck sets settle, cycles and bin before including this file.
.include trim_code.sp
.include ../../cells/loop_filter.spice
.include ../../cells/modulator.spice
.include modulator_source.sp
.include tone_source.sp

xmod inp inn clk vrefp vrefn trim0 trim1 trim2 trim3 trim_rtop 0 trim_ctop 0 dout vdd 0 modulator
