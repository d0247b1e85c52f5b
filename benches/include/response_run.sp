* ac responses and one-period DAC pulses to y, for the DACs that the deck lists in response_dacs
* The deck sets response_points, the ac points per decade.
.control
* ac from each source pair in turn (in is vinp and vinn), driven differentially with 1 V, so the
* responses are volts of y per volt of differential drive. The DAC far ends are the held references.
set wr_singlescale
set wr_vecnames
foreach pair in $response_dacs
  alter @v{$pair}p[acmag] = 0.5
  alter @v{$pair}n[acmag] = 0.5
  alter @v{$pair}n[acphase] = 180
  ac dec $response_points 1k 3g
  let re = real(v(yp) - v(yn))
  let im = imag(v(yp) - v(yn))
  wrdata response_{$pair}.txt re im
  alter @v{$pair}p[acmag] = 0
  alter @v{$pair}n[acmag] = 0
end

* The transient's own operating point leaves y a little off balance, and the integrators drift
* from it, so a run with no pulse is written first and the pulse responses are read against it.
tran 10p 220n 0 20p
let y = v(yp) - v(yn)
wrdata pulse_none.txt y

* one-period pulse of 0.1 V differential on each DAC in turn, 20 ps edges, from the same
* operating point; each DAC is set flat again before the next. The levels live in the const
* plot, so that each tran's new plot still sees them. The input is left alone, because its
* balanced level would come back rounded and move the operating point.
foreach pair $response_dacs
  setplot const
  let low_p = @v{$pair}p[dc]
  let low_n = @v{$pair}n[dc]
  let high_p = low_p + 0.05
  let high_n = low_n - 0.05
  alter @v{$pair}p[pulse] = [ $&low_p $&high_p 20n 20p 20p 19.98n 1 ]
  alter @v{$pair}n[pulse] = [ $&low_n $&high_n 20n 20p 20p 19.98n 1 ]
  tran 10p 220n 0 20p
  let y = v(yp) - v(yn)
  wrdata pulse_{$pair}.txt y
  alter @v{$pair}p[pulse] = [ $&low_p $&low_p 20n 20p 20p 19.98n 1 ]
  alter @v{$pair}n[pulse] = [ $&low_n $&low_n 20n 20p 20p 19.98n 1 ]
end
.endc
