Design review findings
======================

The plan was reviewed before design work by readers who had only the specification and the plan.
Each finding below was worked as a concrete case, and the plan was changed where a fix is given.
No limit of the specification was eased. The table also holds cases 12 to 14 from a later reading
of the same documents and the cases of the second reading of the plan (C1 and C2). A test or run
named here exists in the project. Cases D1 to D5 come from one reviewer who had only the specification,
the plan and the later change that puts a high-pass (rake_highpass) between vbp and the comparator.
The change as reviewed had 8 pF and tau = 10 us with the reset switch absent. The fixes below are
what was built. Cases E1 to E9 come from one reviewer who had only the specification and the plan
with its revision after the drawn core (the follower's loop and output stage, the supply split, B3
off while calibrating), reading the follower as first rebuilt, with the output pair at 15 uA, the
capacitor and zero at X and both outputs' copies in each follower. Case E10 is the vcm driver's
budget, which the revision asks to be re-derived here. Case E11 is the followers' start-up against the tank's
release, which the startup row found after the revision. Case E12 is B3's loop with the vlp pin's own loads. Case E13 is
the followers' loop at the ends of supply and temperature. Case E14 comes from one reviewer who had only the
specification, the plan and the lead resistor in n diffusion.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - B1, F1, B2 and F2 at 0.4 deg of lag each make 1.6 deg, which puts -3.5 uS on the tank at tt and
       gives +1.0 dB at f0 against the +0.5 dB limit.
     - serious
     - The loop lag is budgeted as one total. A res_high_po lead resistor in series with C1 (219 ohm a
       degree) sets the net lead to about +1 deg, and R is 34 kohm to keep Q = 4.
     - ``inductor`` bench (rows ``inductor_phase`` and ``inductor_phase_slow``, codes 17, 32, 58);
       ``gain`` row
   * - 2
     - At ff_cold the ladders dump 61 uA into vcm. With 100 ohm of vcm output impedance the X nodes and
       dump buses move by 4.4 mV and the loop lags 1.7 deg.
     - serious
     - The vcm driver is its own cell (``rake_vcm``) budgeted at 12 ohm at 1 MHz, and the inductor bench
       runs with it in place.
     - ``inductor`` bench; ``gain`` row
   * - 3
     - At ss_cold V_C1 reaches 0.81 +- 0.33 V. A source-follower pull-up needs 1.83 V on its gate,
       above the 1.62 V rail.
     - serious
     - ``rake_buffer`` has common-source output devices inside its boosted loop and a low-Vt input.
     - ``buffer_loop`` range case at each corner's supply (``buffer_range`` row; ss_cold is 1.62 V and
       -40 C)
   * - 4
     - vdd ramps with en tied high, so every flop wakes at random and code 0 can drive V_C1 to a rail.
     - serious
     - ``rake_cal`` is held in reset while en or ready is low and resets its code to 32. The ladder
       decoder maps code 0 to 1.
     - supply-ramp case in the ``startup`` bench; reset test of the ``logic`` bench (``logic_reset``
       row)
   * - 5
     - After power-down C and C1 recover only through the resonator (tau up to 2.25 us), so the 6 us
       start-up is missed.
     - serious
     - ``rake_tank`` precharges V_BP and V_C1 to vcm until ready.
     - ``startup`` row, which includes the tank and C1 nodes
   * - 6
     - vcm noise reaches V_BP with a gain of Q at f0, and the 5 uA divider alone gives 96 uV at tt.
       With B1's resonant path the total passes 200 uV at ss_hot.
     - serious
     - The divider node carries 50 pF split between the rails (a pole near 35 kHz with the 90 kohm
       divider), vcm is budgeted at 8 nV/rtHz and the buffers at 15 nV/rtHz. Noise is checked at
       ff_cold as well as at ss_hot.
     - ``noise`` row at every corner
   * - 7
     - Each fault caught by a resonator row reruns it at four corners, 180 CPU minutes for two faults.
     - serious
     - Every planted fault aims at a bench under 2 minutes.
     - CI time, reported with each landing
   * - 8
     - Votes reach the counter two edges after the first flop samples them, so a step of 20 cycles would
       need 130 cycles.
     - minor
     - Steps are 19 cycles, votes are the samples at edges 2 to 17 and the decision is at edge 19, which
       makes 124 cycles from enable and ready.
     - ``lock_cycles`` row; 128-cycle case of the ``logic`` bench (``logic_bench`` row)
   * - 9
     - A sign error through the kit inverter reads lead as lag and ends at code 1 with sat set.
     - minor
     - cmp is high when vbp is above vcm, counting the inverter. The comparator's out is high when
       inp (vcm) is above inn (vbp).
     - ``resonator`` bench (a sign error ends at code 1 and fails ``f0_error``); inverted-detector
       cases of the ``logic`` bench
   * - 10
     - At ss_hot B2 drives 60 uA into ladder 2 plus 2.6 uA for the input offset.
     - minor
     - ``rake_buffer`` handles +-75 uA.
     - ``thd`` row at ss_hot
   * - 11
     - The f0 budget at ff_cold used the running Q and left out the DC error at the comparator, which is
       0.085 % of f0 for each mV.
     - minor
     - The budget uses Q during calibration and carries a 5 mV DC error line, with the zn offset held to
       0.3 uA.
     - ``f0_error`` and ``f0_error_mismatch`` rows
   * - 12
     - The clock still drives the attenuator after calibration. With the input switch open, about 40
       to 70 uV of 1 MHz couples into V_BP while running, at the frequency that the chip measures.
     - minor
     - cal gates the clock in ``rake_tank``, and the attenuator's own switch opens, so its node is
       held at vcm through its resistor.
     - ``supply`` bench, running state with the clock at its pin and vin quiet: ``spur_dbv`` is the
       1 MHz component of vbp over 9 to 19 us (row ``clock_spur``, at most -130 dBV, the noise that
       the ``noise`` row allows at f0 in a 1 Hz bandwidth with Q = 4)
   * - 13
     - vdd ripple at the switching frequency appears at V_BP about 2.55 times larger, and during
       calibration costs up to 0.16 % of f0 for each mV.
     - minor
     - None in the circuit, because no row of the specification covers supply rejection. The gain is
       reported for the datasheet.
     - ``supply`` bench, ``supply_gain_db``: the ac gain from vdd to vbp at 1 MHz while running, at
       code 32, which is the calibrated code at tt only (no row)
   * - 14
     - A low-Vt transmission gate is about four times more resistive at ss, 1.62 V and -40 C, so the
       leg switches need about 100 um, which puts roughly 1 pF on each X node and on vcm.
     - minor
     - The follower's phase margin is taken with the ladder's own switches at their drawn sizes
       (nfet_01v8_lvt 100 um and pfet_01v8_lvt 40 um, L 0.35, in every leg towards X and towards
       the dump bus).
     - ``follower_pm`` row at every corner: each follower case of the ``follower_loop`` bench is the
       extracted rake_core at codes 1, 32 and 63, so the drawn leg switches and the extracted wiring
       sit on X inside the loop. The vcm pin goes to an ideal vcm through 10 ohm there, and the
       switches' load on the real vcm driver is carried by the ``inductor`` bench.
   * - C1
     - The comparator keeps slicing vbp after calibration. Its 1.8 V square wave couples into the tank
       through 1 fF as about 0.23 mV at f0, which no linear row sees.
     - serious
     - The comparator is powered down by cal, so it runs only during calibration, and its output is held
       low by a device.
     - ``comparator`` bench (``off_idd_ua`` and ``out_off``); ``supply`` bench, running state
   * - C2
     - vbp, vlp and vcm had no specified load, so a user's 50 pF on vcm could make the vcm driver ring
       while the bench's small load passes.
     - serious
     - The pins are specified for 0 to 10 pF and at least 50 kohm (vbp, vlp) and 0 to 50 pF (vcm).
       ``buffer_loop`` takes every buffer and the vcm driver at zero and maximum load, and the worst
       margin is the ``buffer_pm`` figure.
     - ``buffer_pm`` row
   * - D1
     - A code step moves vbp's DC by the zn offset times the change of beta1 R1 (30 mV at 3 sigma from
       code 32 to 16 at ff_cold). With tau = 10 us about 37 % of it is left at the ninth vote, so the
       early steps miss the 5 mV line while the last step meets it.
     - serious
     - tau is 2.5 us (4 pF, 625 kohm), which leaves about 2 % at the ninth vote for 3.6 deg of lead
       (Design failures, Detector DC error).
       The DC error figure is the largest mean over the votes of every step, not of the last step.
     - ``detector_dc_error`` row (tt, six samples, 3 sigma); ``dc_error_mv`` of the resonator bench at
       every corner
   * - D2
     - In power-down the capacitor keeps whatever vbp - vcm was, up to 0.9 V, which is still about
       120 mV at the first step's deciding vote and would keep bit 5 wrongly.
     - serious
     - A low-Vt pfet switch empties the capacitor to vcm while ready is low, when the tank also holds
       vbp at vcm. It opens with ready, so the running filter carries no load (Design failures,
       Detector load while running).
     - resonator bench: the calibration transient starts in power-down and enables at 1 us
   * - D3
     - On the tank node the branch would take 0.23 dB of gain at f0.
     - minor
     - None needed: the high-pass hangs on B1's output vbp, not on the tank node, and with the switch
       open it loads vbp with 0.8 uS.
     - ``gain`` row
   * - D4
     - The lead moves the calibrated f0 down by up to 0.29 % at ff_cold, and the model must carry it
       and the settling after each step.
     - minor
     - The f0 rows carry it as built. With tau = 2.5 us the lead is 3.6 deg and moves f0 down by about
       0.4 %, one code at ss_hot and ss_cold. The model reads the high-pass's phase from its buffer
       bench and adds it to the detector's phase at each trial code.
     - ``f0_error`` rows; ``model`` and ``model_residue`` benches
   * - D5
     - vbpd is soft at 1 MHz (4 pF to vbp), so coupling from clk or cmp and the comparator's kickback
       add offset and hysteresis there.
     - minor
     - vbpd carries a 20 fF wire load in the schematic. The comparator bench keeps its stiff source,
       because its delay row judges the comparator alone; the kickback through the high-pass is in
       the resonator bench's calibration.
     - ``comparator`` bench; resonator bench
   * - E1
     - At the slow corners F1's output nfet MNO (W 4) is driven hard at the sinking peak, and MNO's
       and MPO's drains come within 0.14 to 0.21 V of triode at ss_cold, so THD at V_BP and V_LP and
       each follower's own THD stay above their limits there.
     - serious
     - The output pair runs at 15 uA idle with MPO three times as wide and like low-Vt mirrors in the
       zn path (Design failures, Output pair at 5 uA). No fix met the slow corners in three recorded
       attempts (Design failures, Output stage at ss_cold); the rows stand in signoff/pending with
       their figures.
     - ``thd`` and ``thd_vlp`` rows (resonator bench, every corner); ``follower_thd_f1`` and
       ``follower_thd_f2`` rows (follower_large bench, every corner)
   * - E2
     - The large-signal lead at ss_cold stays outside the slow window, and the lead resistor cannot
       bring it back without putting the small-signal lead at the slow corners below its window.
     - serious
     - None in this change beyond the output stage: the amplitude dependence of the lead fell
       (inductor_large at ss_cold from 2.47 to 3.55 deg to 2.15 to 2.79 deg, run R4 of the datasheet),
       but not into the window
       (Design failures, Large-signal lead).
     - ``inductor_phase_large_slow`` and ``inductor_phase_large_high`` rows (inductor_large bench,
       every corner); ``inductor_phase`` rows for the small-signal window
   * - E3
     - The wider output pair, the capacitor and zero at X and the lower X impedance change V_BP's
       noise, which the change does not re-estimate: about 172 uV at tt and 194 to 219 uV at ss_hot
       by the reviewer's scaling, against 200 uV.
     - serious
     - Measured, not estimated: 207.9 uV at tt, 239.5 uV at ss_hot, 147.8 uV at ss_cold and 227.2 uV
       at ff_cold (resonator bench, run R4 of the datasheet), so the row is missed at three corners.
       Three recorded attempts did not bring it back without costing THD or the lead (Design
       failures, Noise with the output pair at 15 uA); the row stands in signoff/pending.
     - ``noise`` row at every corner
   * - E4
     - F1's zn offset current has a sigma of about 1 uA (the nfet copy's 2 um^2 dominates) against the
       plan's 0.3 uA, which moves vbp's DC by the offset times beta1 R1 at each code step and so the
       DC at the detector.
     - serious
     - The detector sees vbp through the high-pass (rake_highpass, tau 2.5 us), so vbp's own DC stays
       off the comparator, and the DC error row is judged over the votes of every step (D1). The
       offset itself is not reduced: the nfet copies stay at W 4, L 0.5, for the balance of the two
       halves' gm at 15 uA.
     - ``detector_dc_error`` row (tt, six samples, 3 sigma); ``f0_error_mismatch`` rows at tt,
       ss_hot and ss_cold
   * - E5
     - The current gain is 1.017 to 1.057 against 1 +- 1 %, and the capacitor at X is 4.0 pF against
       the plan's ceiling of about 3.8 pF.
     - serious
     - None. The gain error is X's impedance over the ladder's output resistance at X, so it is largest
       at code 63; holding 1 % there needs about five times the loop gain at 1 MHz. The capacitor is
       4.0 pF, in series with 3 kohm, because 3 pF left 47.0 deg of margin at ff_cold (Design
       failures, Loop margin with the wider output pair). The gain rows stand in signoff/pending; at
       ff_cold, with 55 ohm at X, zn still reads 1.019 to 1.030, so a systematic copy error adds to
       the impedance term, and its cause is not yet found. X's impedance sits at a phase of about
       140 deg, so its real part is negative and the ladder's conductance raises the gain with the
       code; three compensation changes moved the phase to 128 to 132 deg and code 63 at ss_hot from
       1.057 to 1.049 at best (Design failures, Current gain against the code).
     - ``follower_gain`` row (follower_loop bench, gain_zn and gain_zp at codes 1, 32 and 63, every
       corner)
   * - E6
     - The unused outputs, F1's zp copy and F2's zn path, take about 60 uA of idle current into a
       rail for nothing, and their gates load the output gates a and b.
     - serious
     - Each copy has its own pair of rails as rake_core pins, and rake_analog leaves the unused pair
       open (Design failures, Unused copies).
     - ``supply`` bench (per block, both states); ``follower_loop`` bench, whose F1 and F2 cases leave
       the same rails open
   * - E7
     - With B3 off while calibrating, C1 carries B3's input capacitance while running but not while
       calibrating, so f0 moves a little between the two states; the bias steps when done rises.
     - minor
     - None needed: ready comes from the bias block's own delay, not from B3, and the f0 rows measure
       the running circuit at the code that calibration left, so any shift is inside them.
     - ``f0_error`` rows (resonator bench, calibration with B3 off and the AC sweep with it on);
       ``startup`` row
   * - E8
     - The comparator's offset is shown on six samples only.
     - minor
     - The comparator bench prints the offset over six tt samples; the detector's DC error row, which
       the offset adds to, is a 3 sigma row over the same six samples.
     - ``comparator`` bench (offset, no row); ``detector_dc_error`` row
   * - E9
     - The margin is shown at codes 1, 32 and 63 only; the z outputs' resistance and the follower's
       start-up are not reported.
     - minor
     - The loop benches read codes 1, 2, 15, 31, 32 and 63: the ladder's output resistance at X (3R to
       0.77R) and its legs' switch capacitance there both move the margin, which is least at the
       single-leg codes and at those with the low bits all set (Design failures, Loop margin at the
       ends of supply and temperature); the follower_output bench prints the z outputs' resistance at 1 kHz over vcm +- 0.4 V (rout_zn_mohm,
       rout_zp_mohm), and start-up is the whole circuit's row.
     - ``follower_pm`` row; follower_output bench's ``rout_zn_mohm`` and ``rout_zp_mohm`` (no row);
       ``startup`` row at every corner
   * - E10
     - The vcm driver was held at 12 ohm at 1 MHz, which it does not reach (14.7 ohm at tt, 28 ohm at
       ss_hot), and the current it takes for that is what the followers' output stages need.
     - serious
     - The budget is re-derived from its effect on the lead. By the plan's arithmetic, 30 uA of dump
       current into 60 ohm is 1.8 mV at vcm, about 0.3 deg. Scratch runs of the inductor bench at code
       17 read more: 0.021 to 0.036 deg of lag for each ohm of vcm output resistance over the corners,
       because the two ladders' dump currents reach vcm together and move both X nodes, so 60 ohm
       would cost about 1.3 deg at code 17. The driver was rebuilt at about 95 uA running (Design
       failures, vcm driver idle current over the ranges) with 22 to 51 ohm at the four corners and
       68 ohm at cross_ff_hot. That lag is inside every lead figure, because the inductor and
       resonator benches run with the driver in place.
     - ``inductor_phase`` and ``inductor_phase_slow`` rows (inductor bench, every corner, with the
       vcm driver); ``buffer_pm`` row; ``supply`` bench
   * - E11
     - With the output pair at 15 uA and the larger compensation, both followers' X nodes rise about
       660 mV above vcm for 0.7 us after enable at ss_hot, and the ready delay released the tank
       before they settled, so start-up took 7.98 us at ss_hot against 6.
     - serious
     - The ready delay capacitor is 3 pF (tau about 1 us), so the tank is released after the
       followers settle: 5.21 us at ss_hot and 5.995 us after the supply ramp at ss_cold, the
       slowest case (startup bench, run R4 of the datasheet; Design failures, Follower start-up
       against the tank release). The later ready
       leaves the calibration at 125 cycles at every corner.
     - ``startup`` row (enable and supply ramp, every corner); ``lock_cycles`` row
   * - E12
     - B3 drives only the vlp pin, so without the ladder's 5 kohm its loop read 9.6 deg unloaded.
     - serious
     - Own cell, rake_vlp_buffer: 22 um Miller capacitors, 3 kohm and 5 pF damping.
     - ``vlp_buffer_pm`` row, every corner
   * - E13
     - Fast, low R and C, 125 C, code 31: 42.1 deg; the zeros follow R and C, the crossover the transistors.
     - serious
     - None kept: the network that held 56.2 deg slowed start-up (Design failures). Pending.
     - ``follower_pm_ends`` row
   * - E14
     - ss_hot with the diffusion sheet 10.6 % under poly's: +0.49 dB unloaded, +1.48 dB loaded. The kit moves both sheets together.
     - serious
     - None: only an all-diffusion RLEAD meets the ends. Open.
     - scratch ``resonator_ends`` run (Design failures)
