* DAC far ends flipped to dout = 0, over the DAC numbers that the deck lists in dacs
.control
let offset_refp = v(vrefp)
let offset_refn = v(vrefn)
set offset_high = "$&offset_refp"
set offset_low = "$&offset_refn"
setplot const
let offset_first = balance_vin

foreach dac $dacs
  alter vd{$dac}p dc = $offset_high
  alter vd{$dac}n dc = $offset_low
end
alter vinp dc = $offset_low
alter vinn dc = $offset_high
.endc
