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
code is held until the next enable. With the code held, f0 follows temperature and supply, and only
a new enable trims it again. In the ends run E2 on the extracted circuit (Electrical
characteristics) the code found with typical transistors at 1.62 V is 32 at -40 C and 37 at 125 C,
so a code held over that range can leave f0 outside ±4 % of the clock.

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
     - Resistors and cap_mim_m3_1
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

The figures below come from run R10: ``.ci/run`` on a clean clone of commit ecefe9a with an empty
HOME, which runs ``signoff run`` on signoff/rake_tune.toml and on signoff/rake_core.toml. The lead
resistor in series with C1 is n diffusion there, and the buffers' gate filters are at half their
earlier area. Rows whose source names E2 come from the ends run of benches/crossings.toml on commit
d52092f, whose circuit is that of R10 (Crossings of the ranges). Minimum and maximum are taken over the
four corners and typical is tt, unless the conditions say otherwise. Source says where a figure comes from.
*Extracted* means the whole circuit with rake_core as the extracted netlist of its layout (wiring
capacitance only) and every other block as its schematic with estimated wire loads. *Schematic*
means a block bench on schematics. *Model* means the model of errors and noise built from the block
benches at the same corner. Status is the specification's or the project's own limit as judged in
that run, and every unmet limit is printed as missed.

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
     - -0.82
     - -0.18
     - +0.44
     - %
     - extracted, R10
     - ±4, met
   * - Calibrated code
     -
     - 18
     - 33
     - 58
     -
     - extracted, R10
     - ss_cold 50
   * - Cycles from enable to done
     - 1 MHz clock
     - 125
     - 125
     - 125
     - cycles
     - extracted, R10
     - at most 128, met
   * - f0 after calibration over mismatch
     - six samples each at tt, ss_hot and ss_cold
     - -1.41
     -
     - +0.95
     - %
     - extracted, R10
     - ±4, met (tt -0.58 to +0.45, ss_hot -0.82 to +0.30, ss_cold -1.41 to +0.95)
   * - f0 at code 32 before calibration
     -
     - -27.23
     - -2.09
     - +32.59
     - %
     - extracted, R10
     - no limit
   * - Output noise at vbp
     - 100 kHz to 10 MHz, calibrated code, from .noise
     - 154.1
     - 208.1
     - 234.1
     - uV rms
     - extracted, R10
     - at most 200, missed at tt, ss_hot and ff_cold (226.9) (stretch 100, missed)
   * - THD at vbp
     - 200 mV peak at f0
     - -49.1
     - -47.3
     - -39.0
     - dB
     - extracted, R10
     - at most -40, missed at ss_cold (ss_hot -42.0)
   * - THD at vlp
     - 200 mV peak at f0, vlp unloaded
     - -54.5
     - -50.9
     - -36.1
     - dB
     - extracted, R10
     - at most -40 (project), missed at ss_cold (ss_hot -40.5, met)
   * - THD at vbp over mismatch
     - six samples at tt
     - -49.7
     -
     - -43.7
     - dB
     - extracted, R10
     - at most -40, met
   * - Gain at f0
     - calibrated code, outputs unloaded
     - -0.67
     - -0.67
     - -0.20
     - dB
     - extracted, R10
     - -1.5 to +0.5, met
   * - Gain at f0, outputs loaded
     - calibrated code, 10 pF and 50 kohm to vcm on vbp and vlp, 50 pF on vcm
     - -0.32
     - -0.32
     - +0.501
     - dB
     - extracted, R10
     - -1.5 to +0.5, missed at ss_hot
   * - Gain at f0 at the supply and temperature ends
     - 1.62 and 1.98 V, -40 and 125 C; tt, ss with high R and C, ff with low R and C;
       calibrated code, outputs unloaded
     - -1.37
     -
     - +0.35
     - dB
     - extracted, E2
     - -1.5 to +0.5, met
   * - Gain at f0 at the ends, outputs loaded
     - as above, with the loads of the loaded row
     - -0.96
     -
     - +0.98
     - dB
     - extracted, E2
     - -1.5 to +0.5, missed at 1.62 V and 125 C with ff, tt (+0.72) and ss (+0.50)
   * - f0 after calibration at the supply and temperature ends
     - as the ends rows above
     - -2.64
     -
     - +0.83
     - %
     - extracted, E2
     - ±4, met
   * - Largest internal swing from vcm
     - 200 mV peak at f0, vlp included
     - 187
     - 231
     - 311
     - mV
     - extracted, R10
     - at most 450, met
   * - Q after calibration
     - at the model's calibrated code
     - 2.93
     - 3.80
     - 5.04
     -
     - model, R10
     -
   * - Follower loop phase margin
     - worst over both followers and codes 1, 2, 15, 31, 32 and 63
     - 54.2
     - 58.2
     - 83.7
     - deg
     - extracted, R10
     - at least 55, missed at ff_cold (code 31)
   * - Follower loop phase margin at the supply and temperature ends
     - 1.62 and 1.98 V, -40 and 125 C; tt, ss with high R and C, ff with low R and C; codes as above;
       typical is tt's least
     - 42.1
     - 51.2
     - 83.7
     - deg
     - extracted, R10
     - at least 55 (project), missed with ff at all four ends and with tt at 1.62 V and 125 C
   * - Follower loop crossover
     - codes 1, 2, 15, 31, 32 and 63, both followers
     - 5.67
     - 7.87 to 15.2
     - 19.7
     - MHz
     - extracted, R10
     - no limit
   * - Follower X impedance at 1 MHz
     - codes 1, 2, 15, 31, 32 and 63
     - 54.9
     - 111 to 114
     - 249
     - ohm
     - extracted, R10
     - no limit; about 250 at ss_hot by the plan
   * - Follower current gain, zn
     - 1 MHz, codes 1, 2, 15, 31, 32 and 63
     - 1.014
     - 1.017 to 1.037
     - 1.057
     -
     - extracted, R10
     - 1 ± 1 % (project), missed at every corner
   * - Follower current gain, zp
     - 1 MHz, codes 1, 2, 15, 31, 32 and 63
     - 1.000
     - 1.005 to 1.024
     - 1.047
     -
     - extracted, R10
     - 1 ± 1 % (project), missed at every corner
   * - THD of F1's zn current
     - at the corner's peak for 200 mV in
     - -58.3
     - -47.1
     - -31.0
     - dB
     - extracted, R10
     - at most -50 (project), missed at tt, ss_hot (-38.4) and ss_cold
   * - THD of F2's zp current
     - at the corner's peak for 200 mV in
     - -49.3
     - -46.1
     - -34.7
     - dB
     - extracted, R10
     - at most -50 (project), missed at every corner
   * - Buffer loop phase margin, B1, B2 and vcm driver
     - worst over the ladder with the comparator's input, the ladder with 10 pF and 50 kohm, and
       0 and 50 pF on vcm
     - 46.8
     - 49.0
     - 52.3
     - deg
     - schematic, R10
     - at least 45, met
   * - Buffer loop phase margin, B3 (vlp)
     - worst over no load, 10 pF, 50 kohm, and 10 pF with 50 kohm on vlp
     - 54.2
     - 56.5
     - 59.8
     - deg
     - schematic, R10
     - at least 45 (project), met
   * - Buffer gain over vcm ± 400 mV
     - ss_cold (1.62 V, -40 C)
     -
     - 0.9929
     -
     -
     - schematic, R10
     - at least 0.99, met
   * - Start-up from enable or supply ramp
     - supply current within 2 %, and vcm, the tank nodes, vbp and vlp within 9 mV, of their final
       values
     - 1.56
     - 3.05
     - 4.59
     - us
     - schematic, R10
     - at most 6, met
   * - Supply current
     - tt, running and calibrating
     - 615.6
     -
     - 668.6
     - uA
     - schematic, R10
     - at most 800, met; budget 760, met
   * - Net lead of the gyrator at 1 MHz
     - small signal, codes 17, 32 and 58
     - 0.08
     - 0.80 to 1.17
     - 1.28
     - deg
     - extracted, R10
     - -0.8 to 2.7 (slow corners -0.6 to 2.0), met
   * - Net lead of the gyrator at 1 MHz, large signal
     - 200 mV peak at the tank, codes 17 and 32
     - 1.08
     - 1.35 to 1.82
     - 1.94
     - deg
     - extracted, R10
     - -0.8 to 2.7 at tt and ff_cold, -0.6 to 2.0 at the slow corners, met
   * - Net lead, large signal, code 58
     - slow corners
     - 1.28
     -
     - 1.32
     - deg
     - extracted, R10
     - -0.6 to 2.0, met
   * - Comparator delay
     - 200 mV peak 1 MHz sine, worst of rising and falling
     - 2.89
     - 3.75
     - 4.42
     - ns
     - schematic, R10
     - at most 5, met
   * - Recovery from overload
     - 10 periods of 400 mV peak at f0, then 200 mV
     - 0.002
     - 0.020
     - 936.1
     - mV
     - extracted, R10
     - at most 20, missed at ss_hot (910.7) and ss_cold
   * - DC error at the detector
     - tt, 3 sigma over six samples
     - -1.79
     -
     - 3.67
     - mV
     - extracted, R10
     - ±5, met
   * - 1 MHz spur at vbp while running
     - clock at its pin, vin quiet
     - -238.3
     - -227.1
     - -227.1
     - dBV
     - schematic, R10
     - at most -130, met
   * - Model against transistors, f0
     - largest difference over codes 1, 4, 9, 16, 25, 36, 49 and 63
     - 0.20
     - 0.32
     - 0.37
     - %
     - model and extracted, R10
     - at most 3, met
   * - Calibration residue over mismatch
     - worst of six block-bench samples
     - -2.71
     - -1.27
     - -1.12
     - %
     - model, R10
     - ±4, met

Noise at tt, ss_hot and ff_cold, THD at vbp and vlp at ss_cold, each follower's own THD
and current gain, the overload recovery at the slow corners and the gain at f0 with the outputs'
largest loads are still missed, and they stand in signoff/pending with these figures and their recorded attempts
(Design failures). The calibration itself meets f0 at every corner and over the three sets of
mismatch samples, so the misses show as noise, distortion and ringing after an overload.

Supply current by block
-----------------------

The supply bench meters each block's own supply at tt, running and calibrating (run R10). Each
follower's unused copy sits on its own open rails, and B3 and the comparator are off while their
state does not need them.

.. list-table::
   :header-rows: 1

   * - Block
     - Running (uA)
     - Calibrating (uA)
   * - Bias (rake_bias)
     - 53.3
     - 48.4
   * - vcm driver
     - 95.4
     - 102.5
   * - Tank and input switches
     - 0.0
     - 13.0
   * - B1
     - 69.8
     - 76.6
   * - F1
     - 143.7
     - 151.4
   * - B2
     - 69.8
     - 78.7
   * - F2
     - 114.3
     - 119.8
   * - B3 (vlp)
     - 69.3
     - 0.7
   * - High-pass
     - 0.0
     - 0.0
   * - Comparator and its inverter
     - 0.0
     - 77.6
   * - Whole circuit
     - 615.6
     - 668.6

.. figure:: plot_response.png

   Gain from vin to vbp (solid) and to vlp (dashed) at each corner's calibrated code, from the
   resonator bench's AC sweep in run R10.

.. figure:: plot_noise.png

   Output noise density at vbp at the calibrated code, from the resonator bench's .noise in run R10.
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
edge 19. A result of 0 becomes 1. done rises 124 cycles after en and ready, which is 125 cycles
from enable at every corner in R10, cal falls with it, vin is selected and the code holds until en
falls. sat is high when the search ended at code 1 or 63.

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

   vbp and the code from enable at tt, from the resonator bench's calibration transient in run R10.
   The search starts at code 32 and ends at code 33.

The logic has a self-checking testbench in Icarus around a model of the phase detector (f0 against
code, with noise on the votes from a fixed seed). Its 34 cases cover lead and lag in each code region,
the comparator's sign, code 0 never taken, sat at both ends, en and ready falling in mid-search and
the 128-cycle bound, and it reported 0 failures in R10. The reset test found 0 unknown or
high-impedance outputs in R10. rake_cal goes through the stock OpenROAD flow on sky130hd with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate. In R10 it
routed with no violation, with a worst setup slack of 797.58 ns at the slow corner and a worst hold
slack of 0.211 ns at the fast corner (0.417 ns at the slow one). A clean-clone run on commit a1713a5,
with the same logic, placed and routed 152 cells on a 71.5 by 71.5 um die.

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
     - 0.32 %, 1
     - 33, -0.16 %
     - 204.1 and 208.1 uV rms
     - 4999 and 48.6 ohm
   * - ss_hot
     - 0.25 %, 1
     - 57, -0.26 %
     - 235.6 and 238.3 uV rms
     - 5976 and 93.8 ohm
   * - ss_cold
     - 0.20 %, 9
     - 50, +0.02 %
     - 149.7 and 154.1 uV rms
     - 5491 and 105.4 ohm
   * - ff_cold
     - 0.37 %, 1
     - 18, -0.97 %
     - 222.3 and 226.9 uV rms
     - 4182 and 25.9 ohm

In R10 the model picks the same code as the transistors at tt, ss_cold and ff_cold. At ss_hot it
picks 57 and the transistors' calibration 58, one code step apart, where the model's f0 lies 0.26 %
under the clock and the transistors' 0.44 % over it. Noise depends on the
code as well as on f0, because the amplifier's input noise of F1 meets the conductance of the legs
that the code connects to X. By the model's split at tt, F1 gives 164.7 uV of the 204.1 uV, F2
95.2 uV, B1 49.2 uV and the vcm driver 46.5 uV.

.. figure:: plot_code_table.png

   f0 at every code from the model (lines) and at eight codes from the transistors (points), from
   the model bench in run R10.

Over six mismatch samples of the block benches, the code that the model's calibration leaves spans
32 to 36 at tt, 56 to 60 at ss_hot, 48 to 54 at ss_cold and 17 to 20 at ff_cold, and f0 ends
between -2.71 and +0.08 % of the clock (model_residue bench, run R10). In the model the search ends on the highest code
whose detector phase reads a lag, so quantisation puts f0 up to one code step below the detector's
balance.

Layout
------

rake_core, the first follower with its ladder, is drawn by layout/rake_core.tcl in Magic from the
netlists. The ladder units are interdigitated with dummies at both ends. In R10 the cell passes DRC
and LVS (137 devices, 17 ports), is 216.40 by 254.06 um (54977 um² by the sign-off's area), and
carries 3887 fF of extracted wiring capacitance. The whole-circuit benches use the extracted
netlist. The other blocks are not drawn yet.

.. figure:: rake_core_layout.png

   rake_core as drawn, generated by layout/rake_core_png.py from the GDS.

The plots above are made by doc/plots.py from the run folders of R10, and each names that run. The
layout picture is made from the GDS of the same commit.
