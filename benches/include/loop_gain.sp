* Differential and common-mode loop gains of OTA number $stage, broken in place by Tian's method
* The deck sets stage and the load-side nodes loadp and loadn, and defines tian().
.control
alter @v.xlf.vbreak{$stage}p[acmag] = 1
alter @v.xlf.vbreak{$stage}n[acmag] = 1
ac dec 20 1k 10g
let tv = -(v(xlf.o{$stage}p) - v(xlf.o{$stage}n))/(v($loadp) - v($loadn))
set voltage_plot = $curplot
alter @v.xlf.vbreak{$stage}p[acmag] = 0
alter @v.xlf.vbreak{$stage}n[acmag] = 0
alter @i.xlf.iinject{$stage}p[acmag] = 1
alter @i.xlf.iinject{$stage}n[acmag] = 1
ac dec 20 1k 10g
let ibreak = i(v.xlf.vbreak{$stage}p) - i(v.xlf.vbreak{$stage}n)
let ti = ibreak/(2 - ibreak)
let t = tian({$voltage_plot}.tv, ti)
alter @i.xlf.iinject{$stage}p[acmag] = 0
alter @i.xlf.iinject{$stage}n[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ota{$stage}_ugf when tdb=0 fall=last
meas ac ota{$stage}_phase find tph when tdb=0 fall=last
let ota{$stage}_pm_deg = 180 + ota{$stage}_phase - 360*floor((360 + ota{$stage}_phase)/360)
let ota{$stage}_ugf_mhz = ota{$stage}_ugf/1e6
let pm = ota{$stage}_pm_deg
let ugf = ota{$stage}_ugf_mhz
echo "ota{$stage}_pm_deg = $&pm"
echo "ota{$stage}_ugf_mhz = $&ugf"

alter @v.xlf.vbreakcm{$stage}[acmag] = 1
ac dec 20 1k 10g
let tv = -v(xlf.cm{$stage}drive)/v(xlf.cm{$stage}load)
set voltage_plot = $curplot
alter @v.xlf.vbreakcm{$stage}[acmag] = 0
alter @i.xlf.iinjectcm{$stage}[acmag] = 1
ac dec 20 1k 10g
let ibreak = i(v.xlf.vbreakcm{$stage})
let ti = ibreak/(1 - ibreak)
let t = tian({$voltage_plot}.tv, ti)
alter @i.xlf.iinjectcm{$stage}[acmag] = 0
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cmfb{$stage}_ugf when tdb=0 fall=last
meas ac cmfb{$stage}_phase find tph when tdb=0 fall=last
let cmfb{$stage}_pm_deg = 180 + cmfb{$stage}_phase - 360*floor((360 + cmfb{$stage}_phase)/360)
let cmfb{$stage}_ugf_mhz = cmfb{$stage}_ugf/1e6
let pm = cmfb{$stage}_pm_deg
let ugf = cmfb{$stage}_ugf_mhz
echo "cmfb{$stage}_pm_deg = $&pm"
echo "cmfb{$stage}_ugf_mhz = $&ugf"
.endc
