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

The figures below come from the schematics, simulated in ngspice by the clean-clone run of `.ci/run` on commit 3f6214c (the table is that run's spec/table.md for signoff/rake_tune.toml). The whole circuit calibrates at every corner, with no runaway at 200 mV. THD at ss_hot, the overload case, the large-signal lead and the detector's DC error over mismatch are still open and stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after calibration, from the 1 MHz clock | at least -4, at most 4 | 1.6562 | % | ss_cold | -0.8541 | 1.6562 | met on the schematic |
| f0 after calibration, typical corner alone | at least -4, at most 4 | 0.3879 | % | tt | 0.3879 | 0.3879 | met on the schematic |
| f0 after calibration, over mismatch | at least -4, at most 4 | 2.8552 | % | tt sample 3 | -2.06 | 2.8552 | met on the schematic |
| clock cycles from enable until the code is final | at most 128 | 125 | cycles | tt | 124 | 125 | met on the schematic |
| f0 at code 32 before calibration, from 1 MHz | no limit | -1.6671 | % | tt | -26.934 | 33.119 | measured on the schematic (stretch) |
| V_BP noise, 100 kHz to 10 MHz, at the calibrated code | at most 200 | 182.11 | uV rms | ss_hot | 120.87 | 182.11 | met on the schematic |
| V_BP noise, stretch goal | at most 100 | 182.11 | uV rms | ss_hot | 120.87 | 182.11 | missed on the schematic (stretch) |
| THD at V_BP, 200 mV peak input at f0 | at most -40 | -31.436 | dB | ss_hot | -47.548 | -31.436 | missed on the schematic |
| THD at V_BP, stretch goal | at most -50 | -31.436 | dB | ss_hot | -47.548 | -31.436 | missed on the schematic (stretch) |
| V_BP gain at f0 | at least -1.5, at most 0.5 | -0.9515 | dB | tt | -0.9515 | -0.3453 | met on the schematic |
| largest internal swing from mid-supply, V_LP included, 200 mV peak input at f0 | at most 450 | 305.77 | mV | ss_hot | 182.71 | 305.77 | met on the schematic |
| phase margin of each follower loop, worst over both followers and codes | at least 55 | 57.883 | deg | ff_cold | 57.883 | 78.154 | met on the schematic |
| phase margin of the buffer's boosted loop, worst over its loads | at least 45 | 45.294 | deg | ss_cold | 45.294 | 74.488 | met on the schematic |
| time from enable until every bias current and DC level has settled | at most 6 | 5.971 | us | ss_cold | 2.612 | 5.971 | met on the schematic |
| supply current at typical, 1.8 V and 27 C | at most 800 | 791.16 | uA | tt | 658.71 | 791.16 | met on the schematic |
| largest \|model - transistors\| f0 difference over eight codes | at most 3 |  | % |  |  |  | not measured |
| self-checking logic bench | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing violations of the placed and routed logic | at most 0 |  | violations |  |  |  | not measured |
| net lead of the gyrator at 1 MHz, codes 17, 32 and 58, with the real vcm driver | at least -0.8, at most 2.7 | 1.7137 | deg | tt | 0.96378 | 1.7137 | met on the schematic |
| net lead of the gyrator at 1 MHz at the slow corners, codes 17, 32 and 58 | at least -0.6, at most 2 | -0.14808 | deg | ss_hot | -0.14808 | 1.5125 | met on the schematic |
| comparator delay for a 200 mV peak 1 MHz sine, rising and falling, hysteresis included | at most 5 | 6.313 | ns | ss_hot | 1.733 | 6.313 | missed on the schematic |
| buffer gain over vcm - 400 mV to vcm + 400 mV | at least 0.99 | 0.99295 |  | ss_cold | 0.99295 | 0.99295 | met on the schematic |
| largest V_BP difference from the plain 200 mV run over the last 10 periods, after 10 periods of 400 mV peak at f0 | at most 20 | 925.68 | mV | tt | 0.0011 | 925.68 | missed on the schematic |
| f0 after calibration, over mismatch at ss_hot | at least -4, at most 4 | -2.2723 | % | ss_hot sample 5 | -2.2723 | 2.0601 | met on the schematic |
| THD at V_BP over mismatch, 200 mV peak input at f0 | at most -40 | -35.111 | dB | tt sample 1 | -47.463 | -35.111 | missed on the schematic |
| V_BP - vcm during the last calibration step, 3 sigma over mismatch | at least -5, at most 5 | -41.029 | mV | tt, 3sigma of 6 samples | -41.029 | 30.447 | missed on the schematic |
| net lead of the gyrator at 1 MHz with 200 mV peak at the tank, codes 17 and 32 | at least -0.8, at most 2.7 | 2.7471 | deg | tt | 1.9122 | 2.7471 | missed on the schematic |
| net lead of the gyrator at 1 MHz with 200 mV peak at the tank at the slow corners, codes 17 and 32 | at least -0.6, at most 2 | 3.8215 | deg | ss_cold | 1.5667 | 3.8215 | missed on the schematic |
| net lead of the gyrator at 1 MHz with 200 mV peak at the tank at the slow corners, code 58 | at least -0.6, at most 2 | 3.4413 | deg | ss_cold | 1.0732 | 3.4413 | missed on the schematic |
| 1 MHz at V_BP while running, with the clock at its pin and vin quiet | at most -130 | -248.29 | dBV | ff_cold | -255.37 | -248.29 | met on the schematic |

At tt the calibrated code is 33 and f0 is 1003.9 kHz; at ss_hot, ss_cold and ff_cold the codes are 56, 50 and 18 (the same run's resonator bench). The supply current of 791 uA is taken while calibrating, with the clock injected and the comparator on; running, it is 659 uA. Each block now receives 5 uA from the bias block.

rake_core is drawn by layout/rake_core.tcl (picture in doc/rake_core_layout.png). The same run of `signoff run signoff/rake_core.toml` passes DRC in KLayout and Magic and LVS (132 devices, 13 ports), extracts 3024 fF of wiring, and catches the layout fault, but the follower loop on the extracted core has 47.1 deg of margin at ff_cold and 50.5 deg at tt against 55, from the wiring on the follower's inner nets. The extracted core is not yet put back into the whole-circuit benches, so no figure above is extracted.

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
| rtl/ | rake_cal, the calibration logic, and the one-vector wrapper that ngspice's d_cosim loads |
| layout/ | the Magic script that draws rake_core from the netlists, its placement plan and the layout picture's generator |
| benches/ | ngspice decks: follower_loop, buffer_loop, comparator, inductor, inductor_large, startup, supply, core_loop, and the resonator's calibration, ac, large-signal and overload decks; crossings.toml for the crossing corners |
| rake/ | measurement code (f0, phase, THD, noise, settling, code read-back, gyrator lead) and the resonator bench |
| signoff/ | the sign-off configurations (rake_tune of kind models, rake_core of kind analog), the locked limits and the pending list |
| doc/ | design review findings, design failures, the crossings run and the layout picture |

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice (with d_cosim and Icarus Verilog's libvvp), xschem, Icarus Verilog, Magic and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Calibrate the whole circuit at the typical corner and print the code, f0 and lock cycles:

    python3 -m pip install -r requirements.txt && make resonator

Build everything from source and pass the tests:

    python3 -m pip install -r requirements.txt && make test

CI runs `.ci/run`, which installs the Python packages, runs `make test`, then `signoff run` on each configuration in signoff/ and prints signoff/pending.

Run each block's shortest bench at the crossings of the specification's ranges (outside CI; doc/crossings.rst keeps the last run):

    make crossings
