* bench waveform for the post script: time, clk, dout, u and y
.control
let clk = v(clk)
let dout = v(dout)
let u = v(inp) - v(inn)
let y = v(xmod.yp) - v(xmod.yn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk dout u y
.endc
