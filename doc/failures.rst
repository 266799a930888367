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
   legs switched to X. Fix: the lead resistor in series with C1 was raised from 877 ohm to 2.52 kohm.
   The lead now moves with the code because of the X impedance, which is still open.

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

Follower
--------

Dsub model error
   nfet_01v8 at W 4, L 1, nf 2 falls in a model bin whose negative Dsub is a fatal error. Fix: L 1.2.

Class-AB bias collapse
   A two-diode class-AB bias stack of pfet_01v8 (threshold about 0.96 V at tt) left no headroom.
   Fix: low-Vt devices in the output path.

Floating pmos off
   The floating class-AB pmos was cut off by body effect with its body at vdd. Fix: body tied to its
   own source.

Cascode headroom
   A single diode put the output cascode source 0.5 V below vdd, and at 40 uA the fixed cascode bias
   put the mirrors in triode. Fix: a replica stack setting about 0.25 V, and wider cascodes and mirrors.

zn gain error
   zn was 2.3 % low because the copy drain sat at 0.48 V against X at 0.9 V through L 0.5 cascodes.
   Fix: L 1 cascodes and a regular-Vt nfet mirror.

zn lag
   zn lagged 1 deg at 1 MHz through an oversized pfet mirror (W 36, L 1). Fix: W 18, L 0.5.

Buffer and vcm driver
---------------------

Buffer noise
   Input noise was 41 nV/rtHz because the class-AB bias sources and their reference chain injected
   straight into the output gates. Fix: RC-filtered gates and half the bias current in that chain.

Mirror slope
   A pfet mirror unit of W 4, L 1 ran at 1.17 V source-gate voltage and its drain-voltage mismatch gave
   a 1 % gain slope. Fix: W 16, L 2.

Latch-up at low input, ss_hot
   The buffer latched low below 0.46 V because regular-Vt nfet loads of the p pair pushed it into
   triode. Fix: low-Vt loads.

Miller compensation
   Miller capacitors alone gave 17.5 deg at 10 pF, and the vcm driver scaled from the buffer gave 17 deg
   at no load. Fix: nulling resistors in series with the Miller capacitors, retuned for the vcm driver.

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
   A sense inverter scaled by two moved its trip point through the narrow-width effect, giving 1.6 mV
   of systematic offset and 5.3 ns of delay. Fix: the sense pfet was retrimmed.

Benches
-------

Noise after save
   A save before .noise stops the noise run ("no data saved for Noise analysis"). The buffer bench
   runs its noise analysis first.

Parameters in control lines
   A .param can't be used in a dc line inside .control, and op vectors are lost once another analysis
   changes the current plot. The buffer bench copies them into variables first.
