* p/n match and values of DAC resistor pairs, from one operating point
*
* The deck sets the control variable pairs to its pair numbers before this fragment. Pair N runs
* from the switch outputs dNp and dNn to gNp and gNn, which the ammeters vamNp and vamNn hold at
* the virtual ground, and its reference runs from vrefp to refN, held there by vamrefN.

.control
op

* resistance of each half from its own pins, so the switch resistance drops out
* Vector names end in the pair number, since a let keeps the braces of {$n} inside a name.
foreach n $pairs
  let rp$n = (v(d{$n}p) - v(g{$n}p))/i(vam{$n}p)
  let rn$n = (v(d{$n}n) - v(g{$n}n))/i(vam{$n}n)
  let rref$n = (v(vrefp) - v(ref{$n}))/i(vamref{$n})
end

foreach n $pairs
  let kohm = (rp$n + rn$n)/2e3
  echo "rd{$n}_kohm = $&kohm"
end
foreach n $pairs
  let mismatch = 200*(rp$n - rn$n)/(rp$n + rn$n)
  echo "rd{$n}_mismatch_pct = $&mismatch"
end

* Worst value error over the halves. It starts from the first half, as a NaN there must show,
* and it is printed only once a half has been read.
let value_error_pct = 0
let first = 1
foreach n $pairs
  foreach side p n
    let error = 100*abs(r$side$n/rref$n - 1)
    if (first > 0) | (error > value_error_pct)
      let value_error_pct = error
    end
    let first = 0
  end
end
if first < 0.5
  echo "value_error_pct = $&value_error_pct"
end
.endc
