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

During calibration the input switch takes an attenuated copy of the clock (200 mV peak fundamental). At f0 the bandpass output is in phase with the clock's fundamental, so the comparator's sample at each rising clock edge tells whether f0 lies above or below the clock. The comparator sees vbp through a high-pass of 2.5 us, so vbp's own DC offset stays off the detector. A six-step successive approximation over the β1 code, with a 16-vote majority per step, sets f0 within 124 cycles of enable and ready. The input then returns to vin, the clock is gated off, the comparator is powered down and the code is frozen until the next enable.

## Results

The figures below come from `signoff run` on both configurations in a clean clone of commit a1713a5 with an empty HOME (the table is that run's spec/table.md for signoff/rake_tune.toml), and doc/datasheet.rst gives the same run's figures with their minimum, typical and maximum. rake_core, the first follower with its ladder, is the extracted netlist of its layout (wiring capacitance only) in the resonator, follower_loop, inductor, inductor_large and model benches at every corner, and the other blocks are their schematics; the Status column, as signoff prints it, says "on the schematic" for rows of those benches too. The whole circuit calibrates at every corner, with no runaway at 200 mV, and meets f0, noise, gain, swing, start-up and supply at all four corners, f0 over mismatch at tt and ss_hot, and the detector's DC error. The model agrees with the transistors on f0 within 0.97 % at eight codes at every corner, the logic bench and the reset test pass, and the stock flow routes rake_cal with no violation and positive slack. THD at ss_hot and ss_cold and over the tt samples, the follower loop's margin on the extracted core, the overload case, the large-signal lead at the slow corners and the comparator delay at the slow corners are still missed and stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after calibration, from the 1 MHz clock | at least -4, at most 4 | 1.585 | % | ss_cold | -0.7085 | 1.585 | met on the schematic |
| f0 after calibration, typical corner alone | at least -4, at most 4 | 0.5555 | % | tt | 0.5555 | 0.5555 | met on the schematic |
| f0 after calibration, over mismatch | at least -4, at most 4 | -3.1713 | % | tt sample 6 | -3.1713 | 1.2053 | met on the schematic |
| clock cycles from enable until the code is final | at most 128 | 125 | cycles | tt | 124 | 125 | met on the schematic |
| f0 at code 32 before calibration, from 1 MHz | no limit | -1.6259 | % | tt | -26.984 | 33.077 | measured on the schematic (stretch) |
| V_BP noise, 100 kHz to 10 MHz, at the calibrated code | at most 200 | 188.69 | uV rms | ss_hot | 130.45 | 188.69 | met on the schematic |
| V_BP noise, stretch goal | at most 100 | 188.69 | uV rms | ss_hot | 130.45 | 188.69 | missed on the schematic (stretch) |
| THD at V_BP, 200 mV peak input at f0 | at most -40 | -35.981 | dB | ss_hot | -49.076 | -35.981 | missed on the schematic |
| THD at V_BP, stretch goal | at most -50 | -35.981 | dB | ss_hot | -49.076 | -35.981 | missed on the schematic (stretch) |
| V_BP gain at f0 | at least -1.5, at most 0.5 | 0.1459 | dB | ss_cold | -0.8501 | 0.1459 | met on the schematic |
| largest internal swing from mid-supply, V_LP included, 200 mV peak input at f0 | at most 450 | 293.41 | mV | ss_hot | 183.82 | 293.41 | met on the schematic |
| phase margin of each follower loop, worst over both followers and codes | at least 55 | 47.493 | deg | ff_cold | 47.493 | 70.008 | missed |
| phase margin of the buffer's boosted loop, worst over its loads | at least 45 | 45.294 | deg | ss_cold | 45.294 | 74.488 | met on the schematic |
| time from enable until every bias current and DC level has settled | at most 6 | 5.971 | us | ss_cold | 2.472 | 5.971 | met on the schematic |
| supply current at typical, 1.8 V and 27 C | at most 800 | 791.95 | uA | tt | 660.32 | 791.95 | met on the schematic |
| largest \|model - transistors\| f0 difference over eight codes | at most 3 | 0.9725 | % | ss_cold | 0.4271 | 0.9725 | met on the schematic |
| self-checking logic bench | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners | at least 0 | 797.58 | ns | tt | 797.58 | 797.58 | met |
| worst hold slack, slow and fast corners | at least 0 | 0.2108 | ns | tt | 0.2108 | 0.2108 | met |
| routing violations of the placed and routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| net lead of the gyrator at 1 MHz, codes 17, 32 and 58, with the real vcm driver | at least -0.8, at most 2.7 | 1.595 | deg | tt | 0.74826 | 1.595 | met on the schematic |
| net lead of the gyrator at 1 MHz at the slow corners, codes 17, 32 and 58 | at least -0.6, at most 2 | -0.44024 | deg | ss_cold | -0.44024 | 1.3678 | met on the schematic |
| comparator delay for a 200 mV peak 1 MHz sine, rising and falling, hysteresis included | at most 5 | 6.313 | ns | ss_hot | 1.733 | 6.313 | missed on the schematic |
| buffer gain over vcm - 400 mV to vcm + 400 mV | at least 0.99 | 0.99295 |  | ss_cold | 0.99295 | 0.99295 | met on the schematic |
| largest V_BP difference from the plain 200 mV run over the last 10 periods, after 10 periods of 400 mV peak at f0 | at most 20 | 886.24 | mV | ss_hot | 0.0013 | 886.24 | missed on the schematic |
| f0 after calibration, over mismatch at ss_hot | at least -4, at most 4 | -3.9004 | % | ss_hot sample 6 | -3.9004 | 2.2047 | met on the schematic |
| THD at V_BP over mismatch, 200 mV peak input at f0 | at most -40 | -36.446 | dB | tt sample 6 | -50.679 | -36.446 | missed on the schematic |
| DC at the comparator's inputs during calibration, the largest mean over any step's votes, 3 sigma over mismatch | at least -5, at most 5 | 2.4423 | mV | tt, 3sigma of 6 samples | -1.7689 | 2.4423 | met on the schematic |
| net lead of the gyrator at 1 MHz with 200 mV peak at the tank, codes 17 and 32 | at least -0.8, at most 2.7 | 2.6415 | deg | tt | 1.8019 | 2.6415 | met on the schematic |
| net lead of the gyrator at 1 MHz with 200 mV peak at the tank at the slow corners, codes 17 and 32 | at least -0.6, at most 2 | 3.5521 | deg | ss_cold | 1.4035 | 3.5521 | missed on the schematic |
| net lead of the gyrator at 1 MHz with 200 mV peak at the tank at the slow corners, code 58 | at least -0.6, at most 2 | 2.4678 | deg | ss_cold | 1.55 | 2.4678 | missed on the schematic |
| 1 MHz at V_BP while running, with the clock at its pin and vin quiet | at most -130 | -228.19 | dBV | tt | -243.15 | -228.19 | met on the schematic |

The calibrated codes are 33 at tt (1005.6 kHz), 56 at ss_hot (997.2 kHz), 49 at ss_cold (1015.9 kHz) and 18 at ff_cold (992.9 kHz), from the same run's resonator bench. The supply current of 792 uA is taken while calibrating, with the clock injected and the comparator on; running, it is 660 uA. Each block receives 5 uA from the bias block. The model's calibration over six mismatch samples of its block benches leaves f0 between -2.32 % (ff_cold) and +0.11 % (ss_hot) of the clock, from `signoff sim signoff/rake_tune.toml model_residue` at the four corners on commit dc88a46; that row was added after the whole run.

rake_core is drawn by layout/rake_core.tcl (picture in doc/rake_core_layout.png, 219.07 by 214.26 um). The same run of `signoff run signoff/rake_core.toml` passes DRC and LVS (135 devices, 13 ports), extracts 3085 fF of wiring, and catches the layout fault (the resistors' lower heads without their via1, which LVS sees as open resistors), but the follower loop on the extracted core has 47.5 deg of margin at ff_cold and 51.1 deg at tt against 55, from the wiring on the follower's inner nets. Of the planted faults of signoff/rake_tune.toml, the vote threshold of 8 is caught by the logic bench and the ladder leg drawn as R by the model's agreement (21.4 to 21.6 % over the four corners in the same run); the nulling-resistor fault stays pending, because follower_pm already fails without it.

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
| xschem/ | leaf cells: rake_follower, rake_buffer, rake_vcm, rake_ladder, rake_tank, rake_comparator, rake_highpass, rake_bias |
| spice/ | rake_core (one follower with its ladder) and rake_analog (every analog block) |
| rtl/ | rake_cal, the calibration logic, the one-vector wrapper that ngspice's d_cosim loads, and under rtl/tb/ the self-checking testbench and the reset test |
| layout/ | the Magic script that draws rake_core from the netlists, its placement plan and the layout picture's generator |
| benches/ | ngspice decks: follower_loop, buffer_loop, comparator, inductor, inductor_large, startup, supply, core_loop, the resonator's calibration, ac, large-signal and overload decks, and the model's block, noise and whole-circuit decks; crossings.toml for the crossing corners |
| rake/ | measurement code (f0, phase, THD, noise, settling, code read-back, gyrator lead), the resonator bench, the model of errors and noise with its benches, and the logic and flow benches |
| flow/ | rake_cal's configuration and constraints for the stock OpenROAD flow on sky130hd |
| signoff/ | the sign-off configurations (rake_tune of kind models, rake_core of kind analog), the locked limits and the pending list |
| doc/ | the datasheet with its plots and their generator, design review findings, design failures, the crossings run and the layout picture |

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
