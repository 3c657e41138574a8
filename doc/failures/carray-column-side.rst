Array column wired to the wrong top plate
=========================================

With the ballast raised to 237 units a side (the third attempt on the fine linearity row at
slow), the grid grew to 27 rows by 28 columns and holds 13 fill dummies a side. The frontend
bench at slow and tt then failed its own fit: the transfer was offset by about 6 codes and
the two sides' DAC steps differed by 7% (``signoff sim signoff/tdc.toml frontend --corner
slow|tt --samples 0``, commit 707d1f1, extracted array). The extracted netlist had 391 units
on one top plate and 339 on the other.

The drawing took each column's side from the unit in its first row. Two fill dummies now sit
in that row, and a P column whose first unit was a dummy had its met4 strip taken to the TOPN
plane, so its other 26 units changed sides. The array's own LVS would have caught it, but the
frontend bench does not run LVS. With 147 ballast units no dummy reached the first row.

Fix: the side of a column comes from all of its units, and the drawing fails if a column
holds both. A test draws the grid with 147 and with 237 ballast units and checks every
column against its units.
