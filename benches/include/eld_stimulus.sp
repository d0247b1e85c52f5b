* eld comparator input, alternating in sign each cycle
* Six decisions at 10 mV (the first two only settle the loop filter), four at 0.1 mV, four at 300 mV,
* then four held decisions of the last sign, two at 10 mV and two at 0.1 mV.
.param a10=10m a0p1=0.1m a300=300m
vycm ycm 0 {(vrefp+vrefn)/2}
vyp ypsrc ycm pwl(0 {a10/2} 6n {a10/2} 6.2n {-a10/2} 26n {-a10/2} 26.2n {a10/2} 46n {a10/2} 46.2n {-a10/2} 66n {-a10/2} 66.2n {a10/2} 86n {a10/2} 86.2n {-a10/2} 106n {-a10/2} 106.2n {a0p1/2} 126n {a0p1/2} 126.2n {-a0p1/2} 146n {-a0p1/2} 146.2n {a0p1/2} 166n {a0p1/2} 166.2n {-a0p1/2} 186n {-a0p1/2} 186.2n {a300/2} 206n {a300/2} 206.2n {-a300/2} 226n {-a300/2} 226.2n {a300/2} 246n {a300/2} 246.2n {-a300/2} 266n {-a300/2} 266.2n {-a10/2} 306n {-a10/2} 306.2n {-a0p1/2})
vyn ycm ynsrc pwl(0 {a10/2} 6n {a10/2} 6.2n {-a10/2} 26n {-a10/2} 26.2n {a10/2} 46n {a10/2} 46.2n {-a10/2} 66n {-a10/2} 66.2n {a10/2} 86n {a10/2} 86.2n {-a10/2} 106n {-a10/2} 106.2n {a0p1/2} 126n {a0p1/2} 126.2n {-a0p1/2} 146n {-a0p1/2} 146.2n {a0p1/2} 166n {a0p1/2} 166.2n {-a0p1/2} 186n {-a0p1/2} 186.2n {a300/2} 206n {a300/2} 206.2n {-a300/2} 226n {-a300/2} 226.2n {a300/2} 246n {a300/2} 246.2n {-a300/2} 266n {-a300/2} 266.2n {-a10/2} 306n {-a10/2} 306.2n {-a0p1/2})

