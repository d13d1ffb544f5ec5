=====================
Follower gate wiring
=====================

1. Design
=========

The RF source and C_C form a divider with the capacitance of the follower gate, so every femtofarad on the gate lowers the conversion gain. The rows gate_wiring_ref and gate_wiring_fb of the core's configuration hold the extracted capacitance of each gate to 100 fF, counting the M1 fingers and the edges of C_C as well as the route. Unless a paragraph names another run, the figures in this note come from the ``wiring`` bench on the extracted core (``signoff sim signoff/core.toml wiring --corner tt``).

Each gate net joins the top plates of six 2 pF C_C units, sixteen 50 um M1 fingers in eight groups, and the bias resistor R_B. Its route is a Metal2 stub from each group's poly strap, two narrow Metal3 levels above the follower array between grounded spares, and a TopMetal1 riser into the C_C block. The two gates swap levels at the axis, so each has four short and four long stubs.

2. Where the capacitance sits
=============================

The table below splits the RF_REF gate of the final layout by the net that each capacitor of the extracted netlist reaches. The RF_FB gate differs from it by 0.07 fF in total.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Other net
     - Capacitance (fF)
     - Main source
   * - VSS
     - 66.6
     - fringe of the M1 fingers, C_C outline to the substrate, route
   * - VDD
     - 15.7
     - M1 gate to drain strips
   * - X_REF
     - 15.5
     - M1 gate to source strips
   * - RF_REF
     - 14.2
     - C_C outline to its bottom plate
   * - G_REF, G_FB, xfb_xfollower_gate, VB and others
     - 3.8
     - crossings in the gate bundle, R_B
   * - Total
     - 115.7
     -

Magic was also run on the parts alone. One M1 group with its strap carries 8.5 fF, so the sixteen fingers account for about 68 fF. The C_C block alone carries 36.0 fF (14.0 fF to RF and 22.0 fF to the substrate), most of it along the edges of the top plate. That leaves about 12 fF for the route. Magic writes pre_layout=0 on every MOS and adds its own fringe of each finger, which is why the fingers' share is fixed by the device and not by the wiring.

3. Attempts
===========

Three attempts were made to bring the gates under 100 fF. The table gives the figure after each, together with the first drawn core and the redraw that the layout repairs required.

.. list-table::
   :header-rows: 1
   :widths: 14 56 15 15

   * - Step
     - Change
     - RF_REF (fF)
     - RF_FB (fF)
   * - First core
     - drawn core of commit 17f6060
     - 126.2
     - 127.1
   * - Attempt 1
     - a Metal5 sheet under C_C; no figure of it is recorded
     -
     -
   * - Redraw
     - channels drawn as mirror images, dummies beside every tap column, grounded spares at the edges of every matched bundle, shield between the C_C blocks, VDD taken off the gate bundle onto a track over the drains
     - 129.1
     - 129.1
   * - Attempt 2
     - follower gate tracks 0.6 to 0.3 um wide
     - 128.0
     - 128.1
   * - Attempt 3
     - C_C units at the 0.6 um MIM spacing under one TopMetal1 sheet and over one Metal5 sheet a side
     - 115.7
     - 115.8

The redraw cut the coupling between the two gates by 3.2 fF and to VDD by 3.9 fF, but the capacitance to VSS grew by 10.1 fF, so the RF_REF gate rose by 2.9 fF in total. Magic extractions of the redrawn core without the spares of the gate bundle, and without the shield, gave 1.3 fF and 0.07 fF less. Attempt 2 saved 1.1 fF, the area part of the tracks' capacitance, while their fringe, which is most of it, stays. Attempt 3 removed the edges between the units, which carried about 12 fF.

4. Outcome
==========

Both rows still miss: 115.7 and 115.8 fF against 100 fF. With no route at all, the fingers and the C_C outline alone would give about 104 fF in Magic's view, so wiring cannot meet the aim. The rows stay pending with these figures. The conversion gain on the extracted core at tt is 0.783 (``signoff sim signoff/birdet.toml function --corner tt``), above the 0.77 that the aim protects.

The two gates match within 0.06 %, and the largest difference between the channels of any matched net (gate, X, XF, Y, G and ENV) is 0.34 %, on Y. The first drawn core had 11.4 %, on G.
