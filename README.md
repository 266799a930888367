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
   vbp ─► comparator (vs vcm) ─► kit inverter ─► cmp ─► rake_cal (SAR over β1, 16 votes a bit) ─► code
   ibias ─► rake_bias ─► every block's 5 uA, vcm divider ─► vcm driver ─► vcm, ready
```

During calibration the input switch takes an attenuated copy of the clock (200 mV peak fundamental). At f0 the bandpass output is in phase with the clock's fundamental, so the comparator's sample at each rising clock edge tells whether f0 lies above or below the clock. A six-step successive approximation over the β1 code, with a 16-vote majority per step, sets f0 within 124 cycles of enable and ready. The input then returns to vin, the clock is gated off, the comparator is powered down and the code is frozen until the next enable.

## Results

Every figure below comes from the schematics (no layout is drawn yet), simulated in ngspice by `signoff run signoff/rake_tune.toml` on commit c9908ef (the table is that run's spec/table.md); the clean-clone run of `.ci/run` on commit 6c4ae0a gave the same table. The whole circuit calibrates at the typical corner; the slow corners are still open and their rows stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 after calibration, from the 1 MHz clock | at least -4, at most 4 | -6.5417 | % | ss_hot | -6.5417 | 3.9493 | missed on the schematic |
| f0 after calibration, typical corner alone | at least -4, at most 4 | -0.6783 | % | tt | -0.6783 | -0.6783 | met on the schematic |
| f0 after calibration, over mismatch | at least -4, at most 4 | -3.1667 | % | tt sample 5 | -3.1667 | 2.4199 | met on the schematic |
| clock cycles from enable until the code is final | at most 128 | 125 | cycles | tt | 125 | 125 | met on the schematic |
| f0 at code 32 before calibration, from 1 MHz | no limit | -0.6785 | % | tt | -25.996 | 34.148 | measured on the schematic (stretch) |
| V_BP noise, 100 kHz to 10 MHz, at the calibrated code | at most 200 | 214.76 | uV rms | ss_hot | 150.48 | 214.76 | missed on the schematic |
| V_BP noise, stretch goal | at most 100 | 214.76 | uV rms | ss_hot | 150.48 | 214.76 | missed on the schematic (stretch) |
| THD at V_BP, 200 mV peak input at f0 | at most -40 | -0.981 | dB | ss_hot | -46.694 | -0.981 | missed on the schematic |
| THD at V_BP, stretch goal | at most -50 | -0.981 | dB | ss_hot | -46.694 | -0.981 | missed on the schematic (stretch) |
| V_BP gain at f0 | at least -1.5, at most 0.5 | 1.6626 | dB | ss_cold | -1.2127 | 1.6626 | missed on the schematic |
| largest internal swing from mid-supply, V_LP included, 200 mV peak input at f0 | at most 450 | 815.49 | mV | ss_cold | 178.79 | 815.49 | missed on the schematic |
| phase margin of each follower loop, worst over both followers and codes | at least 55 | 55.724 | deg | ss_cold | 55.724 | 82.937 | met on the schematic |
| phase margin of the buffer's boosted loop, worst over its loads | at least 45 | 45.304 | deg | ss_cold | 45.304 | 74.514 | met on the schematic |
| time from enable until every bias current and DC level has settled | at most 6 | 6.164 | us | ss_hot | 1.845 | 6.164 | missed on the schematic |
| supply current at typical, 1.8 V and 27 C | at most 800 | 794.42 | uA | tt | 659.35 | 794.42 | met on the schematic |
| largest \|model - transistors\| f0 difference over eight codes | at most 3 |  | % |  |  |  | not measured |
| self-checking logic bench | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing violations of the placed and routed logic | at most 0 |  | violations |  |  |  | not measured |
| net lead of the gyrator at 1 MHz, codes 17, 32 and 58, with the real vcm driver | at least -0.8, at most 2.7 | 1.8454 | deg | tt | 0.59353 | 1.8454 | met on the schematic |
| net lead of the gyrator at 1 MHz at the slow corners, codes 17, 32 and 58 | at least -0.6, at most 2 | -3.5835 | deg | ss_cold | -3.5835 | 0.52422 | missed on the schematic |
| comparator delay for a 200 mV peak 1 MHz sine, rising and falling, hysteresis included | at most 5 | 6.533 | ns | ss_hot | 1.743 | 6.533 | missed on the schematic |
| buffer gain over vcm - 400 mV to vcm + 400 mV | at least 0.99 | 0.99295 |  | ss_cold | 0.99295 | 0.99295 | met on the schematic |

At tt the calibrated code is 32 and f0 is 993.2 kHz (the same run's resonator bench). The supply current of 794 uA is taken while calibrating, with the clock injected and the comparator on; running, it is 659 uA.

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
| xschem/ | leaf cells: rake_follower, rake_buffer, rake_vcm, rake_ladder, rake_tank, rake_comparator, rake_bias |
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
