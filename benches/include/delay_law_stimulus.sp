* comparator input, alternating in sign each cycle
* Four decisions at 10 mV settle the loop filter. Then four at each level from 0.1 mV to 316 mV in
* steps of sqrt(10), so each level gives two rising and two falling DAC edges.
vycm ycm 0 {(vrefp+vrefn)/2}
vyp ypsrc ycm pwl(0 0.005 6n 0.005 6.2n -0.005 26n -0.005 26.2n 0.005 46n 0.005 46.2n -0.005 66n -0.005 66.2n 5e-05 86n 5e-05 86.2n -5e-05 106n -5e-05 106.2n 5e-05 126n 5e-05 126.2n -5e-05 146n -5e-05 146.2n 0.000158114 166n 0.000158114 166.2n -0.000158114 186n -0.000158114 186.2n 0.000158114 206n 0.000158114 206.2n -0.000158114 226n -0.000158114 226.2n 0.0005 246n 0.0005 246.2n -0.0005 266n -0.0005 266.2n 0.0005 286n 0.0005 286.2n -0.0005 306n -0.0005 306.2n 0.00158114 326n 0.00158114 326.2n -0.00158114 346n -0.00158114 346.2n 0.00158114 366n 0.00158114 366.2n -0.00158114 386n -0.00158114 386.2n 0.005 406n 0.005 406.2n -0.005 426n -0.005 426.2n 0.005 446n 0.005 446.2n -0.005 466n -0.005 466.2n 0.0158114 486n 0.0158114 486.2n -0.0158114 506n -0.0158114 506.2n 0.0158114 526n 0.0158114 526.2n -0.0158114 546n -0.0158114 546.2n 0.05 566n 0.05 566.2n -0.05 586n -0.05 586.2n 0.05 606n 0.05 606.2n -0.05 626n -0.05 626.2n 0.158114 646n 0.158114 646.2n -0.158114 666n -0.158114 666.2n 0.158114 686n 0.158114 686.2n -0.158114)
eyn ynsrc ycm ycm ypsrc 1
