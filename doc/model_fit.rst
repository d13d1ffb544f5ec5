=======================================
Model fit: the detected amplitude
=======================================

1. Failure
==========

The first fit of the envelope model missed the agreement row at tt. With a 1 MHz 3:1 AM on RF_REF, the model's ERR differed from the transistors' by up to 4.21 mV against the 4 mV limit. The AM gain of ERR was 0.747 on the model and 0.774 on the transistors, while the delays agreed within 0.6 ns (35.1 and 34.6 ns). Both channels' ENV read about 3.2 mV low on the model at 0.3 V peak (the first version of ``benches/model.py``, run directly on the tt header and extracted core netlist that ``signoff sim`` writes, 100 ps step).

2. Cause
========

The first fit took the amplitude that the model detects to be the source amplitude times the divider of the 50 ohm source and the fitted input load. At a 100 ps step, 12 points a carrier period, the simulator's integration of the input capacitance and the sampled square of the pin voltage give the model a detected amplitude about 2% below that divider, and the error grows with the step. The static curve was therefore fitted against amplitudes that the model never sees. A second, smaller error came from the model's ENV output resistance of 100 ohm, which the difference amplifier's 50 kohm arms pulled by up to 3 mV in the unit-curve run below.

3. Fix
======

The fit now runs the model itself on the characterisation stimulus, at the same step, with the fitted input load, a unit static curve and no poles (the probe). Its ENV plateaus are the amplitudes that the model detects, and its delays are those of its own squarer. The cubic is fitted against the probe's amplitudes, and each envelope pole is the transistors' delay less the probe's. The ENV outputs are now 1 ohm sources, and the model carries both 50 kohm arms of the difference amplifier as loads, as the transistor top cell does.

With the probe and the stiffer outputs the agreement at tt is 2.07 mV. That run also lengthened the first plateau of the characterisation from 0.3 to 0.4 us, because both channels read 0.4 mV high on a first plateau that started from the idle bias. The remaining difference is mostly gain: the transistors' AM gain of ENV_REF at 1 MHz is 1.4% above the slope of their own static curve. Their step responses overshoot by about 1% and settle in 60 ns, which a single envelope pole cannot follow.
