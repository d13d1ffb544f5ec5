===========================================
Transconductor ground through the substrate
===========================================

1. Failure
==========

After the transconductor rows were redrawn for the long copy, ``signoff extract signoff/core.toml core`` still reported a match, but the LVS check of ``signoff run signoff/core.toml`` failed. It found one device in each channel's transconductor (a copy unit of FB and the follower's sink of REF) whose net reached the rest of VSS only through the substrate.

2. Cause
========

The redraw shortened the first bundle's grounded spares to the tracks of T and G, because Y now runs on past the follower gate levels to the servo's link. The spares had been the only metal from the transconductor's VSS column (the Metal4 link at 123 um from the axis, with the NMOS rows' rails and every spare of the rows above) to the core's VSS spine. Magic merges the two pieces through the substrate, so the extracted netlist and the match could not see the break.

3. Fix
======

The first bundle's upper spare runs on to the spine, where it overlaps the gate bundle's grounded spare on Metal3. A Via3 of its own at that point would have met the spine's via and failed V3.a. DRC gives zero errors and LVS matches 226 devices and 16 ports after the fix.
