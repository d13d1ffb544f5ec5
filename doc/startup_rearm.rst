===============
Start-up re-arm
===============

1. Failure
==========

With the supply held at its corner value, the reference was forced into its zero-current state by shorting both diode stacks to their rails for 2 us (collapse bench). With the first start-up circuit the bias never restarted: at fast_hot I_REF ended at 0.001 uA, and at slow_cold it was still off when the record ended 28 us after the release (``signoff sim signoff/birdet.toml collapse --corner C`` on the first cut's start-up section, schematic). The supply-dip bench, which dips a 3.0 V supply to 2.0, 1.5, 1.0 and 0.5 V for 1 us, recovered within 6 us at every corner with either start-up, because no dip left the core off while RUN stayed charged.

2. Cause
========

The start-up node RUN is charged by a small copy of the K branch and turns the injector off. It was discharged only by EN low or by a supply dip deep enough to take RUN down with it. A core that died with the supply and EN held high left RUN charged, so the injector stayed off for good.

3. Fix
======

An always-on pull-down now discharges RUN: four 0.5/60 um PMOS in series with their gates at VSS, which sink 0.17 to 0.20 uA. The sense copy (0.36 uA at slow_cold) overpowers it while the core runs, and RUN falls once I_REF drops below about 4 uA, which turns the injector on again. The supply current rises by 0.2 uA. The sense copy and the 0.2 pF on RUN are unchanged, because a stronger sense copy shortened the injector's boost and slowed the 1 us ramp start-up.

The bias now restarts 8.43, 12.38 and 6.03 us after the release at tt, slow_cold and fast_hot (collapse bench, own row rearm, in the whole CI run on the extracted core). The re-arm waits for the pull-down to discharge RUN, so that row allows 20 us. In the same run the dip recovery is 5.33, 6.05 and 4.61 us and the 1 us ramp start-up 6.11, 7.72 and 4.87 us. On the schematic both stayed within 0.1 us of the first start-up's figures (``signoff sim`` of the dip and startup benches at each corner, with and without the pull-down).
