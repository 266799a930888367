rake-tune datasheet
===================

rake-tune is a second-order bandpass and lowpass section for a power-management chip, on the SKY130
1.8 V devices. At enable it trims its centre frequency to the buck converter's 1 MHz clock, so that
the chip can measure the output ripple at the fundamental. The section is designed for Q = 4 and
runs from 1.62 to 1.98 V over -40 to 125 C.

The tank is a 20 pF capacitor in parallel with a grounded active inductor, fed from vin through
34 kohm. The inductor is a gyrator of two current followers and two buffers, L = C1·β1·β2·R1·R2,
whose β values are set by 6-bit R-2R current-division ladders at the followers' virtual grounds.
A code therefore changes a current ratio and never an operating point, and f0 grows as the square
root of the β1 code. At enable the input takes an attenuated copy of the clock, a comparator
reads whether vbp leads or lags the clock at each rising edge, and a successive approximation
over the β1 code with a 16-vote majority per bit sets f0. The input then returns to vin and the
code is held until the next enable.

Block diagram
-------------

.. code-block:: text

                vin ──┐                          ┌── vbp
      clk ─[gate]─[attenuator]─┐  input select  │
                               └──[sw]──R──┬─────┤ B1 ──► ladder 1 (β1 = 64/code) ──► F1 x
                                           │     │                                    │ zn
                                           C     F2 zp ◄── ladder 2 (β2) ◄── B2 ◄──┐  ▼
                                           │                                       └─ C1 + lead R
                                          vss                                          │
                                                                         B3 ──► vlp ◄──┘
      vbp ─► high-pass ─► comparator (vs vcm) ─► inverter ─► cmp ─► rake_cal ─► code, done, sat
      ibias ─► rake_bias ─► 5 uA to each block, vcm divider ─► vcm driver ─► vcm, ready

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - en
     - input
     - High: powered, calibrating, then running. Low: power-down and logic reset.
   * - clk
     - input
     - 1 MHz clock, CMOS levels, 50 ± 1 % duty
   * - vin
     - input
     - Signal, DC at vcm ± 50 mV, source resistance at most 1 kohm
   * - ibias
     - input
     - 10 uA bench current flowing into the pin
   * - range[5:0]
     - input
     - β2 code, 32 for the 1 MHz range
   * - vbp, vlp
     - output
     - Bandpass and lowpass outputs, buffered. Load 0 to 10 pF and at least 50 kohm to vcm.
   * - vcm
     - output
     - Mid-supply reference, buffered. Load 0 to 50 pF.
   * - code[5:0]
     - output
     - Calibrated β1 code
   * - done
     - output
     - Code final and vin selected
   * - sat
     - output
     - The search ended at code 1 or 63, so f0 may lie outside ±4 % of the clock

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency
     -
     - 1
     -
     - MHz
   * - Clock duty
     - 49
     - 50
     - 51
     - %
   * - Bias current into ibias
     -
     - 10
     -
     - uA
   * - Input peak at f0 for the THD figure
     -
     -
     - 200
     - mV

The corners of the figures below pair the process with the supply, temperature and passives that
go with it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - res_high_po and cap_mim_m3_1
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.62 V
     - 125 C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - -40 C
     - low

Electrical characteristics
--------------------------

The figures below come from one sign-off run, ``signoff run`` on signoff/rake_tune.toml and
signoff/rake_core.toml in a clean clone of commit a1713a5 with an empty HOME (run R1), except the
calibration residue, which comes from ``signoff sim signoff/rake_tune.toml model_residue`` at the
four corners on commit dc88a46 (run R2). The circuit is the same in both commits. Minimum and
maximum are taken over the four corners and typical is tt, unless the conditions say otherwise.
Source says where a figure comes from. *Extracted* means the whole circuit with rake_core as the
extracted netlist of its layout (wiring capacitance only) and every other block as its schematic
with estimated wire loads. *Schematic* means a block bench on schematics. *Model* means the model of
errors and noise built from the block benches at the same corner. Status is the specification's or
the project's own limit as judged in that run, and every unmet limit is printed as missed.

.. list-table::
   :header-rows: 1
   :widths: 24 20 8 8 8 7 10 15

   * - Parameter
     - Conditions
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Source
     - Limit and status
   * - f0 after calibration, from the clock
     - 128 cycles after enable
     - -0.71
     - +0.56
     - +1.59
     - %
     - extracted, R1
     - ±4, met
   * - Calibrated code
     -
     - 18
     - 33
     - 56
     -
     - extracted, R1
     -
   * - Cycles from enable to done
     - 1 MHz clock
     - 124
     - 125
     - 125
     - cycles
     - extracted, R1
     - at most 128, met
   * - f0 after calibration over mismatch
     - six samples at tt, and six at ss_hot
     - -3.90
     -
     - +2.20
     - %
     - extracted, R1
     - ±4, met (tt -3.17 to +1.21, ss_hot -3.90 to +2.20)
   * - f0 at code 32 before calibration
     -
     - -26.98
     - -1.63
     - +33.08
     - %
     - extracted, R1
     - no limit
   * - Output noise at vbp
     - 100 kHz to 10 MHz, calibrated code, from .noise
     - 130.4
     - 165.9
     - 188.7
     - uV rms
     - extracted, R1
     - at most 200, met (stretch 100, missed)
   * - THD at vbp
     - 200 mV peak at f0
     - -49.1
     - -45.2
     - -36.0
     - dB
     - extracted, R1
     - at most -40, missed at ss_hot and ss_cold (-39.0)
   * - THD at vbp over mismatch
     - six samples at tt
     - -50.7
     -
     - -36.4
     - dB
     - extracted, R1
     - at most -40, missed in two samples
   * - Gain at f0
     - calibrated code
     - -0.85
     - -0.85
     - +0.15
     - dB
     - extracted, R1
     - -1.5 to +0.5, met
   * - Largest internal swing from vcm
     - 200 mV peak at f0, vlp included
     - 184
     - 222
     - 293
     - mV
     - extracted, R1
     - at most 450, met
   * - Q after calibration
     - at the model's calibrated code
     - 2.92
     - 3.63
     - 5.11
     -
     - model, R1
     -
   * - Follower loop phase margin
     - worst over both followers and codes 1, 32 and 63
     - 47.5
     - 51.1
     - 59.1
     - deg
     - extracted, R1
     - at least 55, missed at tt and ff_cold
   * - Buffer loop phase margin
     - worst over its loads
     - 45.3
     - 49.0
     - 52.3
     - deg
     - schematic, R1
     - at least 45, met
   * - Buffer gain over vcm ± 400 mV
     - ss_cold (1.62 V, -40 C)
     -
     - 0.9930
     -
     -
     - schematic, R1
     - at least 0.99, met
   * - Start-up from enable
     - every bias current and DC level settled
     - 3.14
     - 4.09
     - 5.97
     - us
     - schematic, R1
     - at most 6, met
   * - Supply current
     - tt, running and calibrating
     - 660
     -
     - 792
     - uA
     - schematic, R1
     - at most 800, met
   * - Net lead of the gyrator at 1 MHz
     - small signal, codes 17, 32 and 58
     - -0.44
     - 0.75 to 1.59
     - 1.59
     - deg
     - extracted, R1
     - -0.8 to 2.7 (slow corners -0.6 to 2.0), met
   * - Net lead of the gyrator at 1 MHz, large signal
     - 200 mV peak at the tank, codes 17 and 32
     - 1.40
     - 2.05 to 2.64
     - 3.55
     - deg
     - extracted, R1
     - -0.8 to 2.7 at tt and ff_cold, met; -0.6 to 2.0 at the slow corners, missed (2.55 ss_hot, 3.55 ss_cold)
   * - Net lead, large signal, code 58
     - slow corners
     - 1.55
     -
     - 2.47
     - deg
     - extracted, R1
     - -0.6 to 2.0, missed at ss_cold
   * - Comparator delay
     - 200 mV peak 1 MHz sine, worst of rising and falling
     - 4.25
     - 4.25
     - 6.31
     - ns
     - schematic, R1
     - at most 5, missed at ss_hot and ss_cold (5.87)
   * - Recovery from overload
     - 10 periods of 400 mV peak at f0, then 200 mV
     - 0.001
     - 0.01
     - 886
     - mV
     - extracted, R1
     - at most 20, missed at ss_hot and ss_cold (846)
   * - DC error at the detector
     - tt, 3 sigma over six samples
     -
     - 2.44
     -
     - mV
     - extracted, R1
     - ±5, met
   * - 1 MHz spur at vbp while running
     - clock at its pin, vin quiet
     - -243.1
     - -228.2
     - -228.2
     - dBV
     - schematic, R1
     - at most -130, met
   * - Model against transistors, f0
     - largest difference over codes 1, 4, 9, 16, 25, 36, 49 and 63
     - 0.43
     - 0.43
     - 0.97
     - %
     - model and extracted, R1
     - at most 3, met
   * - Calibration residue over mismatch
     - worst of six block-bench samples
     - -2.32
     - -1.64
     - -0.74
     - %
     - model, R2
     - ±4, met

THD, the follower loop's phase margin, the large-signal net lead at the slow corners, the overload
recovery and the comparator delay are still missed after three recorded attempts each (Design
failures), and they stand in signoff/pending with these figures. The calibration itself meets f0 at
every corner and over both sets of mismatch samples, so the misses show as distortion, ringing after
an overload and a small loss of loop margin.

.. figure:: plot_response.png

   Gain from vin to vbp (solid) and to vlp (dashed) at each corner's calibrated code, from the
   resonator bench's AC sweep in run R1.

.. figure:: plot_noise.png

   Output noise density at vbp at the calibrated code, from the resonator bench's .noise in run R1.
   ngspice's devices are silent in transient, so this is the .noise estimate of the running circuit
   with the clock gated off.

Calibration timing
------------------

rake_cal holds its reset while en or ready is low. ready rises once every bias current is within
10 % of its value, and the start-up figure above includes it. The reset is released two clock cycles after en and
ready are both high (asynchronous assert, synchronous release), and cal selects the attenuated clock
at the input. After 8 cycles of ring-up each of the six steps, from bit 5 down to bit 0, lasts 19
cycles. The trial bit is set at the step's first edge, the comparator's samples from edges 2 to 17
are the 16 votes, and nine or more high votes (vbp leading, so f0 above the clock) clear the bit at
edge 19. A result of 0 becomes 1. done rises at cycle 124, cal falls with it, vin is selected and
the code holds until en falls. sat is high when the search ended at code 1 or 63.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
   * - Reset release after en and ready
     - 2
   * - Ring-up
     - 8
   * - Six steps of 19 cycles
     - 114
   * - done after en and ready
     - 124, within 128

.. figure:: plot_calibration.png

   vbp and the code from enable at tt, from the resonator bench's calibration transient in run R1.
   The search starts at code 32 and ends at code 33.

The logic has a self-checking testbench in Icarus around a model of the phase detector (f0 against
code, with noise on the votes from a fixed seed). Its 34 cases cover lead and lag in each code region,
the comparator's sign, code 0 never taken, sat at both ends, en and ready falling in mid-search and
the 128-cycle bound, and it reported 0 failures in R1. The reset test found 0 unknown or
high-impedance outputs. rake_cal goes through the stock OpenROAD flow on sky130hd with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate. In R1 it placed
and routed 152 cells on a 71.5 by 71.5 um die with no routing violation. The worst setup slack is
797.58 ns at the slow corner and the worst hold slack is 0.211 ns at the fast corner (0.417 ns at
the slow one).

Model of errors and noise
-------------------------

The model (rake/model.py) solves the tank node and the C1 node together at each frequency. Each
ladder is a resistor network with its measured unit resistance and switch resistance, and the
follower's X impedance at its output. The followers add their complex current gains and output
admittances, the buffers their complex gains and input admittances, and the tank bench gives the
tank, the input branch and C1 with its lead resistor. The detector's phase at each trial code adds
the high-pass's lead and subtracts the comparator's delay, its offset and the 1/(4·Q) shift from the
clock's harmonics, and the successive approximation runs on it as in rake_cal. Output noise comes
from each block's noise density through its transfer to vbp. Every parameter comes from the block
benches at the same corner (benches/model_*.sp and the comparator's own bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest f0 difference, at code
     - Model's code and f0 error
     - Noise, model and transistors at that code
     - Ladder unit and switch
   * - tt
     - 0.43 %, 63
     - 32, -1.71 %
     - 150.1 and 151.0 uV rms
     - 4999 and 48.6 ohm
   * - ss_hot
     - 0.44 %, 63
     - 56, -0.37 %
     - 188.2 and 188.7 uV rms
     - 5976 and 93.8 ohm
   * - ss_cold
     - 0.97 %, 63
     - 48, -0.86 %
     - 111.6 and 114.5 uV rms
     - 5491 and 105.4 ohm
   * - ff_cold
     - 0.45 %, 63
     - 18, -0.81 %
     - 178.3 and 179.3 uV rms
     - 4182 and 25.9 ohm

The model picks the same code as the transistors at ss_hot and ff_cold and one code lower at tt
and ss_cold, where the comparison of its detector phase against zero is closest. Noise depends on
the code as well as on f0, because the amplifier's input noise of F1 meets the conductance of the
legs that the code connects to X. At tt the model reads 165.1 uV at code 33 against the
transistors' 165.9 uV.

.. figure:: plot_code_table.png

   f0 at every code from the model (lines) and at eight codes from the transistors (points), from
   the model bench in run R1.

Over six mismatch samples of the block benches, the code that the model's calibration leaves spans
28 to 35 at tt, 50 to 60 at ss_hot, 37 to 52 at ss_cold and 15 to 19 at ff_cold, and f0 ends
between -2.32 and +0.11 % of the clock (run R2). In the model the search ends on the highest code
whose detector phase reads a lag, so quantisation puts f0 up to one code step below the detector's
balance.

Layout
------

rake_core, the first follower with its ladder, is drawn by layout/rake_core.tcl in Magic from the
netlists. The ladder units are interdigitated with dummies at both ends. In R1 the cell passes DRC
and LVS (135 devices, 13 ports), is 219.07 by 214.26 um (46508 um² by the sign-off's area), and
carries 3085 fF of extracted wiring capacitance. The whole-circuit benches use the extracted
netlist. The other blocks are not drawn yet.

.. figure:: rake_core_layout.png

   rake_core as drawn, generated by layout/rake_core_png.py from the GDS.

The plots above are made by doc/plots.py from the run folders of R1, and each names that run.
