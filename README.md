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
   ibias ─► rake_bias ─► every block's 10 uA, vcm divider ─► vcm driver ─► vcm, ready
```

During calibration the input switch takes an attenuated copy of the clock (200 mV peak fundamental). At f0 the bandpass output is in phase with the clock's fundamental, so the comparator's sample at each rising clock edge tells whether f0 lies above or below the clock. A six-step successive approximation over the β1 code, with a 16-vote majority per step, sets f0 within 124 cycles of enable and ready. The input then returns to vin, the clock is gated off, the comparator is powered down and the code is frozen until the next enable.

## Results

RESULTS_TABLE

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
| benches/ | ngspice decks: follower_loop, buffer_loop, comparator, inductor, startup, supply |
| rake/ | measurement code (f0, phase, THD, noise, settling, code read-back) and the resonator bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review findings and design failures |

## Running

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice (with d_cosim and Icarus Verilog's libvvp), xschem, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Calibrate the whole circuit at the typical corner and print the code, f0 and lock cycles:

    python3 -m pip install -r requirements.txt && make resonator

Build everything from source and pass the tests:

    python3 -m pip install -r requirements.txt && make test

CI runs `.ci/run`, which installs the Python packages, runs `make test`, then `signoff run` on each configuration in signoff/ and prints signoff/pending.
