Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix that was made.

Whole circuit
-------------

Gyrator lag
   The first assembled circuit at tt gave +20.9 dB at f0 and 488 uV rms of noise, because the
   gyrator's net phase at 1 MHz was a lag of 8.9 to 14.3 deg (inductor bench at codes 32 and 58) in
   place of the planned lead. The blocks lag far more than the plan's 0.4 deg each: each buffer lags
   about 2 deg into the ladder, and the follower's inductive X impedance (440 ohm at tt) lags the
   legs switched to X. Fix: the lead resistor in series with C1 was raised from 877 ohm to
   2.52 kohm, and then lowered to 1.85 kohm once the follower's X impedance fell (below). The lead
   still moves with the code at the slow corners, which is still open.

Large-signal runaway at the slow corners
   With 200 mV at f0, the resonator at ss_hot and ss_cold grew into a rail-to-rail relaxation
   oscillation within 10 us, and calibration there ended at code 48. F2's X node was the first to
   leave virtual ground, at about 26 uA of signal: the folded cascode's output branch carried only
   7 uA into 6.3 pF of compensation, so the output gates slewed, and the class-AB floating source,
   sized for 5 uA, took the rest of that branch and cut the output quiescent current to 1.5 uA at
   ss_cold. Fix: the floating source is sized to the branch current, the second-stage tail is 20 uA
   so the branch carries 12 uA, and the compensation is smaller and faster (below). In the 200 mV
   run the F2 X node then stays within 20 mV of vcm at ss_hot, and the resonator bench calibrates to
   code 56 at ss_hot and 50 at ss_cold. One of six ss_hot mismatch samples (the resonator bench with
   six samples at ss_hot) still grows into the oscillation in the 200 mV run, with 812 mV of swing,
   though its calibration ends within 2.3 % of the clock. With the follower's output devices and
   copies at twice the area (Follower, Copy mismatch) no ss_hot sample grows: the six swing from 288
   to 321 mV (the resonator bench with the extracted core on commit 583f0d9, four corners with six
   samples each).

THD at ss_hot
   THD stays above -40 dB at ss_hot. The distortion is second order and comes from F2's X node,
   which carries about 10 mV of 2 MHz, because the class-AB output needs a strongly non-linear gate
   drive for 26 uA peaks at 5 uA of quiescent current and the loop has too little gain at 2 MHz and
   125 C to hide it. Three attempts were recorded, each with the 200 mV transient at code 56 and
   ss_hot: the follower as built gives -31.4 dB (resonator bench); output devices and copies 1.5
   times wider with the compensation slowed back to 56 deg at ff_cold give -35.5 dB; the same output
   stage with the faster compensation gives -40.4 dB but only 45.7 deg of margin at ff_cold. The
   wider output stage also costs 27 uA, which the supply row does not leave. The output cascodes'
   own bias (Follower, Output cascode headroom) took the schematic to -36.0 dB; the extracted core
   gave -33.8 dB. With the high-pass of 2.5 us and the follower's copies at twice the area the
   extracted core gives -36.0 dB at ss_hot (code 56) and -39.0 dB at ss_cold (code 49), and -45.2
   and -49.1 dB at tt and ff_cold (the resonator bench with the extracted core on commit 583f0d9,
   four corners with six samples each). With the output pair at 15 uA (Follower, Output pair at
   5 uA) run R4 of the datasheet reads -41.9 dB at ss_hot and -39.1 dB at ss_cold; the source is
   now F1's zn output stage at ss_cold (Follower, Output stage at ss_cold). Open at ss_cold.

Overload
   With 400 mV peak at f0 for 10 periods, the resonator at tt, ss_hot and ss_cold went rail to rail
   within three periods and stayed in a relaxation oscillation when the input returned to 200 mV. At
   tt F2 lost its X node near 43 uA because its output pfet was in triode (Follower, Output cascode
   headroom). With that fixed, tt and ff_cold recover (0.01 mV), and two causes remain at the slow
   corners. At ss_hot, B2's input leaves its range below vcm - 0.41 V. There the n pair's tail has
   collapsed and the p pair's drains meet its 0.72 V nfet diode load, so both pairs are off and the
   output runs 200 mV below the input. At ss_cold, F2's output pfet runs out at about 60 uA of
   sourcing current once C1 passes 0.55 V. Two buffer attempts were recorded (buffer_loop and a DC
   sweep of the buffer into 7 kohm at ss_hot and ss_cold). Wider, shorter mirror loads (nfet W 12,
   L 2 and pfet W 32, L 2) made the buffer saturate without reversing, and ss_hot then recovered,
   but gain over +-400 mV fell to 0.915 at ss_hot and 0.988 at ss_cold and noise rose 13 %. A wider
   nfet load alone (W 12, L 4) put the buffer's margin at ff_cold at 44.2 deg, below the 45 deg row,
   and its gain over +-400 mV at ss_hot at 0.943. Both were taken back. The third attempt kept the
   loads and moved their gates about 0.1 V away from the pair drains, through a resistor
   (res_high_po, 130 to 170 um) carrying 0.6 uA and bypassed by 0.2 pF on each side. The buffer then
   saturated without reversing from vcm - 0.6 V to vcm + 0.6 V at all four corners and met every
   buffer row (gain over +-400 mV 0.9902 at ss_hot, margin 47.2 deg at ff_cold), but the resonator
   at ss_hot still failed to recover (772 mV) and the calibrating supply rose to 797 uA. In that run
   both followers reached their +-60 uA before B2 left its range, with F1's X node 135 mV from vcm,
   so the buffer alone cannot close the case at ss_hot. It was taken back, because it spends 5 uA of
   the last 8 uA of supply without meeting the row. Open at ss_hot and ss_cold, where the follower's
   output range is the cause.

Large-signal lead
   The gyrator's net lead grows with amplitude, because the class-AB output's mean transconductance
   rises with the signal and the follower's inductive X impedance falls. With the extracted core,
   200 mV on the tank reads 2.0 to 2.6 deg at tt, 1.4 to 2.6 deg at ss_hot and 2.6 to 3.6 deg at
   ss_cold (inductor_large bench), against 0.7 to 1.6, -0.4 to 1.4 and -0.4 to 1.3 deg in small
   signal (inductor bench, codes 17, 32 and 58; both benches in the clean-clone run of .ci/run on
   commit 3b7c1b0, with the follower's copies at twice the area). A shorter lead resistor (L 5.6 um)
   moved every corner down by 0.8 to 1.0 deg and put the small-signal lead at ss_hot and ss_cold
   below the slow window (-1.38 deg), so the lead resistor was left as it was. No value of the lead
   element can serve, because it moves every code and amplitude together: at ss_cold the figures
   span -0.44 to 3.55 deg and at ss_hot -0.40 to 2.55 deg, wider than the slow window's 2.6 deg. The
   amplitude dependence itself must fall by at least 1.3 deg, which is a change to the follower's
   output stage.

   With the output pair at 15 uA and the capacitor and zero at X, run R4 of the datasheet reads
   2.15 and 2.79 deg at ss_cold (codes 17 and 32) and 2.38 deg at code 58, against 1.38, 1.79 and
   1.15 deg in small signal there and 0.66, 1.17 and 0.24 deg at ss_hot, where code 58 is nearest
   the slow window's -0.6 deg. Four attempts were recorded on that circuit (commit 585ceb0), each
   as the inductor_large bench at ss_cold and the inductor bench at ss_hot on the extracted core.
   RLEAD at L 4.45 in place of 5.2 moved ss_cold's large-signal figures to 1.22, 1.86 and 1.45 deg,
   which meets the rows, but moved ss_hot's small-signal lead by 1.02 deg to -0.36, 0.15 and -0.78
   deg, below the window at code 58. Because ss_hot's small-signal figure moves about 1.1 times as
   far as ss_cold's large-signal one, no length meets both: ss_cold needs at least 0.79 deg of
   shift and ss_hot allows at most 0.84 deg, which is 0.77 deg at ss_cold. The output pair at
   20 uA (MFNB1 W 1.79, MFPB1 W 18.7) read 1.66, 2.48 and 1.96 deg at ss_cold and -0.37 deg at
   ss_hot and code 58, with the small-signal lead at ss_cold falling by as much (0.80, 1.33 and
   0.41 deg), so the amplitude dependence did not fall, and F1's margin at ff_cold and code 63 fell
   to 53.1 deg. RZ0 at twice its length (Output stage at ss_cold) read 1.89, 2.57 and 2.05 deg at
   ss_cold and -0.25 deg at ss_hot and code 58, and at three times 1.70, 2.40 and 1.81 deg and
   -0.57 deg, with 40.8 deg of margin at ff_cold. None was kept.

   The lead resistor in n diffusion (Gain at the ends of supply and temperature) takes 1.05 deg off
   the large-signal lead at ss_cold and adds 0.14 deg at ss_hot, which is the split that no length
   of res_high_po could give. Run R10 reads 1.08 and 1.72 deg at ss_cold (codes 17 and 32) and 1.32 deg
   at code 58, and 1.16, 1.94 and 1.28 deg at ss_hot, so both slow rows are met, with 0.06 deg to
   spare at ss_hot and code 32.

Detector DC error
   vbp - vcm during the last calibration step spread with a sigma of 11.9 mV over six tt samples.
   Most of it is F1's zn offset current (sigma 1.05 uA in the follower_loop bench) times the
   ladder's beta1 R1, because the class-AB copies run at 5 uA in weak inversion and mismatch by
   about 20 % of that. Area alone would need about a hundred times the copies' area, on the output
   gates, to reach the follower's own 0.1 uA sigma. Fix: the comparator now sees vbp through a
   high-pass (rake_highpass, 4 pF and 1.25 Mohm, tau 5 us), so vbp's DC stays off the detector. The
   resonator bench prints the DC at the comparator's inputs over the votes of each step and keeps
   the largest, and vbp's own offset beside it. That left -6.46 mV at 3 sigma, carried by the first
   two steps, because each code step moves vbp's DC and 14 % of the change was still there at the
   deciding vote. Fix: tau is 2.5 us (625 kohm), which leaves 2 % and gives 3.23 mV at 3 sigma over
   the same six tt samples (resonator bench). The high-pass now leads by 3.6 deg at 1 MHz, which
   moves the calibrated f0 down by about 0.4 %, so ss_hot calibrates to code 56 (-0.93 %) in place
   of 57 (+0.84 %) and ss_cold to 49 (+1.20 %) in place of 50 (+2.29 %). With the follower's copies
   at twice the area (Follower, Copy mismatch) the figure is 2.44 mV at 3 sigma over the six tt
   samples, and vbp's own offset spreads from -9.1 to +8.8 mV (the resonator bench with the
   extracted core on commit 583f0d9, four corners with six samples each).

Detector load while running
   The high-pass's reset switch was first driven by cal, so it also closed after calibration and
   put 4 pF from vbp to vcm while running. That raised the gain at f0 by 0.07 to 0.28 dB and the
   noise at ss_hot to 204.8 uV. Fix: the switch follows ready, so it only empties the capacitor in
   power-down, while the tank holds vbp at vcm.

Supply current over the limit
   The faster follower and the doubled preamplifier current put the calibrating supply at 838 uA.
   Fix: every block now gets 5 uA from the bias block in place of 10 uA, into a diode of half the
   size, which saves about 30 uA. The first try used pfet mirror outputs of half the reference's
   width, and the narrow-width effect made them 8 % strong (5.32 uA), which raised every block's
   current with it. Fix: the reference and its cascode are two units of the output devices.

vlp buffer at half bias
   Biasing the vlp buffer at half current to save 35 uA made vlp settle last at start-up, 7.0 us at
   ss_hot and 7.8 us at ss_cold. Fix: the buffer was put back at full current and the bias savings
   above pay for it.

Ready during a supply ramp
   With en tied high and vdd ramping, ready followed vdd up from 1.5 us because the RC node that
   delays it started at ground, so the tank precharge let go before the bias was up and vc1 was
   124 mV from vcm when ready finally settled. Start-up after the ramp took 6.4 us at ss_cold. Fix:
   the delay capacitor returns to vdd, so ready stays low while vdd rises; start-up after the ramp
   is 6.0 us there.

vcm in power-down
   vcm started at 1.66 V after a long power-down and took 18 us to settle, because the divider was
   switched off with en, so its node floated to the level set by leakage, and the 20 pF filter
   capacitor inside the vcm driver sat on one rail only. Fix: the divider is always on (5 uA), its
   360 kohm filter resistor was dropped, and 25 pF to vdd balances the 25 pF to vss so that the node
   follows a supply ramp at vdd/2.

Tank ringing after precharge
   The tank was released from its precharge at ready, about 0.1 us after enable, while vcm was still
   overshooting by 40 mV. The resonator then rang for 5 us and start-up took 6.0 us. Fix: ready is
   delayed by an RC of about 0.7 us inside the bias block, and start-up fell to 3.5 us.

Follower start-up against the tank release
   With the output pair at 15 uA, its wider pfets and the larger compensation capacitors, both
   followers' X nodes rose about 660 mV above vcm for 0.7 us after enable at ss_hot while their
   loops slewed, and the ready delay of 0.7 us released the tank while they were still out. The tank
   was left with about 330 mV and start-up took 7.98 us from enable at ss_hot, and 6.01 us after the
   supply ramp at ss_cold (startup bench in a whole signoff run on commit 500130f); the commit before the follower
   change read 5.24 to 5.55 us at ss_hot (a scratch run). Fix: the ready delay capacitor is 3 pF in
   place of 2 pF, so the tank is released after the followers settle. A scratch run of the startup
   deck with that capacitor read 3.71 and 4.21 us at tt, 5.21 and 4.28 us at ss_hot, 4.49 and
   5.995 us at ss_cold and 2.55 and 3.14 us at ff_cold (enable and supply ramp); 4 pF read 5.62 us
   at ss_hot and 6.05 us after the ramp at ss_cold, because the later release rings after the ramp.

Gain at the ends of supply and temperature
   With the res_high_po lead resistor, the whole circuit calibrated at 1.62 V and 125 C with fast
   transistors and low R and C read +0.897 dB at f0 (code 21), and at 1.98 V and -40 C with slow
   transistors and high R and C -2.087 dB (code 50), against -1.5 to +0.5 dB (resonator_ends bench,
   on commit c29864d). The gain reads the gyrator's net loss. Each buffer lags 1.65 deg at ff, 1.98 V
   and -40 C and 2.91 deg at ss, 1.62 V and 125 C, and the followers' lag moves the same way, while
   res_high_po rises only 7.8 % from -40 to 125 C, so the net lead at 1 MHz fell by 1.2 to 1.5 deg
   from cold to hot at each process. Fix: RLEAD is res_generic_nd (W 1, L 12.5), the same 1475 ohm
   at tt and 27 C, which rises 26 % from -40 to 125 C. The gain then lies within -1.366 and
   +0.349 dB at all twelve ends (run E2), and the large-signal lead at the slow corners, which the
   same temperature drift had held above 2.0 deg at ss_cold, falls to 1.94 deg or less (run R10).
   The start-up it then missed is the next entry. The fix follows
   temperature only. Supply still moves the gain by about 1.2 dB at ss and -40 C (-0.20 dB at 1.62 V,
   -1.37 dB at 1.98 V), and the crossings of R and C with the transistors are unchanged.

   One reviewer, given only the specification, the plan and this change, found that the kit moves
   the diffusion and poly sheets together while silicon need not. A scratch run at ss_hot with RLEAD
   shortened to L 11.17, the diffusion's ff value against its ss value, read +0.488 dB unloaded and
   +1.479 dB loaded at 1.62 V and 125 C, and +0.417 dB unloaded at 1.62 V and -40 C. Splitting RLEAD
   into diffusion and res_high_po would cut that, but it gives back the temperature slope that the
   ends need, so the change stands with this open risk (Design review E14). The reviewer also read
   the 1.94 deg of large-signal lead at ss_hot and code 32 against the plan's 1.75 deg window there.
   ss_hot calibrates at codes 57 and 58, where it reads 1.28 deg, and the project's row (2.0 deg) is
   met.

Buffer gate filters against start-up
   With the lead resistor in n diffusion, start-up after the supply ramp at ss_cold read 6.035 us
   against 6 (run R9, .ci/run on a clean clone of 9b3b138, 5.995 us before), with the tank last to settle. The tank was
   released 0.41 us after the ramp, but the gate filters of B1 and B2 (R3 and R4 of W 0.35 and L 100
   with C3 and C4 of 70 by 70 um) were still moving by 0.3 to 0.76 V between 2.2 and 3.3 us after
   it. That drove the tank to 31 mV, and the ring decayed with the higher Q that the new lead
   resistor leaves at -40 C. A ready delay capacitor 10 % smaller or larger read 6.025 and 6.055 us
   (and 7.125 us at ss_hot for the smaller), precharge switches at half width 6.035 us, and RLEAD at
   L 12.8 and 13.45 6.035 and 6.025 us. Fix: C3 and C4 are 49.5 by 49.5 um in rake_buffer and
   rake_vlp_buffer, which halves the filters' time constant. Start-up is then 4.07 us at ss_cold and
   4.59 us at ss_hot, and noise, THD and the buffer margins move by less than 2 % (run R10).

Gain with the outputs loaded
   With 10 pF and 50 kohm to vcm on vbp and vlp and 50 pF on vcm, the gain at f0 is 0.2 to 0.9 dB
   higher than unloaded. It reads +0.976 dB at ff, 1.62 V and 125 C, +0.715 dB at tt there and
   +0.501 dB at ss_hot (runs E2 and R10), against +0.5 dB. The lead resistor's change is the first
   attempt recorded here. It brought ff, 1.62 V and 125 C down from +1.563 dB, and ss_hot from
   +0.758 dB, the old tank's figure in the same loaded sweep at code 57. At ff, 1.62 V and 125 C
   (code 21) the vbp load adds 0.37 dB, of which 0.31 dB remains with the load returned to an ideal
   source at vdd/2. That share comes through B1's output impedance, since B1 drives the pin and
   ladder 1 from one node. The vlp load adds 0.235 dB, and only 0.015 dB with an ideal return, so its
   current reaches the gyrator through the vcm driver, the X nodes' reference. 50 pF on vcm alone
   adds nothing.

   The second attempt was a separate rake_vlp_buffer from the tank to the vbp pin, fed from an ideal
   5 uA in a scratch deck, with B1 left for ladder 1 and the high-pass. It cut the vbp share to
   0.09 dB, but its input on the tank raised the unloaded gain by about 0.24 dB, so the loaded gain
   at ff, 1.62 V and 125 C was +0.935 dB. The third fed B3 from vc1b in place of vc1, and the vlp
   share stayed at 0.21 dB. Neither was kept. Lowering the gain by a longer lead resistor cannot help
   either. The unloaded gain at ss, 1.98 V and -40 C (-1.366 dB) and the loaded gain at ff, 1.62 V and
   125 C (+0.976 dB) are 2.34 dB apart, wider than the 2 dB window. At ss_hot alone the loaded gain
   misses by 0.001 dB, and more lead there would take the large-signal lead at code 32 (1.94 deg)
   past its 2.0 deg row. The fix lies in B1's output impedance at 1 MHz and the vcm driver's, or in
   separate drivers for the pins. Open.

Follower
--------

Dsub model error
   nfet_01v8 at W 4, L 1, nf 2 falls in a model bin whose negative Dsub is a fatal error. Fix:
   L 1.2.

Class-AB bias collapse
   A two-diode class-AB bias stack of pfet_01v8 (threshold about 0.96 V at tt) left no headroom.
   Fix: low-Vt devices in the output path.

Floating pmos off
   The floating class-AB pmos was cut off by body effect with its body at vdd. Fix: body tied to its
   own source.

Cascode headroom
   A single diode put the output cascode source 0.5 V below vdd, and at 40 uA the fixed cascode bias
   put the mirrors in triode. Fix: a replica stack setting about 0.25 V, and wider cascodes and
   mirrors.

zn gain error
   zn was 2.3 % low because the copy drain sat at 0.48 V against X at 0.9 V through L 0.5 cascodes.
   Fix: L 1 cascodes and a regular-Vt nfet mirror.

zn lag
   zn lagged 1 deg at 1 MHz through an oversized pfet mirror (W 36, L 1). Fix: W 18, L 0.5.

X impedance
   The first cut's X impedance was 439 ohm at tt and 1.1 kohm at ss_hot, inductive, which made the
   gyrator's net lead move by 3.7 deg across codes at tt. Fix: a second integrating stage (a low-Vt
   pair with a mirror load, integrating on 1.25 pF in series with 18.8 kohm) ahead of the folded
   cascode. The impedance fell to 254 ohm at tt and the spread to 1.1 deg.

Preamplifier drive
   Feeding the second stage from a replica diode in place of the preamplifier's diode node cost
   20 deg of margin at code 63, because that node carries a proportional path that the loop needs.
   Fix: the diode node drives the folded cascode directly.

Output cascode headroom
   The output pfets' cascodes shared their bias with the folded cascode, which left the output
   pfet 175 mV of drain-source voltage at tt and 190 mV at ss_hot. At 40 uA of sourcing current it
   was in triode with its gate at 0.76 V, and X was lost near 60 uA, which set the overload case's
   limit at tt. Fix: the output cascodes, the copies' cascodes and the zn mirror's cascodes get
   their own replica bias (MB2B, MCQ1, MCQ2) about 0.2 V lower, and the two replicas share the old
   5 uA. X now holds +-60 uA at tt and ss_hot. Lowering the shared bias instead cost the folded
   cascode its headroom (narrower cascodes) or raised the X impedance at ss_hot to 374 ohm.

Extracted loop margin
   The follower loop in the extracted rake_core has 49.7 deg of margin at tt and 46.2 deg at
   ff_cold at code 1, against 59 and 57 deg on the schematic (follower_loop bench). Scaling the
   extracted wiring on one group of nets at a time by 0.1 gives the margin's sensitivity at ff_cold:
   the preamplifier outputs add 2.9 deg, the fold nodes 2.1, the floating-source nodes 1.9, the
   output gates 3.1 and X nothing. Three attempts were recorded (ff_cold, code 1, the extracted
   netlist). A four times heavier weight on the follower's nets in the placement order gave
   46.1 deg. The compensation capacitors 1.5 times larger with the first integrator 1.3 times
   larger gave 55.6 deg, but the X impedance at ss_hot doubled to 632 ohm and zn lagged 5.7 deg at
   code 63. Twice the compensation capacitance gave 56.5 deg with the same cost, and more slewing at
   the output gates, which the overload case needs the least. Rows of 300 and 380 um in place of
   220 um, which put the follower's transistors in fewer rows, gave 44.6 and 44.1 deg, because the
   output gates' wiring grew to 88 and 120 fF along the longer rows. A placement that keeps each
   inner net's devices side by side is the fix still to make. With the output devices and copies at
   twice the area and the compensation retuned (Copy mismatch) the margin is 47.5 deg at ff_cold and
   51.1 deg at tt (follower_loop bench on commit 583f0d9, the extracted core). The capacitor and
   zero at X (Follower, Loop margin with the wider output pair) met the row: 56.8 deg at ff_cold and
   60.3 deg at tt in run R4 of the datasheet, with the same placement.

Noise at ss_hot, extracted
   With the extracted core, V_BP noise at ss_hot is 212 uV against 200 (resonator bench, code 57),
   because the gain at f0 there rose to +0.39 dB. F1 makes most of it: the preamplifier pair (65 uV
   each) and the zn mirror (42 uV each). Two attempts were recorded. The lead resistor cannot move
   by more than 0.2 deg (Large-signal lead). A zn mirror of L 4.8 um raised the noise from 206 to
   213 uV (a coarse .noise run on the same deck). The third attempt was the preamplifier pair. A
   .noise run of the resonator at code 57 gives it 69.4 uV each, of which 69.1 uV is channel thermal
   noise, and each device already runs at a gm/Id of 17.5 /V, so a wider pair buys little gm. W 64
   in place of W 16 (L 0.5) read 198.8 uV and W 32 read 204.1 uV (resonator bench, ss_hot), but the
   follower margin at ff_cold fell from 46.2 to 38.2 and 43.7 deg (follower_loop bench), because the
   pair's wiring doubled and the loop got faster. Restoring the margin with a larger first
   integrator also lowered the lead at code 58 and raised the noise to 216 uV (a scratch run on the
   hand-edited extracted netlist). None was kept. The row is met since the high-pass of 2.5 us moved
   the ss_hot calibration to code 56, where the gain at f0 is -0.24 dB: 188.7 uV at ss_hot, 165.9 at
   tt, 130.4 at ss_cold and 179.3 at ff_cold (the resonator bench with the extracted core on commit
   583f0d9, four corners with six samples each). The six ss_hot samples read 192.4 to 212.5 uV; the
   noise row is judged at the nominal corners only.

Simulator settings
   Scratch runs gave 50 deg of margin where the sign-off run gave 61.8 deg on the same netlist,
   because the sign-off start-up file sets ngbehavior=hsa. Fix: scratch runs use the same start-up
   file.

Output current against the cascode branch
   The class-AB floating source was sized for 2.5 uA on each side, but the folded cascode's output
   branch carries the difference of the fold and tail currents (7 uA at tt, 8 uA at ss_cold), so the
   excess raised the floating nfet's gate-source voltage and cut the output quiescent current to
   3.9 uA at tt and 1.5 uA at ss_cold. Fix: floating devices sized to the branch current.

Second-stage tail at ss_cold
   The second-stage tail sat at 0.10 V against 0.12 V of saturation at ss_cold, because the
   preamplifier's pfet loads set the stage's input at only 0.72 V. Fix: wider loads and a 20 uA
   tail.

Input noise at high codes
   At ss_hot and code 56 the follower's input pair set 83 uV of each follower's share of V_BP noise,
   because its voltage noise at X drives the ladder's output resistance, which is only 3.6 kohm at
   those codes, and the resonator bench read 228 uV. Fix: the preamplifier at twice the current and
   its input pair twice as wide; 182 uV at ss_hot and code 56. Codes with a lower output resistance
   read up to 208 uV (code 57, the previous netlist).

zn mirror flicker noise
   The zn mirror (nfet_01v8, W 4.8, L 1.2) gave 80 uV of V_BP noise at ff_cold and code 18, mostly
   flicker. Fix: four times the area at the same ratio.

Copy mismatch
   The class-AB output's copies (MPO, MNO and their zero-signal and mirror twins) ran at 5 uA in
   weak inversion with L 0.35 um and mismatched by about 20 %. The copies set the inductance, and a
   mismatch between the n and p halves makes it move with amplitude, so tt sample 5 calibrated where
   vbp crossed the clock at 200 mV (code 39) while its small-signal f0 there was 939 kHz: -6.09 % at
   tt and -7.67 % in ss_hot sample 5, which ran out of code, and -35.2 dB of THD in the worst tt
   sample. Fix: output devices and copies at twice the area (pfet W 14, L 0.5; nfet W 6, L 0.5). The
   first try left the floating source's quiescent replicas (MFNB1, MFPB1) at L 0.35, which lowered
   the output quiescent current and put the small-signal lead at ss_hot and code 58 at -1.20 deg,
   below the slow window; the replicas now have the output pair's length (W 6 and W 12.6, L 0.5).
   The larger gates cost margin: compensation capacitors 1.1 times the area gave 45.4 deg at
   ff_cold, 1.2 times the area with the nulling resistors shortened by the same ratio (L 9.0 um)
   gave 47.5 deg, the figure before the change being 46.2 deg (follower_loop bench with the
   extracted core, scratch runs at the four corners). The lead resistor went from L 6.35 to 6.5 um
   to bring the small-signal lead back into its window: 0.75 to 1.60 deg at tt and -0.44 to 1.37 deg
   at the slow corners (inductor bench with the extracted core, the clean-clone run of .ci/run on
   commit 3b7c1b0). After the change f0 spreads from -3.17 to +1.21 % over the six tt samples and
   from -3.90 to +2.20 % over the six ss_hot samples, and THD over the tt samples from -50.7 to
   -36.4 dB, two samples still above -40 dB (the resonator bench with the extracted core on commit
   583f0d9, four corners with six samples each). Open for THD over mismatch. The same run with six
   samples at ss_cold, where no row asks for them, gives f0 from -5.19 to +6.13 % and THD up to
   -31.0 dB, and at ff_cold f0 down to -4.25 %: the copies still move the calibrated f0 by more than
   the limit there. With the output pair and copies at 15 uA and the zn path's like low-Vt mirrors
   (Output pair at 5 uA), run R4 of the datasheet reads THD over the tt samples from -53.0 to
   -43.4 dB and f0 over the six ss_cold samples, now a row of the project's own, from -2.78 to
   +1.75 %; both rows are met.

Output pair at 5 uA
   The output pair and its copies idled at 5 uA for peaks of 25 to 45 uA, and F1's zn current
   carried H2 of about -31 dB at ss_hot. In the follower large-signal bench, which drives each
   follower at the peak it carries with 200 mV at the input, four attempts were recorded at ss_hot
   (F1's zn THD, then F2's zp THD). The idle current at 15 uA alone gave -32.3 and -41.8 dB, and at
   25 uA -32.1 dB, so the idle current was not the cause. X carried 3.65 mV of H2, enough to explain
   F1's, because MPO ran into triode at the sourcing peak: its drain sat 0.25 V under the cascode
   while the gate swung from 0.89 to 1.23 V. MPO and its copies three times as wide gave -39.1 and
   -47.7 dB; MNO and its copies at W 4 in place of W 6, which balances the two halves' gm at 15 uA,
   -40.7 dB; and the zn path's mirrors as like low-Vt devices (MND, MNE nfet_01v8_lvt W 12, L 1,
   MPD, MPE W 36, L 1) -42.7 and -47.4 dB. All three are kept, at 15 uA of idle current. The
   compensation that holds the loop at every code (below) costs part of it back: F1 -47.1, -38.3,
   -31.0 and -58.3 dB and F2 -45.9, -41.6, -34.6 and -49.1 dB at tt, ss_hot, ss_cold and ff_cold
   (follower_large bench with the extracted core, scratch runs on the commit that brought it in),
   against -26.2 and -33.4 dB at ss_hot and -24.3 and -30.0 dB at ss_cold before. Open against the
   -50 dB rows at the slow corners and tt.

Loop margin with the wider output pair
   The wider output gates and the lower X impedance that the loop must hold at every code left
   36.6 deg at ff_cold and code 1 with the output pair at 15 uA (follower_loop bench with the
   extracted core). No conductance may go on X, because its noise current reaches V_BP. Five
   compensations were tried on the extracted core: 3 pF with 2 kohm from X to vss gave 47.0 to
   53.5 deg at ff_cold and 52.8 to 58.6 deg at ss_hot; Miller capacitors from the output gates to X
   gave 13.5 to 23.6 deg and were dropped; 3 pF and 2 kohm with the gate capacitors 1.15 times the
   area gave 50.5 to 56.8 deg, and 4 pF and 2 kohm with the same capacitors 49.7 to 58.8 deg. Fix:
   4 pF in series with 3 kohm from X to vss and the gate capacitors 1.3 times the area (53 um
   squares), which gives 56.3 deg or more at every code and corner; the zero at 13 MHz sits under
   the crossover at the high codes. The slower loop costs linearity at the slow corners (above).

Output stage at ss_cold
   At ss_cold F1's zn THD is -31.0 dB at the corner's own peak. There MNO's drain sits 0.14 to
   0.20 V above vss and MPO's 0.21 V under its cascode at the peaks, so both halves are near
   triode. MPO at W 63 with MNO at W 8 gave -32.2 dB for F1 and -36.3 dB for F2 (follower_large
   bench, ss_cold). Two netlists with MNO and its copies at W 12 failed after extraction, where
   signoff read two extracted nfet_01v8 devices as lacking a node or a size; the cause in the
   layout script was not found, and the change was dropped. Settling C1 and the range code (below) was the third attempt.
   A fourth and fifth raised the loop gain at 2 and 3 MHz through the preamplifier's zero, RZ0 at
   twice and three times its length (31.4 and 47.1 um), each as scratch runs of single benches at
   single corners on commit 585ceb0's circuit with the extracted core. At twice the length F1's and
   F2's THD at ss_cold read -33.3 and -37.0 dB, at ss_hot -40.6 and -44.0 dB and at tt -48.1 and
   -47.0 dB (follower_large), but THD at V_BP moved only from -39.1 to -39.4 dB at ss_cold and
   V_LP's at ss_hot rose from -40.0 to -39.0 dB, because the lead fell and the gain at f0 there rose
   from -0.25 to +0.12 dB (resonator bench at each corner). Three times the length read -34.9 and
   -38.5 dB at ss_cold and -39.8 dB at V_BP, but F1's margin at ff_cold and code 1 fell to 40.8 deg.
   Neither was kept. Open.

C1 and the range code
   After calibration V_C1/V_BP = w0 C beta2 R2, so only a lower beta2 R2 lowers V_C1, and C1 beta1 R1
   must rise by the same factor. Range code 40 with C1 1.25 times larger (three 51.3 um squares)
   and the lead resistor at L 4.16 um gave -37.3 dB at V_BP and -36.7 dB at V_LP at ss_cold and
   -42.1 and -43.3 dB at ss_hot (scratch runs of the resonator's 200 mV transient at each corner's
   calibrated code), against -39.2 and -38.2 dB at ss_cold at range 32, because F2's ladder at code
   40 lowers F2's loop gain more than the smaller swing helps. The range code stays 32 and C1 stays
   three 45.9 um squares.

Unused copies
   F1 uses only zn and F2 only zp, but both followers carried the other output's copy: F1's zp copy
   drew its idle current into vdd, F2's zn path into vss, about 60 uA in all at tt, and their gates
   loaded the output gates a and b. Fix: the zp copy and the zn path each have their own pair of
   rails, brought out as rake_core pins (zpvdd, zpvss, znvdd, znvss). rake_analog ties the used
   rails to vdd and vss and leaves the unused pair open, so the unused copy idles at zero and its
   gates see only the small capacitance of its floating source and drain. The layout plan matches
   the devices on those rails with the output pair as before.

Noise with the output pair at 15 uA
   With the output pair at 15 uA, the capacitor and zero at X and the unused copies off, V_BP noise
   is 207.9 uV at tt (code 33), 239.5 uV at ss_hot (code 57) and 227.2 uV at ff_cold (code 18)
   against 200, and 147.8 uV at ss_cold (resonator bench with the extracted core, a whole signoff run
   on commit 500130f), against 165.9, 188.7, 179.3 and 130.4 uV before the output pair was changed. A .noise run at ss_hot and code 57 on the second
   attempt's netlist, grouped by device, puts F1 first: its preamplifier pair at 61 uV each, the
   preamplifier's pfet loads at about 50 uV each, the output nfet and its copy at 45 and 42 uV each,
   and the zn mirror at 35 uV each; F2, the vcm driver and B1 follow. Three attempts were recorded,
   each as a scratch run of the resonator's noise deck at the corner's calibrated code on the
   extracted core, with the gain at f0 read from the same deck's AC sweep. The zn mirror with a
   lower gm for its current (MND, MNE nfet_01v8_lvt W 3, L 3; MPD, MPE W 6, L 2) read 194.7 uV at tt
   but 236.7 uV at ss_hot and 205.5 uV at ff_cold, where its flicker noise grew, and F1's zn THD
   at ss_hot fell to -17.1 dB (follower_large bench), because the mirror's gate-source voltage took
   zn's headroom. The same mirror with the output pair at 10 uA read 186.5 uV at tt, 241.8 uV at
   ss_hot and 192.9 uV at ff_cold; at ss_hot the gain at f0 rose to +1.55 dB, the margin fell to
   55.2 deg, the small-signal lead to -1.56 deg and F2's zp THD to -34.6 dB. The output pair at 7
   and 5 uA read 258.6 and 307.7 uV at ss_hot, with +2.9 and +5.8 dB at f0, because the lead moves
   with the output pair's transconductance. None was kept; the noise row stands in signoff/pending.
   The preamplifier pair already runs near weak inversion (Noise at ss_hot, extracted), so what
   remains is more preamplifier current or degeneration of the output copies, both of which cost
   the headroom that the slow corners lack.

Current gain against the code
   F1's zn current over the current into X reads 1.023, 1.028 and 1.057 at codes 1, 32 and 63 at
   ss_hot, and F2's zp 1.014 to 1.047, against 1 +- 1 % (follower_loop bench with the extracted
   core, in the clean-clone CI run on commit 585ceb0). At X the output pair takes the test current
   less what flows into X's own admittance, the ladder's conductance G and the capacitor, so the
   gain is 1 - Zx·(G + jωC). X's impedance there is 241 to 249 ohm at a phase of 138.5 to 139.8
   deg, not the 90 deg of a plain integrator, because the amplifier from X to the output gates has
   two integrators and lags about 140 deg at 1 MHz. Its real part is therefore negative, and the
   ladder's conductance adds about 0.77·|Zx|·G: the rise from code 1 to code 63 (0.034) is that
   term. Holding 1 % at code 63 needs the phase within about 5 deg of 90 at this impedance, or
   about a fifth of the impedance at this phase. Three attempts were recorded, each as the
   follower_loop bench at ss_hot on the extracted core drawn by the layout script from the changed
   netlist. RZ0 at twice the length (the preamplifier's zero at half the frequency) read 130 to 132
   deg and 1.022, 1.027 and 1.051, with 74.6 deg or more of margin. C0 at twice the area read 429
   to 451 ohm and 1.035 to 1.089, because the preamplifier's gain at 1 MHz halves. RZ1 and RZ2 at
   twice the length (the output gates' zeros at half the frequency) read 128 to 130 deg and 1.022,
   1.026 and 1.049, but the margin at code 1 fell from 74.3 to 61.1 deg, which would leave ff_cold
   below 55. None was kept. The fix lies in a compensation whose phase from X to the output gates
   is near -90 deg at 1 MHz while its gain there holds, such as a local loop around the output pair.
   The zn path also reads about 0.01 above zp at every code and corner (0.018 at ff_cold), through
   its two mirrors; that cause is not found. The gain error scales F1's and F2's transconductance,
   which the calibration takes up in its code, and the model reads the measured gain curves.

Loop margin at the ends of supply and temperature
   With the supply and temperature at their ends, the follower's loop reads 42.1 deg at fast
   transistors with low R and C, 1.62 V, 125 C and code 31 (43.3 at code 15, 47.0 at code 63),
   44.7 deg at 1.98 V and 125 C, 49.0 and 54.2 deg fast and cold, and 51.2 deg typical at 1.62 V
   and 125 C, against 55 (follower_pm_ends row, signoff sim of follower_loop on commit 002307b,
   extracted core); at ff_cold itself code 31 reads 54.2 deg. The loop has two integrators, the
   preamplifier's C0 and the output gates' CC1 and CC2, whose zeros with RZ0, RZ1 and RZ2 recover
   the phase near crossover. The zeros follow R and C and sit highest with low R and C, while the
   crossover follows the transistors and is lowest at 125 C; each ladder leg switched to X adds
   its switches' capacitance, which with RCX's 3 kohm puts a pole near crossover at codes 15, 31
   and 63. At about 7 MHz of crossover, slow transistors with high R and C read 60 deg and fast
   ones with low R and C 42.5. Six attempts were recorded, none kept. The first five were scratch
   runs of F1's loop on the extracted core with the values edited: CC1 and CC2 at 65 um squares
   with C0 at 45 um read 58.0 deg at the worst, but cut the loop gain at 1 MHz 2.4 times (X 504 to
   534 ohm at ss_hot, zn gain to 1.102, lag to 4.5 deg, about -2.6 deg of the gyrator's lead); a
   plain 3.2 pF capacitor at X read 27.6 deg; RZ1 and RZ2 at 14 um read 57.1 deg fast and hot but
   45.7 deg at code 1 with slow transistors, 1.98 V and -40 C, where that code crosses over at 44
   MHz; the output pair, its copies and MFPB1 as regular-Vt pfets, for headroom above the output
   gates, read 31.2 deg at fast, 1.62 V and -40 C on the schematic; a 0.2 pF capacitor across RZ0
   read 51.2 deg fast and hot. The sixth was built and drawn (commit 25cb135): RZ0 at 28 kohm
   (W 0.35, L 30), whose zero near 2.2 MHz adds lead below the lowest crossover while the gain at
   1 MHz holds, and RCX at 0.9 kohm with CX as two 5.6 pF units, so the legs' capacitance sees a
   lower resistance. Both followers then held 56.19 deg at the worst end (fast, 1.62 V, 125 C, code
   31) and 56.32 deg at slow, 1.98 V, -40 C, code 2, and a scratch run of all 63 codes at the four
   lowest ends read no lower, which is why code 2 joined the codes that the loop benches read. The
   whole circuit in the clean-clone CI run on that commit (run R6) met every row it met before but
   two: start-up at ss_hot took 7.70 us against 6, and V_LP's THD at ss_hot read -38.5 dB against
   -40 (-40.15 before). With the new network the followers' X nodes, which rise about 640 mV
   above vcm after enable, swing back through vcm to -146 mV just as ready releases the tank, and
   the tank rings for 5.7 us (startup bench with the X nodes saved, a scratch copy). A 4 pF ready capacitor in place of 3 pF
   (tau 1.33 us) brought ss_hot to 5.73 us but the supply ramp at ss_cold to 6.035 us against 6,
   and a smaller X network loses the margin again (43.8 deg at code 1, slow, 1.98 V, -40 C with
   5.6 pF, in a scratch run of F1's loop). R6 also read the noise 5 to 10 % higher (264.0 uV at ss_hot) and THD at V_BP at
   ss_cold 1.2 dB worse (-37.9 dB), with the gain at f0 up to +0.40 dB at ss_hot (at most -0.22 dB
   over the corners before).
   The change was withdrawn; what remains is an X network that settles within the ready delay, or
   a ready that waits for the followers.

Buffer and vcm driver
---------------------

Buffer noise
   Input noise was 41 nV/rtHz because the class-AB bias sources and their reference chain injected
   straight into the output gates. Fix: RC-filtered gates and half the bias current in that chain.

Mirror slope
   A pfet mirror unit of W 4, L 1 ran at 1.17 V source-gate voltage and its drain-voltage mismatch
   gave a 1 % gain slope. Fix: W 16, L 2.

Latch-up at low input, ss_hot
   The buffer latched low below 0.46 V because regular-Vt nfet loads of the p pair pushed it into
   triode. Fix: low-Vt loads.

Miller compensation
   Miller capacitors alone gave 17.5 deg at 10 pF, and the vcm driver scaled from the buffer gave
   17 deg at no load. Fix: nulling resistors in series with the Miller capacitors, retuned for the
   vcm driver.

vcm driver margin at no load
   Raising the vcm driver's output current collapsed its no-load margin to 38 deg at ss_cold,
   because the nulling zero pushed the no-load crossover to about 100 MHz. Fix: the nulling resistor
   set against the Miller capacitor for both loads at once.

Quiescent current through the translinear loop
   Halving the class-AB source current raised the vcm driver's output quiescent current from 165 to
   207 uA. Fix: the replica ratio retuned with it.

Buffer handover dip
   The buffer's gain fell to 0.972 at ss_hot where its n and p input pairs hand over, with 7 mV of
   systematic offset, from too little low-frequency loop gain. Fix: output devices at L 0.75 um,
   which gave 0.990 and 0.6 mV.

vcm driver idle current over the ranges
   The vcm driver drew 171 uA at tt, 134 uA at cross_ss_cold and 373 uA at cross_ff_hot, because
   its output pair's idle current was set by replicas that did not track the output devices over
   process and temperature (make crossings on the commit before the change). Fix: the output pair
   and its replicas at one length (L 0.5) with 12 to 1 ratios from 2.5 uA stacks, and the input
   tails at 20 uA. The driver draws about 95 uA running and 103 uA calibrating at tt in the whole
   circuit (supply bench), and its idle current stays within 0.90 to 1.07 times the tt figure over
   the four corners and the four crossings (scratch runs of the buffer_loop bench).

vcm driver margin at the lower idle current
   At the lower idle current the output pair's transconductance fell, and with it the output pole,
   so the old Miller compensation no longer held the margin. Fix: Miller capacitors of 22 um squares
   with 28 kohm nulling resistors and a damping branch of 29 pF at the output. The driver's margin
   is at least 54 deg at the four corners and 48.96 deg at the crossings (buffer_loop bench, scratch
   runs). Its output impedance at 1 MHz is 33, 51, 31 and 22 ohm at tt, ss_hot, ss_cold and ff_cold
   and 68 ohm at cross_ff_hot, and its noise 14.0, 17.3, 11.5 and 11.9 nV/rtHz. The budget that
   these are held to is re-derived from their effect on the lead (Design review findings, E10).

vlp buffer margin with the pin's own loads
   B3 was a copy of rake_buffer, whose Miller capacitors (18.5 um squares) and 23 kohm nulling
   resistors were set with the ladder's 5 kohm to vcm on the output, a load that B1 and B2 drive and
   B3 does not. With the vlp pin's loads alone B3 read 9.6 to 18.1 deg with no load, 15.4 to
   23.0 deg with 50 kohm and 35.6 to 40.9 deg with 10 pF (buffer_loop at the four corners, commit
   8ae8a73). With no resistive load the nulling zero holds the loop gain at about 10 dB from 10 to
   50 MHz, so the crossover runs out to 90 to 140 MHz, past the poles of the output gates. With
   10 pF the output pole sits near 5 MHz. The bench had passed because both of its rake_buffer cases
   carry the ladder's resistor, and its closed-loop estimate of the return ratio does not hold for
   an unloaded output, where the feedthrough from in to out is no longer small. Four attempts were
   read by Tian's method on copies of the cell at the four corners, with no load, 1 pF, 10 pF and
   10 pF with 50 kohm, together with B3's own THD for a 1 MHz sine (scratch runs). Half the nulling
   resistance gave 74 deg with no load but 23 deg with 10 pF at ss_cold. Miller capacitors of 30 um
   squares with 14 kohm gave 57.6 deg at worst, but cut the loop gain at 1 MHz from 40 to 15 at
   ss_cold, and B3's THD there at 350 mV rose from -45.3 to -37.3 dB. The output pair at two to six
   times its 7.5 uA idle current held no more than 33 deg with 10 pF while the Miller capacitors
   stayed as they were, because the crossover stays above the output pole. At four times the current
   with 26 um capacitors it held 57.5 deg, for 22.5 uA more and a loop gain of 21 at 1 MHz. Shorter
   mirror loads (W 4, L 1 for the n pair, W 2, L 2 for the p pair) gained 9 to 11 deg with 10 pF,
   but with a damping branch B3's THD at ss_hot and 315 mV read -38.1 dB against -40.7 dB as built.
   Fix: B3 is its own cell, rake_vlp_buffer, with Miller capacitors of 22 um squares and a damping
   branch of 3 kohm (res_high_po W 1.41, L 13) and 5 pF from the output to vss, which gives the loop
   above about 10 MHz the resistive load that the ladder gives B1 and B2. Its feedback gates sit on
   a sense pin that rake_analog ties to vlp, so the bench breaks the loop there. B3 then reads
   78.1 to 87.0 deg with no load, 54.2 to 59.8 deg with 10 pF, 81.5 to 89.2 deg with 50 kohm and
   54.9 to 61.0 deg with both at the four corners (vlp_buffer_loop, run R5 of the datasheet), and at
   least 47.9 deg at the four crossings (Crossings of the ranges). The damping branch carries about
   8 uA at 1 MHz and 270 mV, and the loop gain at 1 MHz falls by about a third (26 in place of 40 at
   ss_cold), so V_LP's THD at ss_cold rises from -38.0 to -36.4 dB, while ss_hot reads -40.15 dB in
   place of -39.99 dB (resonator bench, runs R4 and R5). The thd_vlp row stays open at ss_cold.

Comparator
----------

Dsub model error
   nfet_01v8 at W/nf 2.5 and L 1 stops with the same fatal Dsub error. Fix: W/nf 5.

Second-stage headroom
   A narrow pfet_01v8 (threshold 0.92 to 0.98 V) put the second-stage pair in triode. Fix: low-Vt
   pfet loads.

Slow recovery
   High-gain nodes that swung rail to rail recovered like integrators, about 10 ns. Fix: the second
   stage's output is clamped near its trip point by an inverter with its input tied to its output.

Trip-point shift
   A sense inverter scaled by two moved its trip point through the narrow-width effect, giving
   1.6 mV of systematic offset and 5.3 ns of delay. Fix: the sense pfet was retrimmed. The trim
   held at tt only, so the falling delay was 6.31 ns at ss_hot and 5.87 ns at ss_cold (below).

Trip tracking across corners
   The sense inverter's trip and the clamp inverter's trip moved apart across corners, because the
   kit's narrow-width term reads a device's total width, so a device drawn with more fingers or
   more width than its twin does not track it. Fix: the second stage's output is held at the sense
   inverter's own trip by a 100 kohm feedback resistor from the sense inverter's output, in place of
   the clamp inverter, and every inverter after it is a separate instance of one low-Vt unit. The
   delay is 3.74, 4.42, 3.45 and 3.30 ns at tt, ss_hot, ss_cold and ff_cold, and at most 4.42 ns at
   the crossings (comparator bench, schematic).

Offset over mismatch
   The offset spread from -5.8 to +8.2 mV at 3 sigma over six tt samples, because the later stages'
   mismatch came back to the input through too little gain. Fix: the first stage at 40 uA into
   17.7 kohm (a gain of 5.8), the second stage at 17 uA with wider input devices and larger mirrors.
   The offset is now -2.12 to +1.41 mV at 3 sigma (sigma 0.59 mV) over the same six samples
   (comparator bench), for 78.8 uA at tt while calibrating.

Wake-up and power-down
   The larger first-stage tail must still wake within the first clock period after cal rises.
   Fix: the tail mirror at L 0.5, which wakes in 2.4 ns at tt. The new output inverter drew current
   in power-down. Fix: its supply switch opens in power-down, and the comparator draws nothing
   while running (supply bench).



Five-transistor second stage
   A five-transistor second stage saved current, but its diode node and output sat at different
   drain voltages, so its systematic offset ran from -0.4 mV at tt to past 10 mV at ff_cold and the
   output stuck. It was not used. Its power-down also leaked 105 uA until the mirror's sources were
   switched.

Clamp-copy output stage
   Driving an exact copy of the clamp inverter as the output stage met 5 ns at every corner with a
   quarter less current, but the gain ahead of the trip was only about 4, so the trip mismatch
   between the clamp and its copy came back to the input almost undivided. In 10 mismatch samples at
   tt, 6 lay beyond the bench's 10 mV ramp. It was not used.

Benches
-------

Capacitor multiplier in the loop benches
   The follower_loop and core_loop benches loaded each follower with C1 and the tank as one
   cap_mim_m3_1 instance with MF set to the unit count, and ngspice drops MF for the kit's capacitor:
   a 10-unit load read 1.4 pF. The follower's margin and X impedance were therefore taken into
   loads a tenth of their size. Fix: the loads copy rake_tank, one instance for each unit (C1 as
   three 45.9 um squares with its lead resistor, the tank as four 50 um squares with its 34 kohm
   resistor).

Noise after save
   A save before .noise stops the noise run ("no data saved for Noise analysis"). The buffer bench
   runs its noise analysis first.

Supply measures outside control
   The supply bench printed an empty idd_ua because its .meas results, taken outside .control, could
   not be used by let inside it. Fix: the transient and its measures run inside .control.

Parameters in control lines
   A .param can't be used in a dc line inside .control, and op vectors are lost once another
   analysis changes the current plot. The buffer bench copies them into variables first.

Single-point range check
   The large-signal lead deck first wrote its code-58 ratio of V_C1 to V_BP from ``ac lin 2`` over
   0.999 to 1 MHz, which ngspice runs as one point, and the table reader refuses a table of one row,
   so the bench failed at every corner in the clean-clone run. Fix: three points up to 1 MHz, with
   the ratio read at 1 MHz.

Noise plots after several analyses
   The model's follower deck wrote its noise spectra from ``setplot noise1``, which failed ("no such
   plot named noise1") because ngspice numbers a noise plot after the analyses run before it. Fix:
   each noise run is followed by ``setplot previous``, which is the spectrum plot.

Loop variable in a file name
   ``wrdata ac_$value.txt`` inside a ``foreach`` loop is read as the variable ``value.txt``, and the
   whole-circuit deck of the model stopped at its first code. Fix: ``ac_{$value}.txt``.

Operating point of many loop copies
   follower_loop held 18 copies of rake_core and took about 350 s a corner, of which about 300 s
   were three operating points: with that many copies ngspice's dynamic gmin stepping failed and
   fell back to true gmin stepping at each analysis, while one copy alone converged in about a
   second. Eight runs a CI run (four corners and the planted fault's four) made it about a quarter
   of CI's CPU time. Nodesets on the follower's nets, at values set from the supply, did not
   spare the gmin stepping, nor did more Newton iterations or other gmin steps. Fix (commit
   002307b): four copies, F1 and F2 each biased and off, with the ladder code set from the
   control section for each code in turn, and the held copies in their own deck, follower_output.
   The restructured deck read the same margins, current gains and lags at codes 1, 32 and 63 at
   ff_cold (56.8959 in place of 56.8968 deg at code 63 for F1, the rest equal) and takes about
   100 s a corner with more codes; core_loop was restructured the same way.

Calibration transient step
   The resonator's calibration deck took about 7 of each resonator run's 10 minutes, and a whole CI
   run took 227.6 CPU minutes, which would not end within 120 minutes on 2 cores. Fix (commit
   500130f): the transient steps at 25 ns in place of 5 ns with KLU, saves only the nodes that the
   bench reads, and restores ngspice's trtol of 7, which it lowers to 1 for a deck with A devices.
   The codes were compared with the deck alone (its code, dc error and V_BP offset, through the
   bench's own calibration reader) on commit 500130f with the extracted core, once with the old
   deck and once with the new, at the four corners and at the six CI samples of tt, ss_hot and
   ss_cold. 23 of the 24 runs give the same code: tt 33, ss_hot 57, ss_cold 50 and ff_cold 18; ss_hot
   samples 58, 58, 58, 58, 58 and 56; ss_cold samples 50, 49, 52, 50, 50 and 47; tt samples 1 to 4
   and 6 34, 33, 34, 33 and 32. The dc error moves by at most 0.05 mV and the V_BP offset by at most
   0.24 mV. tt sample 5 reads 33 with the old deck and 34 with the new: at trial 34 its detector
   output at the clock edges is +4.2 mV with the old deck and +2.2 mV with the new, against that
   sample's comparator offset of about 3 mV, so the bit's vote is a near tie that the step decides.
   Since f0 goes as the square root of the code, one code moves f0 by about 1.5 %; run R4 of the
   datasheet reads that sample's f0 at code 34 as +0.48 %, so at code 33 it would lie near -1.0 %,
   inside the limit. The resonator's AC deck was not run at code 33. With
   8 to 10 runs sharing 8 cores, one calibration took 385 to 589 s with the old deck and 103 to 260 s
   with the new. The row's samples stay calibrated on transistors; the change stands, and the tie at
   tt sample 5 is a known difference between the two decks.

Model
-----

Follower noise at high codes
   The first model took each follower's output noise from one run at code 32 and added only the
   ladder's thermal noise for other codes. At ss_hot, where the calibrated code is 56, it read
   165.9 uV against 188.7 uV from the transistors (``signoff sim`` of the model bench at ss_hot
   with the extracted core, before the fix). The amplifier's input noise meets the ladder's
   conductance at X, which is 2.6 times larger at code 63 than at 32, and a run at code 63 reads
   6.8 pA/rtHz at zn against 4.9 at code 32 (tt, 446 kHz). Fix: the noise deck runs each follower at codes 32
   and 63, and the model splits the output noise into the follower's own noise, 4kT·G and the
   input noise times G. ss_hot then reads 188.2 uV against 188.7 uV.

Two-code split above f0
   At ss_cold the split left a negative input noise at 9 and 10 MHz, where the follower's loop no
   longer holds X and the measured current gain rises to 1.6, and the bench stopped. Fix: the split
   must hold up to 3 MHz, and above that a negative part is taken as zero.

Model bench time
   With the mismatch samples in it, the model bench took 143 to 178 s a corner, while the ladder-leg
   fault reruns it at four corners and faults aim at benches under 2 minutes. Fix: the samples run
   in their own bench (``model_residue``), which has no row, and the whole-circuit AC runs at 100
   points a decade. The model bench then took 87 to 96 s a corner with eight benches running.

Logic
-----

Unknown test of a selected bit
   In Icarus, ``$isunknown`` of a variable bit-select of a net tested the whole vector, and the
   first reset test counted all 27 output bits whenever one was unknown. Fix: the test copies the
   outputs into a variable and tests each bit of the copy.

Reset from time zero
   A bench that holds en low from time zero sees unknown outputs until the first clock edge, and one
   with en and ready high from time zero never resets, because the asynchronous reset acts on the
   falling edge of en and ready in simulation. In silicon ready is low at power-up until every bias
   current is within 10 %, which the supply-ramp case of the ``startup`` bench shows. The logic
   bench powers up armed and drops en at 250 ns, and the reset test starts each case with ready
   low.

