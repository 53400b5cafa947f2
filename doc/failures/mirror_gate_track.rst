Gate strap with no track in its row
===================================

The first try of the mirror layout with PO1 and PO2 at 3 and 7 units stopped
in Magic with ``key "DB2" not known in dictionary``, and no cell was written.
The counts of 5 and 8 had drawn cleanly.

Cause
-----

A row with several gate nets joins each gate to a metal2 track with a strap
over the channel, and the track runs left to its column from the last
connection on it. The script took that end from the row's drain stripes. With
the new counts one row held a PN2 finger (drain NB2, gate DB2) and no PB2
finger, so the gate net DB2 had a track and no drain stripe on it.

Fix
---

The strap now starts or extends the track's end itself. The layout was then
drawn and checked with zero DRC errors and an LVS match for PO1/PO2 of 5/8 and
3/7, for odd counts of every array device and for two fingers a unit.
