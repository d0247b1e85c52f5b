# Layout of the comparator-to-DAC path

The six cells between the second integrator's output and the DAC currents are drawn: the
comparator, the SR latch, the retiming latch, the DAC driver, the DAC switch and the DAC resistors.
Each has a short Magic Tcl script in layout/ that places the kit's device generators, wires them
with paint and labels its ports on metal. `make layout` runs the six scripts and writes build/gds. The OTAs, the
bias, the trimmed capacitor arrays and the wires between cells are not drawn, so the benches keep
estimated loads on those nets.

Each drawn cell has a sign-off configuration of its own (signoff/CELL.toml, kind analog), which
runs DRC, LVS and extraction and judges one short bench on the extracted netlist at tt, ss_cold
and ff_hot. The modulator configuration gives the same cells their layout keys, so the eld, ntf,
function and power benches simulate the extracted path.

## Cells

| cell | matching | area (um2) | wiring (fF) |
|---|---|---|---|
| comparator | input pair as a cross-quad with a dummy at each row end, latch pair and output buffers mirrored about the same axis | 792 | 94.4 |
| sr_latch | set and reset halves mirrored, dout buffer on q and its dummy on qb mirrored | 229 | 36.0 |
| retime | delay chain in the middle, the set and reset halves (clock gate and output NAND) mirrored about it | 425 | 70.5 |
| dac_driver | p and n sides mirrored, drvp and drvn extract to the same wiring | 191 | 33.9 |
| dac_switch | one cell for all four switches; PMOS in its own n-well tapped to vrefp | 142 | 24.2 |
| dac_resistor | p and n halves mirrored, units interleaved in pairs (p p n n p p n n) with a dummy at each row end, each pair in its own guard ring | 1256 | 21.7 |
| dac_resistor3 | three rows drawn like dac_resistor's (Rd3, Rd2 and Rd1 from the bottom), Rd1 from wide units | 3603 | 41.9 |

In the DAC resistors a grounded guard-ring line stands wherever a p pair meets an n pair. The two
halves swing in opposite directions on every DAC edge, so any capacitance between them counts
twice. The first layout interleaved single units and doubled the DAC2 current delay (see the
design failures).

The third-order mode (top cell modulator3) reuses every cell above except the DAC resistors, and
takes its three pairs from dac_resistor3. Each half is four series units of res_high_po, and the
lengths come from .op runs of single units at tt and 27 C, since the contact heads add a fixed
part to each unit and the value is not proportional to l.

| pair | unit | l (um) | unit at tt (kOhm) | half (kOhm) |
|---|---|---|---|---|
| Rd1 | res_high_po_2p85 | 42.64 | 5.000 | 20.0 |
| Rd2 | res_high_po_0p69 | 17.29 | 8.669 | 34.67 |
| Rd3 | res_high_po_0p69 | 15.55 | 7.849 | 31.40 |

Each row is drawn as in dac_resistor, with the same chain order (units 2, 1, 5 and 6
of the row for p, their mirror images for n), pairs behind guard-ring lines and a dummy at each
end. Rd3, whose current reaches the comparator through Rz, lies at the bottom with its ports on
the lower edge, and Rd2 faces it inner side to inner side 1 um away. Rd1 lies on top with its
ports on the upper edge. Rd2's ports open into a 3 um channel between the Rd2 and Rd1 rows, and
two metal2 tracks take them out to the cell's sides (d2p and g2n on the left, g2p and d2n on the
right), so the halves stay mirror images. The Rd1 row, 36.32 um wide against 14.5 um for the
other two, sets the cell's sides, and the cell measures 36.32 by 99.19 um. Both resistor cells
draw their rows with the procedures in layout/resistor_rows.tcl.

Rd1 takes wider units than dac_resistor's Rd1 for matching (see the budgets below). The 2p85 units
carry about three times the poly capacitance, 82 fF a half at tt by the kit's model against 27 fF
for 1p41 units, and DAC1's current now sets the third-order loop delay. The eld bench of
signoff/kemdelta3.toml gives the figures below (`signoff sim signoff/kemdelta3.toml eld`, the
1p41 cell through a copy of that configuration, 2026-12-24). The 3 ns row holds, and the 2 ns
stretch row is now missed at ss_cold.

| eld delay (ns) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rd1 from 1p41 units | 1.701 | 1.883 | 1.545 |
| Rd1 from 2p85 units | 1.825 | 2.043 | 1.636 |

The NAND latch sets its rising output first and its falling output one gate later, so q and qb
cross half supply about 80 ps apart at tt and drvp and drvn about 72 ps apart (extracted latch and
driver, a run outside the benches). The order is the same for both decisions, so the differential
DAC edge is only delayed by half of it, and the eld bench, which takes the later of the two halves,
includes all of it.

## Rows of the drawn cells

Each limit comes from a budget of the modulator. Figures are from `signoff run` of each
configuration on the extracted layout, 2026-12-23, and for dac_resistor3 on 2026-12-24.

| cell | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comparator | offset_nominal (mV, magnitude) | at most 2 | 0.061 | 0.061 | 0.061 |
| comparator | offset_sigma (mV, 30 samples at tt) | at most 10 | 4.96 | | |
| sr_latch | delay (ns) | at most 0.2 | 0.155 | 0.171 | 0.141 |
| retime | delay, clock to the later of rq and rqb (ns) | at most 1.6 | 1.327 | 1.460 | 1.208 |
| retime | spread of that delay over decision times of 0.3 to 0.9 ns (ps) | at most 10 | 2.8 | 1.3 | 4.4 |
| dac_driver | skew (ps) | at most 20 | 2.8 | 12.3 | 1.9 |
| dac_switch | ron (Ohm) | at most 200 | 110.9 | 111.5 | 110.9 |
| dac_resistor | rd1_mismatch (%, 30 samples at tt) | at most 0.3 | 0.233 | | |
| dac_resistor | values (worst abs(R/Rref - 1), %) | at most 1 | 1.2e-11 | 9.3e-12 | 1.5e-11 |
| dac_resistor3 | rd1_mismatch (%, 30 samples at tt) | at most 0.3 | 0.171 | | |
| dac_resistor3 | values (worst abs(R/Rref - 1), %) | at most 1 | 7.2e-12 | 7.5e-12 | 8.8e-12 |

The budgets behind the limits:

- **Comparator offset.** The two integrators ahead of the comparator suppress its offset at the
  input, so it only moves y's DC. Three sigma (30 mV) keeps y's peak, at most 0.53 V in the plan's
  loop, inside OTA2's 1.0 V differential swing with 0.4 V to spare. The nominal sample's offset
  comes from asymmetric wiring alone and is held to a fifth of the sigma budget.
- **Latch delay.** The plan's loop-delay budget is 1.0 ns at tt and 1.5 ns at the worst corner,
  with 0.12 and 0.2 ns for the latch. The row holds the worst-case share at every corner. The tt
  share is exceeded (0.155 ns), and the whole path stays inside its total (eld row).
- **Retiming delay.** The specification's 3 ns loop-delay row must hold with the driver (0.25 ns)
  and the switch and resistor (0.2 ns) behind the retiming latch, and 0.5 ns in reserve at the slow
  corners. The delay chain uses long-channel inverters, whose delay moves less over the corners
  than short ones. The delayed clock rises 1.10, 1.20 and 1.01 ns after the clock at tt, ss_cold
  and ff_hot (retime bench), while the comparator and SR latch take 0.54, 0.61 and 0.50 ns at a
  10 mV input (eld bench), so a decision may come about 0.5 ns late and still be retimed.
- **Retiming spread.** The retimed DAC edge must not follow the decision time, which is the
  reason the cell exists. 10 ps is 0.05 % of the clock period.
- **Driver skew.** A p/n skew injects a common-mode step at both virtual grounds on every DAC edge,
  and a rise and fall difference of the same order that is not noise-shaped. 20 ps is 0.1 % of the
  clock period. The bench drives q and qb with equal complementary edges, so the figure is the
  driver's own.
- **Switch on resistance.** 200 Ohm is 1 % of Rd1.
- **Rd1 matching.** The offset budget leaves 0.5 mV to resistor mismatch. With a 0.6 V input common
  mode the first virtual grounds sit 0.15 V from the DAC's mean level, so each 1 % of Rd1 p/n
  mismatch gives 1.5 mV of input offset. The 30-sample figure passes, but a 200-sample run gives
  0.302 %, so this row has no margin. Rd2's mismatch is absorbed by the first integrator and is
  printed, not judged.
- **Rd1 matching, third-order mode.** dac_resistor3 keeps the 0.3 % limit. With Rin = sqrt(2)·Rd1
  the first virtual grounds sit 0.124 V from the DAC's mean level, so each 1 % costs 1.76 mV and
  0.3 % already takes 0.53 mV. The first cut drew Rd1 from dac_resistor's unit, four 1p41 units
  a half, and missed the row at 0.420 %. The kit's mismatch model gives 0.307 % for that unit
  area and a 300-sample run of the extracted cell gave 0.310 %, so the units sat on the limit by
  construction. The fixed seeds' draws fall on the devices in netlist order, so each cell gets its
  own 30 samples, and which side of the limit they land on is chance. Four 2p85 units a half have
  4.2 times the area and read 0.171 % on the row's 30 samples and 0.150 % on 300 samples at tt
  (`signoff run signoff/dac_resistor3.toml` and `signoff sim signoff/dac_resistor3.toml
  dac_resistor3 --corner tt --samples 300`, 2026-12-24).
- **Resistor values.** LVS does not compare resistor bodies, so each half is held within 1 % of kit
  references of the schematic's width and length in the same bench, where the corner cancels.

## Planted layout fault

tests/faults/dac_switch_well_to_vdd.patch moves the strap from the DAC switch's n-well tap to the
vdd pin instead of the vrefp source bus. LVS in signoff/dac_switch.toml reports the PMOS body on
vdd, so the fault is caught.

## Pictures

The PNG files doc/layout_CELL.png are generated from build/gds by layout/render.py (`make
pictures`).

![comparator](layout_comparator.png)
![sr_latch](layout_sr_latch.png)
![dac_driver](layout_dac_driver.png)
![dac_switch](layout_dac_switch.png)
![dac_resistor](layout_dac_resistor.png)
![dac_resistor3](layout_dac_resistor3.png)
