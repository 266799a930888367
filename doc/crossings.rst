Crossings of the ranges
=======================

The locked corners pair slow transistors with high res_high_po and cap_mim_m3_1 values and fast
transistors with low ones, each at the supply and temperature that go with it. The specification's
ranges allow the other pairings as well. Each block's shortest bench is therefore run once at four
crossings, outside CI, and the result is kept here. No circuit is changed for these runs, so a miss
below stands until its block is mended and the case is kept as a row.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - res_high_po and cap_mim_m3_1
   * - cross_ss_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - cross_ff_hot
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - cross_ss_rc_low
     - ss
     - 1.8 V
     - 27 C
     - low
   * - cross_ff_rc_high
     - ff
     - 1.8 V
     - 27 C
     - high

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Rows judged
   * - rake_follower with rake_ladder
     - ``follower_loop``
     - ``follower_pm``, ``follower_pm_ends``, ``follower_gain_zn``, ``follower_gain_zp``
   * - rake_buffer and rake_vcm
     - ``buffer_loop``
     - ``buffer_pm``, ``buffer_range``
   * - rake_vlp_buffer
     - ``vlp_buffer_loop``
     - ``vlp_buffer_pm``
   * - rake_comparator
     - ``comparator``
     - ``comparator_delay``
   * - rake_bias and rake_tank
     - ``startup``
     - ``startup``
   * - the assembled gyrator
     - ``inductor``
     - ``inductor_phase``, ``inductor_phase_slow``

``make crossings`` runs ``signoff sim`` on benches/crossings.toml, which includes the project's
sign-off configuration and adds the four corners. The crossings take the place of each row's own
corners, so every row keeps its limit. The configuration is kept out of signoff/ because CI runs
every configuration there. Results are written to build/crossings, whose spec/table.md holds the
judged rows. The target exits with an error while any row is missed.

The window of net lead narrows as Q rises, and Q after calibration is set by R·C. With R and C both
high, cross_ff_rc_high has a Q of about 5.5, like the slow corners, so it is held to the slow window
(``inductor_phase_slow``). The other three crossings are held to ``inductor_phase``. signoff judges
both rows at all four crossings, and the table below applies the window named here.

Results
-------

The run was made on commit 5eda792, with the circuit and these five benches as committed
(``make crossings``, 9.8 minutes wall and 15.7 CPU minutes with other runs sharing the machine).
rake_core is the extracted layout (capacitance only) in ``follower_loop`` and ``inductor``, and
every other block is its schematic. The figures are at the nominal draw with no mismatch samples.
The follower margins are given at codes 1, 32 and 63 for F1, and F2 reads within 0.6 deg of F1 at
each. The current gains are F1's zn and F2's zp at codes 1, 32 and 63.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Row
     - Limit
     - cross_ss_cold
     - cross_ff_hot
     - cross_ss_rc_low
     - cross_ff_rc_high
   * - ``follower_pm`` (deg), codes 1, 32, 63
     - at least 55
     - 66.0, 67.3, 56.8
     - 69.0, 70.6, 58.7 (F2 58.1)
     - 48.2, 50.9, 43.8 (F2 43.7), missed
     - 64.3, 69.0, 76.3
   * - ``follower_gain_zn``, codes 1, 32, 63
     - 0.99 to 1.01
     - 1.012, 1.016, 1.033, missed
     - 1.030, 1.034, 1.054, missed
     - 1.015, 1.019, 1.037, missed
     - 1.022, 1.024, 1.039, missed
   * - ``follower_gain_zp``, codes 1, 32, 63
     - 0.99 to 1.01
     - 1.006, 1.009, 1.027, missed
     - 1.008, 1.012, 1.032, missed
     - 1.005, 1.008, 1.026, missed
     - 1.005, 1.008, 1.022, missed
   * - ``buffer_pm`` (deg), worst loop
     - at least 45
     - 47.7
     - 57.5
     - 43.8 (rake_buffer's own loop), missed
     - 48.3
   * - ``buffer_range``
     - at least 0.99
     - 0.9916
     - 0.9746, missed
     - 0.9904
     - 0.9931
   * - ``comparator_delay`` (ns)
     - at most 5
     - 3.62
     - 4.42
     - 3.58
     - 3.98
   * - ``startup`` (us)
     - at most 6
     - 5.44
     - 5.71
     - 4.16
     - 3.99
   * - net lead (deg), codes 17, 32, 58
     - -0.8 to 2.7; -0.6 to 2.0 at cross_ff_rc_high
     - -0.07, 0.36, -0.12
     - -0.66, 0.09, -0.42
     - -0.91, -0.52, -0.82, missed
     - 2.84, 3.04, 2.59, missed
   * - vcm driver supply (uA) and output resistance at 1 MHz (ohm), no row
     - 
     - 99.0, 28.9
     - 118.2, 68.1
     - 108.0, 30.3
     - 113.0, 35.8

The comparator now meets its delay at every crossing, and the vcm driver's supply stays within 99
to 118 uA (it read 134 to 373 uA on commit 069735c). The follower margin misses only at
cross_ss_rc_low, at code 63; the current gains miss at every crossing, as at the locked corners;
buffer_pm misses only at cross_ss_rc_low, in rake_buffer's own loop; buffer_range misses at
cross_ff_hot; the net lead misses at cross_ss_rc_low (code 17) and cross_ff_rc_high. No block was
mended for these runs. Each missed row stands in signoff/pending under the key of the crossings
configuration (for example ``crossings:spec:follower_pm``) with its worst figure, so CI prints it.

follower_loop now reads codes 1, 2, 15, 31, 32 and 63, and the row
``follower_pm_ends`` sets the supply and temperature ends itself, so at a crossing it runs the
crossing's transistors and passives at all four ends. The bench has not been run at the crossings
since; the figures above are for codes 1, 32 and 63. At the locked corners the added codes read
lower (54.25 deg at ff_cold and code 31, run R7 of the datasheet), so the crossings are expected to
read lower than above too.

The lead resistor is now n diffusion (Design failures, Gain at the ends of supply and temperature),
and the inductor bench was run again at the four crossings on commit 632ae4f (run S2, ``signoff
sim`` on benches/crossings.toml). The buffers' gate filters were halved after it, which moves the
net lead at the locked corners by under 0.01 deg. It reads -0.75, -0.32 and -0.80 deg at cross_ss_cold, 0.20, 0.96 and 0.44 deg at
cross_ff_hot, -0.86, -0.47 and -0.77 deg at cross_ss_rc_low and 2.85, 3.05 and 2.61 deg at
cross_ff_rc_high (codes 17, 32 and 58). The two crossings of R and C against the transistors still
miss, and the two of temperature against the transistors are met.

B3 (rake_vlp_buffer) and its bench, vlp_buffer_loop, came after that run. The bench was run alone at
the four crossings on commit 1af43f5 (``signoff sim`` on benches/crossings.toml). Its worst load is
10 pF at each crossing, with 53.9 deg at cross_ss_cold, 64.2 deg at cross_ff_hot, 47.9 deg at
cross_ss_rc_low and 56.3 deg at cross_ff_rc_high, so ``vlp_buffer_pm`` is met at all four.

Ends of supply and temperature
------------------------------

The locked corners hold each process at one supply and temperature. ``make ends`` calibrates the
whole circuit at both ends of supply (1.62 and 1.98 V) and temperature (-40 and 125 C) with typical
transistors and passives, slow transistors with high R and C, and fast transistors with low R and C,
twelve cases in all. The bench ``resonator_ends`` in benches/crossings.toml runs the calibration
transient and two AC sweeps at the code found, one with the outputs unloaded and one with their
largest stated loads, 10 pF and 50 kohm to vcm on vbp and vlp and 50 pF on vcm. Its rows are
``f0_error_ends``, ``gain_ends`` and ``gain_loaded_ends``, with the specification's limits. The
figures below are run E2 (``signoff sim`` with the target's command and -j 8 on
commit d52092f, 13 minutes wall), with rake_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 8 14 16

   * - Transistors
     - Supply
     - Temperature
     - Code
     - f0 (%)
     - Gain, unloaded (dB)
     - Gain, loaded (dB)
   * - tt
     - 1.62 V
     - -40 C
     - 32
     - -0.00
     - -0.416
     - -0.030
   * - tt
     - 1.98 V
     - -40 C
     - 32
     - +0.83
     - -1.035
     - -0.763
   * - tt
     - 1.62 V
     - 125 C
     - 37
     - -0.15
     - -0.026
     - +0.715, missed
   * - tt
     - 1.98 V
     - 125 C
     - 37
     - +0.30
     - -0.713
     - -0.155
   * - ss, high R and C
     - 1.62 V
     - -40 C
     - 50
     - +0.04
     - -0.202
     - +0.464
   * - ss, high R and C
     - 1.98 V
     - -40 C
     - 50
     - +0.51
     - -1.366
     - -0.959
   * - ss, high R and C
     - 1.62 V
     - 125 C
     - 58
     - +0.44
     - -0.410
     - +0.501, missed
   * - ss, high R and C
     - 1.98 V
     - 125 C
     - 58
     - +0.51
     - -1.338
     - -0.680
   * - ff, low R and C
     - 1.62 V
     - -40 C
     - 18
     - -1.57
     - -0.031
     - +0.206
   * - ff, low R and C
     - 1.98 V
     - -40 C
     - 18
     - -0.82
     - -0.480
     - -0.309
   * - ff, low R and C
     - 1.62 V
     - 125 C
     - 21
     - -2.64
     - +0.349
     - +0.976, missed
   * - ff, low R and C
     - 1.98 V
     - 125 C
     - 22
     - +0.16
     - -0.246
     - +0.257

f0 (within ±4 %) and the unloaded gain (within -1.5 to +0.5 dB) are met in every case, and every
search ends in 125 cycles. With the loads the gain misses +0.5 dB at 1.62 V and 125 C with each
process. The vbp load's current flows through B1's output impedance, which also drives ladder 1,
and the vlp load's current returns through the vcm driver, so both reach the gyrator (Design
failures, Gain with the outputs loaded). ``gain_loaded_ends`` stands in signoff/pending. Supply moves
the gain more than temperature now: at ss and -40 C it reads -0.20 dB at 1.62 V and -1.37 dB at 1.98 V.

Failures
--------

The attempts below were run with ``signoff sim`` on copies of commit fd4b28b with only the named
cell changed, and none of them is in the project. The figures they start from are those of the
earlier runs (commits f8b252b and 48041ea); the Results above are the present ones.

Follower phase margin
   With the extracted core, both followers miss 55 deg at every crossing. Fast transistors with high
   passives are the worst, 38.3 deg at code 1, and fast transistors at 1.62 V and 125 C read 50.6 deg
   there. Slow transistors miss at code 63, 45.0 deg with low passives and 54.1 deg at 1.62 V and
   -40 C. On the schematic (commit f8b252b) only cross_ss_rc_low (49.3 deg) and cross_ff_rc_high
   (50.1 deg) missed. The wiring of the follower's inner nets is the cause, as at the locked corners
   (Design failures, Extracted loop margin).

Buffer and vcm driver phase margin
   The worst loop is rake_vcm in each miss, with 52 pF at cross_ss_cold and cross_ss_rc_low and with
   2 pF at cross_ff_rc_high. The buffer and the vcm driver are unchanged since commit f8b252b, and so
   are these figures. The cause is the driver's output quiescent current, which runs from 40 uA at
   ss_cold to 278 uA at cross_ff_hot, so the pole of a 52 pF load moves about sevenfold, while with
   no load the nulling zero leaves the loop gain flat near unity up to 100 to 150 MHz. A mended
   driver was sought with buffer_loop at the four locked corners and the four crossings. Shorter
   mirror loads (L 1) with 10 pF from the output to vss gave at least 46.2 deg everywhere, but
   took 10.6 uA more at tt, which the supply row does not leave, and settled in 5.99 us in place of
   4.40 us. Within the present current the best found was 42.6 deg (at cross_ff_hot).

   Three more attempts followed, each run with buffer_loop at the four locked corners and the four
   crossings. All three give the floating source's pfet headroom (MP11 at L 0.5, W 126, 14 fingers,
   and its replica MP9 at L 0.5), which raises MP6's headroom at cross_ff_hot from 0.16 to 0.28 V
   and holds the output nfet between 53 uA (ss_cold) and 120 uA (cross_ff_hot). Holding the current
   is not enough by itself, because the passive corners move the compensation too: low R and C lose
   margin with the 52 pF load and high R and C with the 2 pF load. The first attempt added longer
   mirrors, longer nulling resistors (L 22) and a plain 85 by 85 um capacitor at the output, and its
   worst vcm loop read 46.9 deg. The second kept the mirrors and put the nulling resistors at L 28
   (13.7 kohm) and a damping branch from the output to vss (an 18 pF capacitor, 95 by 95 um, in
   series with 0.6 kohm of res_high_po). Its worst vcm loop read 51.2 deg, at 2.3 uA more at tt, and
   supply (791.7 uA calibrating) and start-up (5.971 us at ss_cold) stayed as they were. The third
   was the second with an 80 by 80 um capacitor, 49.3 deg. With any of them the row still misses at
   cross_ss_rc_low, where rake_buffer's own loop with its largest load reads 43.8 deg. None was kept,
   because the buffer must be raised by about 1.2 deg there as well and the whole circuit rerun.

Buffer range
   The incremental gain of rake_buffer falls to 0.9746 at cross_ff_hot. The row is specified at
   1.62 V and -40 C, and this crossing keeps the supply but runs at 125 C. The minimum lies at
   vcm + 70 mV, not at an end of the range. There the output pfet MP11 (low Vt) needs only about
   0.23 V of source-gate voltage at 125 C, so gp sits 0.23 to 0.26 V below vdd, and the n pair's
   mirror output MP4 (W 16, L 4), which needs about 0.35 V, is in triode. The loop gain falls to 32
   against about 94 at ss_cold.

   One attempt was run with buffer_loop at the four crossings and the four locked corners, with
   only rake_buffer changed: the mirror MP3 and MP4 at W 128 (two fingers, L 4), the n pair at L 2,
   the pb group (MP0, MP5, MP6, MP7) at L 1, and MP9 and MN7 at W 32 and 10.67 for 20 % more output
   current (0.94 uA more at tt). gain_min then reads 0.9920 at cross_ff_hot and at least 0.9913 at
   every crossing, and buffer_range and buffer_pm stay met at the locked corners (0.99246 at ss_cold).
   It was not kept. At vcm - 400 mV the output error grows from -48 to -59 mV at ss_hot and from -70
   to -96 mV at cross_ff_hot, which bears on the overload row, the noise rises about 10 % (17.3
   nV/rtHz at ss_hot against the 15 budgeted), the systematic offset moves from +0.5 to +0.8 mV to
   -1.4 to -2.2 mV, and each buffer lags 0.06 deg more at 1 MHz. The bottom of the range (MN3's diode
   voltage and the n-pair tail's headroom) must be mended first, and the inductor, noise and overload
   benches rerun.

Comparator delay
   On commit 48041ea every crossing missed 5 ns (6.61 ns at cross_ff_hot), as the slow locked
   corners did. With the feedback sense stage and the faster first two stages of commit da12400,
   paid for from the current freed in the vcm driver, it meets the row at every crossing (Results).

Net lead of the gyrator
   The lead resistor tracks R and C while the blocks' lag tracks the transistors, so the crossings
   that pair them the other way round leave the window. Code 58 lags beyond -0.8 deg at the three
   crossings with typical or low passives (down to -1.70 deg at cross_ss_cold), and fast transistors
   with high passives lead by 3.1 to 3.9 deg at every code. Each figure lies within 0.5 deg of the
   run on commit f8b252b, which had the schematic core and neither the output cascodes' own bias nor
   the high-pass.

   Three attempts changed the lead element alone, each run with the inductor bench at the four
   crossings and the four locked corners. The first put RLEAD at L 2.25 in series with a triode
   nfet_01v8 (L 1, W 40, gate at vdd). Its channel sits at vcm, so its gate drive is only vdd/2, and
   at ss_cold the lead rose to +12 deg; it broke three locked corners. The second put RLEAD at L 4.4
   in series with a low-Vt nfet (L 0.5, W 24), and the third a low-Vt transmission gate (nfet L 1,
   W 20; pfet L 0.35, W 8) with RLEAD at L 3.9. Both keep every locked corner inside its window and
   cut the worst crossing miss from -1.78 to about -0.99 deg (cross_ss_cold, code 58), but every
   crossing still misses (cross_ss_rc_low -1.47 deg, cross_ff_rc_high 2.58 deg), and the third moves
   the large-signal lead at ss_cold from 3.55 to 4.55 deg. None was kept. A MOS gated from a rail
   with its channel at vcm gains about 1.85 times its resistance from tt to ss_hot, where the window
   wants 1.25, and only about 10 % between ss and ff at 27 C, where the blocks' lag moves about 20 %.
   Sweeps of the element alone found no rail-gated device that meets both sets of corners, so the
   fix lies in the blocks' lag itself or in a lead biased from a current that tracks them.

   The lead resistor in n diffusion, made for the supply and temperature ends, follows the blocks'
   lag over temperature. It brings cross_ss_cold to -0.80 deg at code 58 and cross_ff_hot to 0.20
   deg or more, but moves neither crossing of R and C against the transistors by more than 0.05 deg
   (run S2, Results above).

Not run
-------

The calibration bench (``resonator``), the ``supply`` bench, the large-signal inductor bench and the
mismatch samples were not run at the crossings.
