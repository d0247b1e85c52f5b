Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it with numbers and short
behavioural runs of the loop. A second reading of the plan and the specification added the
cases S1 and S2, and a review of the first cut at transistor level added P1 to P5. The table keeps each failing case, how severe it is, what was changed, and
which bench, test or run in this project covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The ideal single-bit (1 - z^-1)^2 loop at OSR 50 gives 64.2 to 66.4 dB SQNR at
       -3 dBFS over tones and phases (median 65.5 dB), so the 66 dB SNDR row fails before
       any circuit loss.
     - high
     - None inside the fixed architecture. Every other loss is held under 0.5 dB in total,
       and the row stays on the pending list with its best figure. The 72 dB stretch needs a
       third-order loop.
     - Not covered yet: the loop model and its sndr row are on the pending list.
   * - R2
     - Each OTA's closed-loop lag adds loop delay that Rz does not see. With
       beta·GBW = 100 MHz on OTA2 the NTF near fs/4 reads 9 dB and SQNR drops 2.5 dB.
     - high
     - Both OTAs are sized for beta·GBW of at least 500 MHz at every corner, so the lag
       stays under 0.32 ns.
     - ntf bench (ntf_fs4 row, every corner); the stability bench prints each loop's
       unity-gain frequency.
   * - R3
     - A 3-bit trim reaches only 1.225 of nominal C, while the fast-hot corner needs 1.28 to
       1.33, which leaves y peaking past the OTA's swing.
     - high
     - A 4-bit binary trim on both integrating capacitors, with g = 0.10 and a1 = 0.25.
       The trim range was widened again for S1 (see there).
     - The trim search prints its code and residual in every bench that runs the loop
       filter, and stops the run on an end code.
   * - R4
     - The integrators have no DC feedback, so with a fixed input DC one OTA sits at a rail
       and the noise, stability and offset figures describe a saturated circuit.
     - high
     - The noise, stability and offset benches bisect the input DC until x1 and y sit within
       50 mV of their balanced values, print both, and fail otherwise.
     - noise, stability and offset benches (printed x1_mv and y_mv).
   * - R5
     - An 8192-cycle transistor spectrum takes 70 to 100 minutes, past the sign-off run's
       limit, and transient offset samples add two CPU-hours.
     - high
     - The function row measures the signal gain from 1024 bits. The 8192-cycle spectrum is
       a make target (make spectrum) whose result is recorded. Offset comes from the
       operating-point balance in both DAC states.
     - CI's recorded run time in the README.
   * - R6
     - The SR latch drives the DAC directly, so each NRZ edge moves with the comparator's
       decision time, tau_r·ln(10 mV/abs(y)); a single delay at 10 mV hides the loss.
     - medium
     - tau_r is budgeted under 25 ps at ss_cold, and the eld bench prints the delay at
       0.1 mV, 10 mV and 300 mV for the model to use. On the extracted path tau_r reads
       30.2 ps at ss_cold, over the budget, so the loss it costs is left to the loop model and
       the item stands on the pending list.
     - eld bench at every corner; the loop model (not built yet).
   * - R7
     - A start-up test that times settling to the same run's final value passes a bias that
       stays at zero current.
     - medium
     - The target is the operating-point current at full supply, from 1 us and 1 ms ramps,
       and a run that never gets within 5 % fails.
     - startup bench at every corner, and the planted fault that leaves out the start-up
       injector (tests/faults/bias_startup_removed.patch), which the row catches at ss_cold,
       where the bias stays at zero current through the whole 20 us after the ramp.
   * - R8
     - At the fast-hot crossing at 1.71 V the bias runs about 1.8 times its tt current, so
       saturation voltages are largest where y swings most.
     - medium
     - Each block's shortest bench runs once at the crossings before the corners close.
     - make crossings (eld, stability, startup, noise and ntf at slow and fast hot at 1.71 V,
       and three crossings of passives against transistors), run again on 2026-12-23 with the
       comparator-to-DAC path extracted and Rz re-sized. Every row held there. The worst
       figures were 1.203 ns of loop delay, 31.3 ps of comparator tau_r and 6.91 dB of NTF
       (ss_hot_lowv), 59.2 and 47.9 degrees of OTA1 and CMFB2 margin (ss_hot_rclow) and
       36.7 uVrms of noise (ss_hot_lowv). Slow transistors with low RC land on trim code 14, one
       step from the end code.
   * - S1
     - The benches found the trim code on a replica that no cell contained, so a chip's user
       had no way to find it, and the search ran at each corner's temperature, hiding the
       resistor's drift after a static trim.
     - high
     - The replica resistor and MIM unit are a cell (trim_replica) inside the modulator on
       four test pins. Every bench measures it at 27 C on the corner's process and then holds
       that code at the corner's temperature. At 27 C the slow corner needs 0.78 of nominal C,
       which landed on the end code 0 of the old 0.76 + 0.04·trim range, so the range is now
       C = Cnom·(16 + trim)/22, code 6 nominal, giving codes 1 to 13 over the corners.
     - Every bench that runs the loop filter (printed trim_code and trim_residual_pct).
   * - S2
     - Once the sndr row stands as out of reach, nothing limits the circuit's own SNDR loss,
       so a 2 dB or 10 dB loss from a slow comparator would pass.
     - high
     - A project row at every corner will hold the model's SNDR loss to 0.5 dB against the
       ideal loop, over the same fixed tones and starting phases. The 66 dB row is unchanged.
     - Not built yet: the loop model is on the pending list with this row.
   * - P1
     - The 8192-cycle transistor spectrum at tt gave 69.0 dB at bin 41, where the ideal
       continuous-time loop gives about 66 dB, so a model built from the element values alone
       would judge a different circuit.
     - high
     - The loop model will take the loop filter's realised coefficients from transistor runs at
       each corner and must reproduce the recorded spectrum within 1.5 dB at the same case.
     - Not built yet: model/spectrum_check on the pending list.
   * - P2
     - The DAC edge moves with the comparator's decision time (0.824 ns at 0.1 mV and 0.702 ns
       at 300 mV at tt on the schematic), and that pulse-width error is not noise-shaped.
     - medium
     - The model will follow the delay law that the eld bench measures at each corner. On the
       extracted path the law reads 1.022, 0.927 and 0.862 ns at 0.1, 10 and 300 mV at tt.
     - eld bench at every corner; the loop model (not built yet).
   * - P3
     - The NRZ DAC makes the loop sensitive to clock jitter, and no figure tells the user how
       clean the clock must be.
     - medium
     - Jitter will be a seeded input of the model, swept by a make target, with the jitter for
       1 dB of loss in the datasheet.
     - Not built yet: model/long_runs on the pending list.
   * - P4
     - Only a 0.9 V input common mode was simulated. A charge amplifier at 0.6 V puts the first
       virtual grounds at 0.75 V, near the input pair's headroom at ss_cold.
     - medium
     - A make target will run the transistor modulator at input common modes from 0.6 to 1.2 V
       at tt and ss_cold, and the datasheet will state the range that holds the rows.
     - Not built yet: input_cm_sweep on the pending list.
   * - P5
     - q dips by 0.12 V at each clock edge while the decision holds, and the extracted path at
       ss_cold was untested.
     - low
     - The eld bench holds four decisions and prints the largest disturbance at the DAC switch
       gates and at q. On the extracted path the gates move by at most 0.19, 0.16 and 0.35 mV
       (tt, ss_cold, ff_hot) while q dips by 122, 99 and 136 mV.
     - eld bench at every corner (held_gate_disturbance_mv).
