# rake-tune

rake-tune is a self-calibrating second-order bandpass and lowpass resonator for a power-management chip, on the SKY130 1.8 V devices (1.62 to 1.98 V, -40 to 125 C). At enable it trims its centre frequency to the buck converter's 1 MHz clock, so that the chip can measure output ripple at the fundamental. The section has Q = 4. Its inductor is a lossless grounded gyrator, L = C1·β1·β2·R1·R2, whose β values are set by R-2R current-division ladders at the current followers' virtual grounds, so a code changes a current ratio and never an operating point (after *CMOS Digitally Programmable Inductance*, Alzaher and Tasadduq, Figs. 2 to 7).

```
             vin ──┐                          ┌── vbp
   clk ─[gate]─[attenuator]─┐  input select  │
                            └──[sw]──R──┬─────┤ B1 ──► ladder 1 (β1 = 64/code) ──► F1 x
                                        │     │                                    │ zn
                                        C     F2 zp ◄── ladder 2 (β2) ◄── B2 ◄──┐  ▼
                                        │                                       └─ C1 + lead R
                                       vss                                          │
                                                                      B3 ──► vlp ◄──┘
   vbp ─► high-pass ─► comparator (vs vcm) ─► kit inverter ─► cmp ─► rake_cal (SAR over β1, 16 votes a bit) ─► code
   ibias ─► rake_bias ─► every block's 5 uA, vcm divider ─► vcm driver ─► vcm, ready
```

During calibration the input switch takes an attenuated copy of the clock (200 mV peak fundamental). At f0 the bandpass output is in phase with the clock's fundamental, so the comparator's sample at each rising clock edge tells whether f0 lies above or below the clock. The comparator sees vbp through a high-pass of 2.5 us, so vbp's own DC offset stays off the detector. A six-step successive approximation over the β1 code, with a 16-vote majority per step, sets f0 within 124 cycles of enable and ready. The input then returns to vin, the clock is gated off, the comparator is powered down and the code is frozen until the next enable, and f0 then follows temperature and supply.

## Results

The figures below come from run R10 of doc/datasheet.rst: `.ci/run` on a clean clone of commit ecefe9a with an empty HOME, which runs `signoff run` on signoff/rake_tune.toml and on signoff/rake_core.toml (the table is the first one's spec/table.md, with a Margin column added by doc/table_margin.py). The margin is the distance from the least and greatest figures to the nearest limit, negative where the row is missed. rake_core, the first follower with its ladder, is the extracted netlist of its layout (wiring capacitance only) in the resonator, follower_loop, follower_large, inductor, inductor_large and model benches at every corner, and the other blocks are their schematics; the Status column, as signoff prints it, says "on the schematic" for rows of those benches too. The whole circuit calibrates at every corner and over the mismatch samples at tt, ss_hot and ss_cold, and meets f0, gain with the outputs unloaded, swing, start-up, supply within its 760 uA budget, the comparator delay, THD over the tt samples, the detector's DC error and the net lead in small and large signal. The gain at f0 also holds with the outputs unloaded at both ends of supply and temperature with typical, slow and fast transistors (run E2 of doc/datasheet.rst, -1.37 to +0.35 dB), because the lead resistor in series with C1 is n diffusion, whose resistance follows the blocks' lag over temperature. With the largest stated loads (10 pF and 50 kohm to vcm on vbp and vlp, 50 pF on vcm) it misses +0.5 dB at ss_hot (+0.501 dB) and at 1.62 V and 125 C, up to +0.976 dB with fast transistors (doc/failures.rst, Gain with the outputs loaded). The follower loop's margin is read at codes 1, 2, 15, 31, 32 and 63: it misses 55 deg at ff_cold and code 31 (54.25 deg), and at the ends of supply and temperature (follower_pm_ends, 42.08 deg with fast transistors, low R and C, 1.62 V and 125 C). A compensation that met both slowed start-up at ss_hot and was withdrawn (doc/failures.rst, Loop margin at the ends of supply and temperature). The model agrees with the transistors on f0 within 0.37 % at eight codes at every corner and picks the same code at tt, ss_cold and ff_cold (57 against the transistors' 58 at ss_hot), the logic bench and the reset test pass, and the stock flow routes rake_cal with no violation and positive slack. The buffer margin row reads the copies of rake_buffer that stand for B1 and B2, each into the ladder, and the vcm driver. B3 (rake_vlp_buffer) has its own row with the vlp pin's loads alone (none, 10 pF, 50 kohm, and 10 pF with 50 kohm), and its worst is 54.2 deg with 10 pF at ff_cold. The follower loop's margin, noise at tt, ss_hot and ff_cold, THD at V_BP and V_LP at ss_cold, each follower's own THD and current gain, the overload case at the slow corners and the gain with the outputs loaded are still missed and stand in signoff/pending with their recorded attempts.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| f0 after calibration, from the 1 MHz clock | at least -4, at most 4 | -0.8185 | % | ff_cold | -0.8185 | 0.4355 | 3.181 | met on the schematic |
| f0 after calibration, typical corner alone | at least -4, at most 4 | -0.1815 | % | tt | -0.1815 | -0.1815 | 3.819 | met on the schematic |
| f0 after calibration, over mismatch | at least -4, at most 4 | -0.5803 | % | tt sample 3 | -0.5803 | 0.4478 | 3.42 | met on the schematic |
| clock cycles from enable until the code is final | at most 128 | 125 | cycles | tt | 125 | 125 | 3 | met on the schematic |
| f0 at code 32 before calibration, from 1 MHz | no limit | -2.089 | % | tt | -27.232 | 32.592 |  | measured on the schematic (stretch) |
| V_BP noise, 100 kHz to 10 MHz, at the calibrated code | at most 200 | 234.1 | uV rms | ss_hot | 154.13 | 234.1 | -34.1 | missed on the schematic |
| V_BP noise, stretch goal | at most 100 | 234.1 | uV rms | ss_hot | 154.13 | 234.1 | -134.1 | missed on the schematic (stretch) |
| THD at V_BP, 200 mV peak input at f0 | at most -40 | -39.01 | dB | ss_cold | -49.107 | -39.01 | -0.99 | missed on the schematic |
| THD at V_BP, stretch goal | at most -50 | -39.01 | dB | ss_cold | -49.107 | -39.01 | -10.99 | missed on the schematic (stretch) |
| V_BP gain at f0 | at least -1.5, at most 0.5 | -0.2022 | dB | ss_cold | -0.6712 | -0.2022 | 0.7022 | met on the schematic |
| largest internal swing from mid-supply, V_LP included, 200 mV peak input at f0 | at most 450 | 311.2 | mV | ss_hot | 187.08 | 311.2 | 138.8 | met on the schematic |
| phase margin of each follower loop, worst over both followers and codes | at least 55 | 54.248 | deg | ff_cold | 54.248 | 83.677 | -0.752 | missed |
| phase margin of the buffer's boosted loop, worst over its loads | at least 45 | 46.839 | deg | ff_cold | 46.839 | 83.582 | 1.839 | met on the schematic |
| time from enable until every bias current and DC level has settled | at most 6 | 4.587 | us | ss_hot | 1.555 | 4.587 | 1.413 | met on the schematic |
| supply current at typical, 1.8 V and 27 C | at most 800 | 668.58 | uA | tt | 615.64 | 668.58 | 131.4 | met on the schematic |
| largest \|model - transistors\| f0 difference over eight codes | at most 3 | 0.3668 | % | ff_cold | 0.2026 | 0.3668 | 2.633 | met on the schematic |
| self-checking logic bench | at most 0 | 0 | failures | tt | 0 | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | 0 | met |
| worst setup slack, slow and fast corners | at least 0 | 797.58 | ns | tt | 797.58 | 797.58 | 797.6 | met |
| worst hold slack, slow and fast corners | at least 0 | 0.2108 | ns | tt | 0.2108 | 0.2108 | 0.2108 | met |
| routing violations of the placed and routed logic | at most 0 | 0 | violations | tt | 0 | 0 | 0 | met |
| net lead of the gyrator at 1 MHz, codes 17, 32 and 58, with the real vcm driver | at least -0.8, at most 2.7 | 1.1672 | deg | tt | 0.8023 | 1.1672 | 1.533 | met on the schematic |
| net lead of the gyrator at 1 MHz at the slow corners, codes 17, 32 and 58 | at least -0.6, at most 2 | 0.080301 | deg | ss_cold | 0.080301 | 1.2789 | 0.6803 | met on the schematic |
| comparator delay for a 200 mV peak 1 MHz sine, rising and falling, hysteresis included | at most 5 | 4.419 | ns | ss_hot | 2.888 | 4.419 | 0.581 | met on the schematic |
| buffer gain over vcm - 400 mV to vcm + 400 mV | at least 0.99 | 0.99295 |  | ss_cold | 0.99295 | 0.99295 | 0.00295 | met on the schematic |
| phase margin of B3's boosted loop with the vlp pin's own loads: none, 10 pF, 50 kohm, 10 pF with 50 kohm | at least 45 | 54.174 | deg | ff_cold | 54.174 | 89.205 | 9.174 | met on the schematic |
| phase margin of each follower loop at both ends of supply and temperature, typical, slow and fast transistors with their paired R and C, codes 1, 2, 15, 31, 32 and 63 | at least 55 | 42.079 | deg | ff_cold temp=125 vdd=1.62 | 42.079 | 83.677 | -12.92 | missed |
| largest V_BP difference from the plain 200 mV run over the last 10 periods, after 10 periods of 400 mV peak at f0 | at most 20 | 936.06 | mV | ss_cold | 0.0019 | 936.06 | -916.1 | missed on the schematic |
| f0 after calibration, over mismatch at ss_hot | at least -4, at most 4 | -0.8192 | % | ss_hot sample 4 | -0.8192 | 0.2961 | 3.181 | met on the schematic |
| THD at V_BP over mismatch, 200 mV peak input at f0 | at most -40 | -43.714 | dB | tt sample 5 | -49.684 | -43.714 | 3.714 | met on the schematic |
| DC at the comparator's inputs during calibration, the largest mean over any step's votes, 3 sigma over mismatch | at least -5, at most 5 | 3.6679 | mV | tt, 3sigma of 6 samples | -1.7896 | 3.6679 | 1.332 | met on the schematic |
| net lead of the gyrator at 1 MHz with 200 mV peak at the tank, codes 17 and 32 | at least -0.8, at most 2.7 | 1.8233 | deg | tt | 1.3255 | 1.8233 | 0.8767 | met on the schematic |
| net lead of the gyrator at 1 MHz with 200 mV peak at the tank at the slow corners, codes 17 and 32 | at least -0.6, at most 2 | 1.9416 | deg | ss_hot | 1.0807 | 1.9416 | 0.0584 | met on the schematic |
| net lead of the gyrator at 1 MHz with 200 mV peak at the tank at the slow corners, code 58 | at least -0.6, at most 2 | 1.3201 | deg | ss_cold | 1.2829 | 1.3201 | 0.6799 | met on the schematic |
| 1 MHz at V_BP while running, with the clock at its pin and vin quiet | at most -130 | -227.08 | dBV | tt | -238.34 | -227.08 | 97.08 | met on the schematic |
| f0 that the model's calibration leaves over six mismatch samples of the block benches, from quantisation and the detector's offset | at least -4, at most 4 | -2.7063 | % | ff_cold | -2.7063 | -1.1187 | 1.294 | met on the schematic |
| THD of F1's zn current into C1 at 1 MHz, at the corner's calibrated code and 212 mV peak at V_BP | at most -50 | -30.971 | dB | ss_cold | -58.301 | -30.971 | -19.03 | missed |
| THD of F2's zp current into the tank at 1 MHz, at V_C1's peak for 212 mV at V_BP | at most -50 | -34.691 | dB | ss_cold | -49.264 | -34.691 | -15.31 | missed |
| f0 after calibration, over mismatch at ss_cold | at least -4, at most 4 | -1.4139 | % | ss_cold sample 2 | -1.4139 | 0.9496 | 2.586 | met on the schematic |
| supply current at typical, 1.8 V and 27 C, running and calibrating, within its budget | at most 760 | 668.58 | uA | tt | 615.64 | 668.58 | 91.42 | met on the schematic |
| THD at V_LP, 200 mV peak input at f0 | at most -40 | -36.099 | dB | ss_cold | -54.53 | -36.099 | -3.901 | missed on the schematic |
| V_BP gain at f0 at the calibrated code with 10 pF and 50 kohm to vcm on vbp and vlp and 50 pF on vcm | at least -1.5, at most 0.5 | 0.5013 | dB | ss_hot | -0.3161 | 0.5013 | -0.0013 | missed on the schematic |
| F1's zn current over the current into X at 1 MHz, at codes 1, 2, 15, 31, 32 and 63, with C1 as its load | at least 0.99, at most 1.01 | 1.0568 |  | ss_hot | 1.0137 | 1.0568 | -0.0468 | missed |
| F2's zp current over the current into X at 1 MHz, at codes 1, 2, 15, 31, 32 and 63, with the tank as its load | at least 0.99, at most 1.01 | 1.0469 |  | ss_hot | 1.0004 | 1.0469 | -0.0369 | missed |

The calibrated codes are 33 at tt (998.2 kHz), 58 at ss_hot (1004.4 kHz), 50 at ss_cold (1000.4 kHz) and 18 at ff_cold (991.8 kHz), from the resonator bench of run R10. The supply current at tt is 668.6 uA while calibrating, with the clock injected and the comparator on, and 615.6 uA running; doc/datasheet.rst gives each block's share. Each block receives 5 uA from the bias block. The model's calibration over six mismatch samples of its block benches leaves f0 between -2.71 % (ff_cold) and +0.08 % of the clock (model_residue bench, run R10).

rake_core is drawn by layout/rake_core.tcl (picture in doc/rake_core_layout.png, 216.40 by 254.06 um). In run R10, `signoff run signoff/rake_core.toml` passes DRC and LVS (137 devices, 17 ports), extracts 3887 fF of wiring, reads the follower loop's margin on the extracted core at 54.25 deg at ff_cold and code 31 against 55 (its core_pm row stands in signoff/pending) and catches the layout fault (the resistors' lower heads without their via1, which LVS sees as open resistors). Of the planted faults of signoff/rake_tune.toml, the vote threshold of 8 is caught by the logic bench, the ladder leg drawn as R by the model's agreement, and the shorted nulling resistor by the follower loop's margin.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | high: powered, calibrating, then running; low: power-down and logic reset |
| clk | input | 1 MHz clock, CMOS levels, 50 ± 1 % duty |
| vin | input | signal, DC at vcm ± 50 mV, source resistance at most 1 kΩ |
| ibias | input | 10 µA bench current flowing into the pin |
| range[5:0] | input | β2 code, 32 for the 1 MHz range |
| vbp, vlp | output | bandpass and lowpass outputs, buffered; load 0 to 10 pF and at least 50 kΩ to vcm |
| vcm | output | mid-supply reference, buffered; load 0 to 50 pF |
| code[5:0] | output | calibrated β1 code |
| done | output | code final and vin selected |
| sat | output | the search ended at code 1 or 63 |

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: rake_follower, rake_buffer, rake_vlp_buffer, rake_vcm, rake_ladder, rake_tank, rake_comparator, rake_highpass, rake_bias |
| spice/ | rake_core (one follower with its ladder; each output copy on its own rails, zpvdd and zpvss, znvdd and znvss, which rake_analog ties to vdd and vss for the used output and leaves open for the unused one) and rake_analog (every analog block) |
| rtl/ | rake_cal, the calibration logic, the one-vector wrapper that ngspice's d_cosim loads, and under rtl/tb/ the self-checking testbench and the reset test |
| layout/ | the Magic script that draws rake_core from the netlists, its placement plan and the layout picture's generator |
| benches/ | ngspice decks: follower_loop, follower_output, follower_large, buffer_loop, vlp_buffer_loop, comparator, inductor, inductor_large, startup, supply, core_loop, the resonator's calibration, ac, noise, large-signal and overload decks (the last four share its running state, resonator_running.inc), and the model's block, noise and whole-circuit decks; crossings.toml for the crossing corners |
| rake/ | measurement code (f0, phase, THD, noise, settling, code read-back, gyrator lead), the resonator bench, the model of errors and noise with its benches, and the logic and flow benches |
| flow/ | rake_cal's configuration and constraints for the stock OpenROAD flow on sky130hd |
| signoff/ | the sign-off configurations (rake_tune of kind models, rake_core of kind analog), the locked limits and the pending list |
| doc/ | the datasheet with its plots and their generator, design review findings, design failures, the crossings run, the layout picture and the README table's margin column (table_margin.py) |

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice (with d_cosim and Icarus Verilog's libvvp), xschem, Icarus Verilog, Magic, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Calibrate the whole circuit at the typical corner and print the code, f0 and lock cycles:

    python3 -m pip install -r requirements.txt && make resonator

Build everything from source and pass the tests:

    python3 -m pip install -r requirements.txt && make test

CI runs `.ci/run`, which installs the Python packages, runs `make test`, then `signoff run` on each configuration in signoff/ and prints signoff/pending.

Put rake_cal through the stock OpenROAD flow into build/flow and print its setup and hold slack at the slow and fast corners and the routing violations:

    make flow

Run each block's shortest bench at the crossings of the specification's ranges (outside CI; doc/crossings.rst keeps the last run, and its missed rows stand in signoff/pending under the crossings configuration's key):

    make crossings

Draw the datasheet's plots from the run folders of a whole sign-off run (matplotlib is needed for this alone):

    python3 -m pip install -r doc/requirements.txt && python3 doc/plots.py build/signoff/rake_tune/spec "commit 1234abc"
